# ---------------------------------------------------------------------------
# test_liberty_read.py : receiver tables and design rules read back
# ---------------------------------------------------------------------------
import re

import pytest

from mlp import char, kit as kits, liberty
from mlp.kit import KitError


@pytest.fixture
def library(cases):
    return cases / "receiver_tables.lib"


def test_table_of_each_related_pin(library):
    assert liberty.read_table(library, "two_arcs", "A", "receiver_capacitance1_rise") == \
        [[0.001, 0.002], [0.003, 0.004]]
    assert liberty.read_table(library, "two_arcs", "B", "receiver_capacitance1_rise") == \
        [[0.005, 0.006], [0.007, 0.008]]


def test_missing_table_fails(library):
    with pytest.raises(KitError, match="0 receiver_capacitance2_rise"):
        liberty.read_table(library, "two_arcs", "A", "receiver_capacitance2_rise")


def test_unknown_related_pin_fails(library):
    with pytest.raises(KitError):
        liberty.read_table(library, "two_arcs", "C", "receiver_capacitance1_rise")


def test_garbled_value_fails(library):
    with pytest.raises(KitError, match="garbled"):
        liberty.read_table(library, "garbled", "A", "receiver_capacitance1_rise")


def test_two_tables_for_one_pin_fail(library):
    with pytest.raises(KitError, match="2 receiver_capacitance1_rise"):
        liberty.read_table(library, "twice", "A", "receiver_capacitance1_rise")


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError):
        liberty.read_table(tmp_path / "absent.lib", "two_arcs", "A", "receiver_capacitance1_rise")


# ---------------------------------------------------------------------------
# design rules of the written cell
# ---------------------------------------------------------------------------

def test_design_rules_are_the_grid_ends(inv1_build):
    text = (liberty.cell_file(inv1_build / "libs", "tt", "plain", "sky130_fd_sc_hd__inv_1")).read_text()
    data = char.read(inv1_build, "tt", "plain", "sky130_fd_sc_hd__inv_1")
    assert re.findall(r"max_capacitance : ([0-9.e-]+);", text) == [f"{data['index_2'][-1]:.7g}"]
    assert re.findall(r"max_transition : ([0-9.e-]+);", text) == [f"{data['index_1'][-1]:.7g}"] * 2


# ---------------------------------------------------------------------------
# one timing group per sense
# ---------------------------------------------------------------------------

def test_table_of_each_sense(library):
    assert liberty.read_table(library, "two_senses", "S", "receiver_capacitance1_rise", "positive_unate") == [[0.011]]
    assert liberty.read_table(library, "two_senses", "S", "receiver_capacitance1_rise", "negative_unate") == [[0.012]]


def test_two_senses_without_a_sense_fail(library):
    with pytest.raises(KitError, match="2 receiver_capacitance1_rise"):
        liberty.read_table(library, "two_senses", "S", "receiver_capacitance1_rise")


def test_unknown_sense_fails(library):
    with pytest.raises(KitError, match="0 receiver_capacitance1_rise tables related to S, sense non_unate"):
        liberty.read_table(library, "two_senses", "S", "receiver_capacitance1_rise", "non_unate")


def test_pin_capacitance_written_after_a_nested_group_is_read(kit):
    """The kit's nand2_1 A writes rise_capacitance after its internal_power group; it is read, not dropped."""
    path = kit.liberty("tt")
    text = kits.read_file(path)
    block = kits._cell_block(text, "sky130_fd_sc_hd__nand2_1")
    pin = kits.braced(block, re.search(r'\bpin\s*\(\s*"A"\s*\)', block).start())
    assert pin.index("internal_power") < pin.index("rise_capacitance")
    figures = kits.cell_pin_capacitance(path, "sky130_fd_sc_hd__nand2_1")["A"]
    assert figures == {"capacitance": 0.002315, "rise_capacitance": 0.002375, "fall_capacitance": 0.002254}
