# ---------------------------------------------------------------------------
# test_liberty_read.py : receiver tables read back from Liberty
# ---------------------------------------------------------------------------
import pytest

from mlp import liberty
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
