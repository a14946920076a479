# ---------------------------------------------------------------------------
# test_repository.py : committed Liberty, configurations and the pending list
# ---------------------------------------------------------------------------
import glob
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from mlp import cells

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
KIT_PREFIX = "sky130_fd_sc_hd__"

# the -D method=... variants that CI runs of each configuration
VARIANTS = {"twins.toml": ("plain",), "twins_extracted.toml": ("extracted",),
            "elt_methods.toml": cells.METHODS, "sample.toml": cells.METHODS}
# signoff's checks, and the project's own, that gate accuracy and so never stand on the pending list
ACCURACY = ("reference", "arcs", "playback", "sweep", "path", "rerun")


# ---------------------------------------------------------------------------
# configurations and what they read
# ---------------------------------------------------------------------------

def variant(path: Path, method: str) -> dict:
    """One -D method= variant of a configuration, its included file merged in."""
    text = path.read_text().replace("${method}", method).replace("$method", method)
    table = tomllib.loads(text)
    if "include" in table:
        included = tomllib.loads((path.parents[1] / table["include"]).read_text()
                                 .replace("${method}", method).replace("$method", method))
        for key, value in included.items():
            if isinstance(value, list):
                table[key] = table.get(key, []) + value
            elif isinstance(value, dict):
                table[key] = table.get(key, {}) | value
            else:
                table[key] = value
    return table


def variants(folder: Path = SIGNOFF) -> dict[tuple[str, str], dict]:
    found = {}
    for path in sorted(folder.glob("*.toml")):
        for method in VARIANTS.get(path.name, (None,)):
            found[(path.name, method)] = variant(path, method or "")
    return found


def read_by(tables: dict, root: Path = ROOT) -> dict[str, list[str]]:
    """Every file that some configuration's corner reads, with the configurations that read it."""
    found: dict[str, list[str]] = {}
    for (name, method), table in tables.items():
        for corner in table.get("corner", []):
            for pattern in corner.get("lib", []):
                for path in sorted(glob.glob(str(root / pattern))):
                    found.setdefault(Path(path).relative_to(root).as_posix(), []).append(f"{name} {method}")
    return found


def committed_problems(root: Path = ROOT, tables: dict | None = None) -> list[str]:
    """The committed per-cell files against the study less its left-out rows, and who reads each."""
    tables = variants() if tables is None else tables
    study = cells.study()
    expected = {f"libs/tt/{method}/{name}.lib" for method, names in study.items() for name in names
                if name not in cells.left_out(method, "tt")}
    present = {path.relative_to(root).as_posix() for path in (root / "libs").rglob("*") if path.is_file()}
    readers = read_by(tables, root)
    problems = [f"missing {path}" for path in sorted(expected - present)]
    problems += [f"not a file of the study less its left-out rows: {path}" for path in sorted(present - expected)]
    problems += [f"read by no configuration: {path}" for path in sorted(present & expected - set(readers))]
    return problems


def test_the_committed_files_are_the_study_less_its_left_out_rows():
    assert committed_problems() == []


def test_a_left_out_cell_has_no_committed_file(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "libs", copy / "libs")
    assert committed_problems(copy) == []
    planted = copy / "libs" / "tt" / "extracted" / "sky130_fd_sc_hd__ebufn_1.lib"
    shutil.copy(copy / "libs" / "tt" / "plain" / "sky130_fd_sc_hd__ebufn_1.lib", planted)
    assert committed_problems(copy) == [
        "not a file of the study less its left-out rows: libs/tt/extracted/sky130_fd_sc_hd__ebufn_1.lib"]


def test_a_missing_or_unread_committed_file_is_found(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "libs", copy / "libs")
    (copy / "libs" / "tt" / "split" / "elt_nor2.lib").unlink()
    assert committed_problems(copy) == ["missing libs/tt/split/elt_nor2.lib"]
    tables = variants()
    del tables[("elt_methods.toml", "magic")]
    shutil.copy(ROOT / "libs" / "tt" / "split" / "elt_nor2.lib", copy / "libs" / "tt" / "split")
    assert len(committed_problems(copy, tables)) == 6
    assert all(problem.startswith("read by no configuration: libs/tt/magic/")
               for problem in committed_problems(copy, tables))


