# ---------------------------------------------------------------------------
# test_inputs.py : garbled definitions, tables, headers and measurements
# ---------------------------------------------------------------------------
import shutil

import pytest

from mlp import cells, char, cli, geometry, kit as kits

# ---------------------------------------------------------------------------
# cell definitions
# ---------------------------------------------------------------------------

def test_committed_cell_definitions_load(kit):
    cell = cells.load("elt_inv_x1", kit)
    assert cell.twin == "sky130_fd_sc_hd__inv_1"
    assert cell.output == "Y"


def test_garbled_cell_definitions(kit, cases):
    with pytest.raises(cells.CellError, match="cells_garbled.toml"):
        cells.load("elt_inv_x1", kit, cases / "cells_garbled.toml")


def test_cell_without_output(kit, cases):
    with pytest.raises(cells.CellError, match="lacks 'output'"):
        cells.load("elt_inv_x1", kit, cases / "cells_no_output.toml")


# ---------------------------------------------------------------------------
# unit ELT table
# ---------------------------------------------------------------------------

def test_committed_unit_elt_table_loads():
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    assert unit.lm == 0.15


def test_unit_elt_table_without_strip(cases):
    with pytest.raises(geometry.GeometryError, match="strip"):
        geometry.UnitElt.load(cases / "unit_elt_no_strip.toml")


def test_unit_elt_table_with_a_word_for_d(cases):
    with pytest.raises(geometry.GeometryError, match="wide"):
        geometry.UnitElt.load(cases / "unit_elt_not_a_number.toml")


def test_netlist_refuses_a_garbled_unit_elt_table(kit, cases):
    cell = cells.load("elt_inv_x1", kit)
    with pytest.raises(geometry.GeometryError):
        cells.netlist_text(cell, "eq1", kit, unit_path=cases / "unit_elt_no_strip.toml")


# ---------------------------------------------------------------------------
# Liberty header
# ---------------------------------------------------------------------------

def test_complete_header_reads(cases):
    header = kits.read_header(cases / "header_complete.lib")
    assert header["input_threshold_pct_rise"] == 50.0
    assert header.cap_scale == 1e-12


def test_header_without_an_input_threshold(cases):
    with pytest.raises(kits.KitError, match="no input_threshold_pct_rise"):
        kits.read_header(cases / "header_no_input_threshold.lib")


# ---------------------------------------------------------------------------
# measurements for mlp lib
# ---------------------------------------------------------------------------

def test_lib_without_measurements_fails(build, capsys):
    assert cli.main(["lib", "--method", "plain"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("mlp: failed:")
    assert "no measurements" in error
    assert not (build / "lib").exists()


def test_missing_measurement_file(build):
    with pytest.raises(char.CharError, match="no measurements"):
        char.read(build, "tt", "plain", "sky130_fd_sc_hd__inv_1")


def test_lib_with_a_truncated_measurement_fails(build, cases, capsys):
    target = char.measurement_path(build, "tt", "plain", "sky130_fd_sc_hd__inv_1")
    target.parent.mkdir(parents=True)
    shutil.copy(cases / "measurement_truncated.json", target)
    assert cli.main(["lib", "--method", "plain"]) == 1
    assert "sky130_fd_sc_hd__inv_1.json" in capsys.readouterr().err
