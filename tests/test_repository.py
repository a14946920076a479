# ---------------------------------------------------------------------------
# test_repository.py : committed Liberty and configurations against the study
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


# each configuration signs off exactly the cells of cells/study.toml that CI builds for its method
CONFIGURED = {"twins.toml": ("plain",), "twins_extracted.toml": ("extracted",), "elt.toml": ("eq1",),
              "elt_methods.toml": CI_METHODS["elt_methods.toml"]}


def configured_cells(path: Path) -> list[str]:
    cells = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not cells:
        raise ValueError(f"{path.name} names no [library] cells")
    return cells


def test_configurations_name_every_study_cell():
    from mlp import cells
    study = cells.study()
    for name, methods in CONFIGURED.items():
        named = configured_cells(ROOT / "signoff" / name)
        for method in methods:
            assert named == study[method], (name, method)


def test_every_method_is_signed_off_by_one_configuration():
    from mlp import cells
    signed = {method for methods in CONFIGURED.values() for method in methods}
    assert signed == set(cells.study())


def test_a_configuration_without_cells_or_garbled_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="names no"):
        configured_cells(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = [")
    with pytest.raises(tomllib.TOMLDecodeError):
        configured_cells(garbled)


def test_a_configuration_that_differs_from_the_study_is_found(tmp_path):
    from mlp import cells
    changed = tmp_path / "twins_extracted.toml"
    changed.write_text((ROOT / "signoff" / "twins_extracted.toml").read_text()
                       .replace('"sky130_fd_sc_hd__nor2_1",', ""))
    assert configured_cells(changed) != cells.study()["extracted"]


def test_a_missing_garbled_or_repeated_study_list_fails(tmp_path):
    from mlp import cells
    with pytest.raises(cells.CellError, match="study cells"):
        cells.study(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('twins = ["a", 3]\nelt = ["b"]\n')
    with pytest.raises(cells.CellError, match="not a list of cell names"):
        cells.study(garbled)
    repeated = tmp_path / "repeated.toml"
    repeated.write_text('twins = ["a"]\nelt = ["b", "b"]\n')
    with pytest.raises(cells.CellError, match="twice"):
        cells.study(repeated)
    missing = tmp_path / "missing.toml"
    missing.write_text('twins = ["a"]\n')
    with pytest.raises(cells.CellError, match="'elt'"):
        cells.study(missing)


def test_configurations_read_the_one_build():
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        table = tomllib.loads(path.read_text())
        for corner in table.get("corner", []):
            assert all(lib.startswith("build/lib/") for lib in corner["lib"]), path.name