# ---------------------------------------------------------------------------
# cells of each configuration
# ---------------------------------------------------------------------------

def configured_cells(table: dict, name: str = "") -> list[str]:
    found = table.get("library", {}).get("cells")
    if not found:
        raise ValueError(f"{name} names no [library] cells")
    return found


def test_configurations_of_committed_files_name_every_study_cell():
    study = cells.study()
    for (name, method), table in variants().items():
        if name in ("twins.toml", "twins_extracted.toml", "elt_methods.toml"):
            assert configured_cells(table, name) == study[method], (name, method)


def test_each_sample_variant_names_the_sample_cells_of_its_method():
    sample = cells.sample("tt")
    for method in cells.METHODS:
        table = variant(SIGNOFF / "sample.toml", method)
        assert configured_cells(table) == sample[method]
        assert [lib for corner in table["corner"] for lib in corner["lib"]] == [
            f"build/libs/tt/{method}/{name}.lib" for name in sample[method]]


def test_no_sample_configuration_names_a_kit_cell():
    for method in cells.METHODS:
        table = variant(SIGNOFF / "sample.toml", method)
        assert [name for name in configured_cells(table) if name.startswith(KIT_PREFIX)] == []
        assert table["kit"] == "sky130"


def test_every_sample_pair_has_one_rebuilt_row():
    rows = [(row["committed"], row["built"]) for table in variants().values() for row in table.get("rebuilt", [])]
    expected = [(f"libs/tt/{method}/{name}.lib", f"build/libs/tt/{method}/{name}.lib")
                for method, names in cells.sample("tt").items() for name in names]
    assert sorted(rows) == sorted(expected)


def test_a_configuration_without_cells_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="names no"):
        configured_cells({"kind": "models"}, "empty.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = [")
    with pytest.raises(tomllib.TOMLDecodeError):
        variant(garbled, "eq1")


def test_a_missing_garbled_or_repeated_study_list_fails(tmp_path):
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


def test_a_sample_that_is_missing_garbled_or_strange_fails(tmp_path):
    with pytest.raises(cells.CellError, match="CI sample"):
        cells.sample("tt", tmp_path / "absent.toml")
    with pytest.raises(cells.CellError, match="no cells at corner 'ss'"):
        cells.sample("ss")
    cases = {"garbled": '[tt\neq1 = ["elt_inv_x1"]', "twice": '[tt]\neq1 = ["elt_inv_x1", "elt_inv_x1"]\n',
             "stranger": '[tt]\neq1 = ["elt_inv_x9"]\n', "method": '[tt]\nnokit = ["elt_inv_x1"]\n',
             "empty": '[tt]\neq1 = []\n'}
    for name, text in cases.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        with pytest.raises(cells.CellError):
            cells.sample("tt", path)


# ---------------------------------------------------------------------------
# the pending list holds no accuracy gate
# ---------------------------------------------------------------------------

def accuracy_rows(text: str) -> list[str]:
    """Rows of a pending list whose key names an accuracy check. A left-out cell's present row is how a
    miss is listed, and passes."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) < 2:
            raise ValueError(f"pending row without NAME:CHECK: {line!r}")
        if re.fullmatch(r"liberty", parts[1]) and key.endswith("/present"):
            continue
        if any(word in part for part in parts[1:] for word in ACCURACY):
            found.append(key)
    return found


def test_the_pending_list_holds_no_accuracy_gate():
    assert accuracy_rows((SIGNOFF / "pending").read_text()) == []


def test_an_accuracy_row_is_found_and_a_present_row_passes():
    rows = ("twins-extracted:liberty:sky130_fd_sc_hd__ebufn_1/tt/present kit median 18.85 %\n"
            "elt-eq1:arcs:elt_inv_x1/tt/delay/A-Y/fall 6 % off\n"
            "twins:reference median 26 %\n"
            "study:playback:elt_ebufn/TE_B one point outside\n"
            "study:path:chain 11 % off\n")
    assert accuracy_rows(rows) == ["elt-eq1:arcs:elt_inv_x1/tt/delay/A-Y/fall", "twins:reference",
                                   "study:playback:elt_ebufn/TE_B", "study:path:chain"]
    with pytest.raises(ValueError, match="NAME:CHECK"):
        accuracy_rows("garbled row without a key\n")
