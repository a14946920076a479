# ---------------------------------------------------------------------------
# test_faults.py : planted fault patches and their signoff entries
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def source_copy(folder: Path) -> Path:
    shutil.copytree(ROOT / "src", folder / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "cells", folder / "cells")
    return folder


def patch(folder: Path, path: Path, *options: str) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "--batch", *options, "-i", str(path)], cwd=folder,
                          capture_output=True, text=True)


def test_patches_are_present():
    assert PATCHES


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_deliberate_test_bug(path):
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_cleanly_to_a_copy_of_src(path, tmp_path):
    run = patch(source_copy(tmp_path), path, "--dry-run")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout.lower()
    assert "FAILED" not in run.stdout


def test_every_patch_has_a_fault_entry():
    named = set()
    for configuration in sorted((ROOT / "signoff").rglob("*.toml")):
        named |= {row["patch"] for row in tomllib.loads(configuration.read_text()).get("fault", [])}
    assert named == {path.relative_to(ROOT).as_posix() for path in PATCHES}


def test_first_term_factor_one_gives_5_79(tmp_path):
    folder = source_copy(tmp_path)
    assert patch(folder, ROOT / "tests/faults/eq1_first_term_factor_one.patch").returncode == 0
    run = subprocess.run([sys.executable, "-m", "mlp.cli", "aspect", "--d", "0.54", "--c", "0.0707",
                          "--alpha", "0.05", "--strip", "0.18", "--L", "0.21", "--LD", "0.014"],
                         cwd=folder, env={"PYTHONPATH": str(folder / "src"), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    aspect = re.search(r"\(W/L\)eff\s+([0-9.]+)", run.stdout)
    assert round(float(aspect.group(1)), 2) == 5.79
