# ---------------------------------------------------------------------------
# test_mapping.py : Yosys mapping and per-cell reads
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

from mlp import cells, cli, kit as kits, liberty, mapping
from mlp.mapping import MappingError

ROOT = mapping.cells.ROOT
TWIN = "sky130_fd_sc_hd__inv_1"


def subset(source: str, names: list[str], path):
    """The library's header with only the named cells."""
    head = source[:re.search(r"^\s*cell\s*\(", source, re.M).start()]
    path.write_text(head + "\n".join(kits._cell_block(source, name) for name in names) + "\n}\n")
    return path


# ---------------------------------------------------------------------------
# a method's library
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def eq1(tmp_path_factory):
    """The eq1 library assembled from the committed per-cell files."""
    return liberty.assembled(ROOT / "libs", "tt", "eq1", tmp_path_factory.mktemp("eq1_library"))


@pytest.fixture(scope="module")
def mapped(eq1, tmp_path_factory):
    return mapping.map_library(eq1, tmp_path_factory.mktemp("eq1"))


def test_eq1_library_maps_with_its_own_cells_and_equals_the_design(eq1, mapped):
    assert mapped.proved
    assert set(mapped.cells) <= set(mapping.library_cells(eq1))
    assert sum(mapped.cells.values()) > 10
    assert "elt_inv_x1" in mapped.cells and "elt_nand2" in mapped.cells


def test_a_netlist_that_differs_from_the_design_fails_the_proof(eq1, mapped, tmp_path):
    text = mapped.netlist.read_text()
    first = re.search(r"\.A\((\w+(?:\[\d\])?)\)", text)
    swapped = text[:first.start()] + ".A(1'b0)" + text[first.end():]
    wrong = tmp_path / "wrong.v"
    wrong.write_text(swapped)
    with pytest.raises(MappingError, match="yosys_equiv.tcl failed"):
        mapping.yosys("yosys_equiv.tcl", tmp_path, "equiv", {
            "liberty": eq1, "design": mapping.DESIGN, "top": mapping.TOP, "mapped": wrong, "counts": ""})


@pytest.mark.parametrize("names, classes", [(["elt_inv_x1"], 1), (["elt_inv_x1", "elt_nand2"], 2)],
                         ids=["one cell", "two cells"])
def test_a_library_of_fewer_than_three_classes_fails_with_its_reason(eq1, names, classes, tmp_path):
    library = subset(eq1.read_text(), names, tmp_path / "small.lib")
    with pytest.raises(MappingError, match=f"ABC refuses .* {classes} cell classes"):
        mapping.map_library(library, tmp_path / "map")


def test_an_inverter_nand_and_nor_are_enough(eq1, tmp_path):
    library = subset(eq1.read_text(), ["elt_inv_x1", "elt_nand2", "elt_nor2"], tmp_path / "three.lib")
    assert set(mapping.map_library(library, tmp_path / "map").cells) <= {"elt_inv_x1", "elt_nand2", "elt_nor2"}


def test_a_cell_that_the_library_lacks_fails(eq1, monkeypatch, tmp_path):
    monkeypatch.setattr(mapping, "library_cells", lambda path: ["elt_nor2"])
    with pytest.raises(MappingError, match="lacks: elt_inv_x1"):
        mapping.map_library(eq1, tmp_path)


def test_missing_and_garbled_inputs_fail(eq1, cases, monkeypatch, tmp_path):
    with pytest.raises(MappingError, match="no Liberty"):
        mapping.map_library(tmp_path / "absent.lib", tmp_path)
    with pytest.raises(MappingError, match="no design"):
        mapping.map_library(eq1, tmp_path, design=tmp_path / "absent.v")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(eq1.read_text().replace("library (", "library ((", 1))
    with pytest.raises(MappingError):
        mapping.map_library(garbled, tmp_path / "garbled")
    with pytest.raises(MappingError, match="no cell group"):
        mapping.library_cells(cases / "header_complete.lib")
    monkeypatch.setattr(mapping, "YOSYS", "yosys-not-installed")
    with pytest.raises(MappingError, match="not on PATH"):
        mapping.map_library(eq1, tmp_path)


