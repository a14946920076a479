# ---------------------------------------------------------------------------
# test_fault_draw.py : drawn faults caught by their own test files
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "faults" / "draw"

# patch, the file it changes, the test file that must catch it and the tests that fail
FAULTS = {
    "measure_ramp_end_second_last": (
        "src/mlp/measure.py", "tests/test_ramp_end.py",
        {"tests/test_ramp_end.py::test_last_point_just_past_the_ramp_end_is_measured[rising]",
         "tests/test_ramp_end.py::test_last_point_just_past_the_ramp_end_is_measured[falling]"}),
    "layout_source_contact_off_grid": (
        "src/mlp/layout.py", "tests/test_tap_contacts.py",
        {"tests/test_tap_contacts.py::test_drain_source_and_gate_contacts_by_hand[unit]",
         "tests/test_tap_contacts.py::test_drain_source_and_gate_contacts_by_hand[differ]",
         "tests/test_tap_contacts.py::test_every_drawn_coordinate_on_the_kit_grid[unit]",
         "tests/test_tap_contacts.py::test_every_drawn_coordinate_on_the_kit_grid[differ]"}),
    "bins_found_starts_at_one": (
        "src/mlp/bins.py", "tests/test_bins.py",
        {"tests/test_bins.py::test_netlist_with_no_device_line_fails"}),
}
RUN_LIMIT = 300               # s, for one test file


def project_copy(folder: Path) -> Path:
    ignore = shutil.ignore_patterns("__pycache__", "*.egg-info")
    # the bin check renders its ngspice deck from templates/
    for name in ("src", "cells", "templates", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=ignore)
    # the same rootdir and node ids as in the work tree
    shutil.copy(ROOT / "pyproject.toml", folder)
    return folder


def apply(folder: Path, name: str) -> None:
    changed = FAULTS[name][0]
    before = (folder / changed).read_text()
    run = subprocess.run(["patch", "-p1", "--batch", "-i", str(DRAW / f"{name}.patch")], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout.lower() and "offset" not in run.stdout.lower(), run.stdout
    assert (folder / changed).read_text() != before


def run_tests(folder: Path, test_file: str) -> tuple[subprocess.CompletedProcess, set[str]]:
    """One test file of the copy, with the copy's own package; the node ids that failed."""
    # The inner run keeps its temporary folders beside the copy, away from the outer run's.
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               f"--basetemp={folder.parent / 'inner'}", test_file]
    run = subprocess.run(command, cwd=folder, env=os.environ | {"PYTHONPATH": str(folder / "src")},
                         capture_output=True, text=True, timeout=RUN_LIMIT)
    failed = set(re.findall(r"^FAILED (\S+)", run.stdout, re.M))
    return run, failed


@pytest.mark.parametrize("name", FAULTS)
def test_patch_is_marked_and_kept_from_the_signoff_list(name):
    path = DRAW / f"{name}.patch"
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug: ")
    assert path not in set((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("name", FAULTS)
def test_test_file_passes_on_an_unpatched_copy(name, tmp_path):
    folder = project_copy(tmp_path / "copy")
    run, failed = run_tests(folder, FAULTS[name][1])
    assert run.returncode == 0 and not failed, run.stdout[-3000:] + run.stderr[-3000:]
    assert re.search(r"^\d+ passed", run.stdout.splitlines()[-1]), run.stdout[-500:]


@pytest.mark.parametrize("name", FAULTS)
def test_fault_is_caught_by_its_test_file(name, tmp_path):
    folder = project_copy(tmp_path / "copy")
    apply(folder, name)
    run, failed = run_tests(folder, FAULTS[name][1])
    # exit status 1 is a test failure; 2 to 5 are an interrupted or broken run
    assert run.returncode == 1, run.stdout[-3000:] + run.stderr[-3000:]
    assert failed == FAULTS[name][2], run.stdout[-3000:]
