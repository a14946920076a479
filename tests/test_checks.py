# ---------------------------------------------------------------------------
# test_checks.py : comparison bounds and Liberty pin scalars
# ---------------------------------------------------------------------------
import pytest

from mlp import cells, char, checks, kit as kits, liberty
from mlp.checks import CheckError, Comparison

RERUN = 1.9e-3          # pF
EBUFN = "sky130_fd_sc_hd__ebufn_1"


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_just_inside_the_bound_passes(sign):
    comparison = Comparison("pin", RERUN * (1.0 + sign * 0.0049), RERUN, checks.RERUN_BOUND)
    assert comparison.passed
    assert comparison.line().startswith("pass ")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_just_past_the_bound_fails(sign):
    comparison = Comparison("pin", RERUN * (1.0 + sign * 0.0051), RERUN, checks.RERUN_BOUND)
    assert not comparison.passed
    assert comparison.line().startswith("FAIL ")


def test_a_figure_reported_and_not_judged_says_so_with_its_reason():
    comparison = Comparison("pin", RERUN * 1.006, RERUN, checks.RERUN_BOUND, note="a fixed window")
    assert not comparison.passed
    assert comparison.line().startswith("note ")
    assert comparison.line().endswith("; not judged: a fixed window")


def test_error_sign_follows_the_table():
    assert Comparison("pin", 1.01 * RERUN, RERUN, checks.RERUN_BOUND).error == pytest.approx(0.01)
    assert Comparison("pin", 0.99 * RERUN, RERUN, checks.RERUN_BOUND).error == pytest.approx(-0.01)


def test_difference_inside_the_floor_passes():
    rerun = 0.0005e-3
    comparison = Comparison("miller", rerun + 0.0019e-3, rerun, checks.MILLER_BOUND, checks.MILLER_FLOOR)
    assert abs(comparison.error) > checks.MILLER_BOUND
    assert comparison.passed


def test_difference_past_the_floor_fails():
    rerun = 0.0005e-3
    comparison = Comparison("miller", rerun + 0.0021e-3, rerun, checks.MILLER_BOUND, checks.MILLER_FLOOR)
    assert not comparison.passed


def test_zero_rerun_raises():
    comparison = Comparison("pin", RERUN, 0.0, checks.RERUN_BOUND)
    with pytest.raises(CheckError, match="rerun gave zero"):
        comparison.error
    with pytest.raises(CheckError):
        comparison.passed


def test_zero_rerun_inside_the_floor_passes():
    # mux2's data inputs see no Miller part, and ngspice prints equal charges with the output free and held
    comparison = Comparison("miller", 0.001e-3, 0.0, checks.MILLER_BOUND, checks.MILLER_FLOOR)
    assert comparison.passed
    assert "apart (floor" in comparison.line()


def test_zero_rerun_past_the_floor_raises():
    comparison = Comparison("miller", 0.003e-3, 0.0, checks.MILLER_BOUND, checks.MILLER_FLOOR)
    with pytest.raises(CheckError, match="rerun gave zero"):
        comparison.passed


# ---------------------------------------------------------------------------
# pin scalars
# ---------------------------------------------------------------------------

def pins(rise: float, fall: float) -> dict:
    return {"pins": {"A": {"rise": {"capacitance": rise}, "fall": {"capacitance": fall}}}}


def test_capacitance_is_rise_when_rise_is_larger():
    assert liberty.pin_scalars(pins(2.0e-3, 1.7e-3), "A") == \
        {"capacitance": 2.0e-3, "rise_capacitance": 2.0e-3, "fall_capacitance": 1.7e-3}


def test_capacitance_is_fall_when_fall_is_larger():
    assert liberty.pin_scalars(pins(1.7e-3, 2.0e-3), "A") == \
        {"capacitance": 2.0e-3, "rise_capacitance": 1.7e-3, "fall_capacitance": 2.0e-3}


# ---------------------------------------------------------------------------
# the rerun's settle target
# ---------------------------------------------------------------------------

def test_rerun_deck_settles_a_driven_output_at_its_rail_and_a_disabled_one_nowhere(kit, tmp_path):
    cell = cells.load(EBUFN, kit)
    netlist = cells.write_netlist(cell, "plain", kit, tmp_path)
    bench = char.Bench(kit, cell, "plain", kits.corner("tt"), kits.read_header(kit.liberty("tt")), netlist)

    # data arc, output driven
    driven = cell.arc("A")
    for edge, rail in (("rise", 1.8), ("fall", 0.0)):
        run = checks.arc_run(bench, driven, driven.states[0], edge, 0.1, 0.01)
        assert run.target == rail
        deck = checks.rerun_deck(bench, run)
        assert f"let deviation = abs(v(z) - {rail:g})" in deck and "meas tran t_settled" in deck

    # disable arc, driver let go in either state
    disabled = next(arc for arc in cell.arcs_of("TE_B") if arc.kind == cells.DISABLE)
    for state in disabled.states:
        run = checks.arc_run(bench, disabled, state, "rise", 0.1, 0.01)
        assert run.target is None
        assert "t_settled" not in checks.rerun_deck(bench, run)