def test_unreadable_cell_counts_fail(tmp_path):
    (tmp_path / "counts.json").write_text('{"modules": {}}')
    with pytest.raises(MappingError, match="no cell counts"):
        mapping.counts(tmp_path / "counts.json", "map_design")


# ---------------------------------------------------------------------------
# ABC's default script (design review O5)
# ---------------------------------------------------------------------------

DEFAULT_SCRIPT = """yosys -import
read_liberty -lib $::env(MLP_LIBERTY)
read_verilog $::env(MLP_DESIGN)
synth -top map_design -flatten
abc -liberty $::env(MLP_LIBERTY)
"""


def default_abc(library, tmp_path) -> subprocess.CompletedProcess:
    script = tmp_path / "default.tcl"
    script.write_text(DEFAULT_SCRIPT)
    environment = os.environ | {"TMPDIR": "/tmp", "MLP_LIBERTY": str(library), "MLP_DESIGN": str(mapping.DESIGN)}
    return subprocess.run(["yosys", "-q", "-c", str(script)], capture_output=True, text=True, env=environment,
                          timeout=mapping.HANG_LIMIT, cwd=tmp_path)


@pytest.mark.parametrize("buffer", [False, True], ids=["no buffer", "with buf_1"])
def test_the_default_abc_script_fails_with_status_b_without_a_buffer(kit, buffer, tmp_path):
    names = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]
    names += ["sky130_fd_sc_hd__buf_1"] if buffer else []
    library = subset(kit.liberty("tt").read_text(), names, tmp_path / "kit_cells.lib")
    run = default_abc(library, tmp_path)
    if buffer:
        assert run.returncode == 0, run.stdout + run.stderr
    else:
        assert run.returncode != 0 and "ABC failed with status B" in run.stdout + run.stderr


# ---------------------------------------------------------------------------
# per-cell files
# ---------------------------------------------------------------------------

def test_a_per_cell_file_reads_under_one_instance(inv1_build, kit, tmp_path):
    cell = cells.load(TWIN, kit)
    library = liberty.cell_file(inv1_build / "libs", "tt", "plain", TWIN)
    assert mapping.read_cell(library, cell, tmp_path).cells == {TWIN: 1}
    with pytest.raises(MappingError, match="ABC refuses .* 1 cell classes"):
        mapping.map_library(library, tmp_path / "map")


def test_a_per_cell_file_without_its_cell_fails(eq1, kit, tmp_path):
    with pytest.raises(MappingError, match=f"no cell {TWIN}"):
        mapping.read_cell(eq1, cells.load(TWIN, kit), tmp_path)


def test_a_cell_whose_pins_differ_from_the_liberty_fails(inv1_build, kit, tmp_path):
    cell = cells.load(TWIN, kit)
    library = liberty.cell_file(inv1_build / "libs", "tt", "plain", TWIN)
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(library.read_text().replace('pin ("A")', 'pin ("B")'))
    with pytest.raises(MappingError):
        mapping.read_cell(renamed, cell, tmp_path / "read")


def test_map_command_refuses_an_unknown_kit():
    assert cli.main(["map", "--method", "eq1", "--kit", "nokit"]) == 2


def test_a_refusal_names_the_cells_left_out_of_the_library(build, capsys, tmp_path):
    root = tmp_path / "libs"
    for name in ("elt_inv_x1", "elt_nand2"):
        target = liberty.cell_file(root, "tt", "eq1fit", name)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(liberty.cell_file(ROOT / "libs", "tt", "eq1fit", name), target)
    assert cli.main(["map", "--method", "eq1fit", "--libs", str(root)]) == 1
    error = capsys.readouterr().err
    assert "2 cell classes" in error
    assert "left out of the library: elt_ebufn, elt_inv_x4, elt_mux2, elt_nor2" in error


def test_a_relative_build_folder_maps(eq1, monkeypatch, tmp_path):
    # CI runs from the clone's root with build/ relative, and Yosys runs inside the mapping folder
    monkeypatch.chdir(tmp_path)
    (tmp_path / "libs").mkdir()
    (tmp_path / "libs" / eq1.name).write_text(eq1.read_text())
    mapped = mapping.map_library(mapping.Path("libs") / eq1.name, mapping.Path("build") / "map")
    assert mapped.proved and (tmp_path / "build" / "map" / "map.log").is_file()
