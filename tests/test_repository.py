# ---------------------------------------------------------------------------
# test_repository.py : committed Liberty against the [[rebuilt]] rows, CI's configurations against the sample
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the -D method=... variants of each configuration in CI
CI_METHODS = {"elt_methods.toml": ("eq1fit", "magic", "perimeter", "split")}


def committed_paths() -> set[str]:
    named = set()
    for configuration in sorted((ROOT / "signoff").glob("*.toml")):
        for row in tomllib.loads(configuration.read_text()).get("rebuilt", []):
            path = row["committed"]
            if "$" in path:
                named |= {path.replace("${method}", method).replace("$method", method)
                          for method in CI_METHODS[configuration.name]}
            else:
                named.add(path)
    return named


def test_rebuilt_rows_exist():
    assert committed_paths()


def test_every_libs_file_is_named_by_a_rebuilt_row():
    files = {path.relative_to(ROOT).as_posix() for path in (ROOT / "libs").rglob("*") if path.is_file()}
    assert files
    assert files - committed_paths() == set()


def test_every_rebuilt_committed_file_is_present():
    missing = {path for path in committed_paths() if not (ROOT / path).is_file()}
    assert missing == set()


# each CI configuration signs off exactly the cells that cli.SAMPLE builds for its method
CI_SAMPLE = {"twins.toml": ("plain",), "twins_extracted.toml": ("extracted",), "elt.toml": ("eq1",),
             "elt_methods.toml": CI_METHODS["elt_methods.toml"]}


def configured_cells(path: Path) -> list[str]:
    cells = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not cells:
        raise ValueError(f"{path.name} names no [library] cells")
    return cells


def test_ci_configurations_name_the_sample_cells():
    from mlp import cli
    for name, methods in CI_SAMPLE.items():
        cells = configured_cells(ROOT / "signoff" / name)
        for method in methods:
            assert cells == cli.SAMPLE[method], (name, method)


def test_a_configuration_without_cells_or_garbled_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="names no"):
        configured_cells(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = [")
    with pytest.raises(tomllib.TOMLDecodeError):
        configured_cells(garbled)


def test_a_configuration_that_differs_from_the_sample_is_found(tmp_path):
    from mlp import cli
    changed = tmp_path / "twins_extracted.toml"
    changed.write_text((ROOT / "signoff" / "twins_extracted.toml").read_text()
                       .replace('"sky130_fd_sc_hd__nor2_1",', ""))
    assert configured_cells(changed) != cli.SAMPLE["extracted"]


# each configuration of make signoff-study signs off exactly the cells that cli.STUDY builds
STUDY_CONFIGURATIONS = {"twins_study.toml": ("plain",), "twins_extracted_study.toml": ("extracted",),
                        "elt_study.toml": ("eq1", "eq1fit", "magic", "perimeter", "split")}


def test_study_configurations_name_every_study_cell():
    from mlp import cli
    for name, methods in STUDY_CONFIGURATIONS.items():
        cells = configured_cells(ROOT / "signoff" / name)
        for method in methods:
            assert cells == cli.STUDY[method], (name, method)


def test_study_configurations_read_the_study_build():
    for name in STUDY_CONFIGURATIONS:
        table = tomllib.loads((ROOT / "signoff" / name).read_text())
        assert all(lib.startswith("build/study/lib/") for corner in table["corner"] for lib in corner["lib"]), name
        assert "rebuilt" not in table and "fault" not in table, name


def test_make_signoff_study_runs_every_study_configuration_and_method():
    text = (ROOT / "Makefile").read_text()
    for name in STUDY_CONFIGURATIONS:
        assert f"signoff run signoff/{name}" in text, name
    assert "STUDY_LIB_METHODS := eq1 $(OTHER_METHODS)" in text
    assert "OTHER_METHODS := eq1fit magic perimeter split" in text


# reports hold short text and small figures only; bulk results stay in build/
REPORT_LIMIT = 200_000      # bytes a file


def test_every_report_file_is_small():
    files = [path for path in (ROOT / "reports").rglob("*") if path.is_file()]
    assert files
    assert [path.name for path in files if path.stat().st_size > REPORT_LIMIT] == []
