# ---------------------------------------------------------------------------
# test_capacitance.py : inv_1 ramp capacitance, rerun and Miller part
# ---------------------------------------------------------------------------
import pytest

from mlp import cells, char, checks, liberty

TWIN = "sky130_fd_sc_hd__inv_1"


def ramp_capacitance(data: dict, edge: str, row: int, column: int) -> float:
    tables = data["arcs"]["A"][0]["tables"]
    return (tables[f"receiver_capacitance1_{edge}"][row][column]
            + tables[f"receiver_capacitance2_{edge}"][row][column]) / 2.0


def edge_gap(data: dict, row: int, column: int) -> float:
    """Rise and fall ramp capacitance apart, over their mean."""
    rise = ramp_capacitance(data, "rise", row, column)
    fall = ramp_capacitance(data, "fall", row, column)
    print(f"slew {data['index_1'][row]} ns, load {data['index_2'][column]} pF: "
          f"rise {rise * 1e3:.4f} fF, fall {fall * 1e3:.4f} fF")
    return abs(rise - fall) / ((rise + fall) / 2.0)


@pytest.fixture(scope="module")
def measured(inv1_build):
    return char.read(inv1_build, "tt", "plain", TWIN)


@pytest.fixture(scope="module")
def reruns(inv1_build, kit):
    library = liberty.cell_file(inv1_build / "libs", "tt", "plain", TWIN)
    comparisons = checks.capacitance_rerun(kit, cells.load(TWIN, kit), "plain", "tt", inv1_build, library)
    for comparison in comparisons:
        print(comparison.line())
    return {comparison.name.rsplit("/", 1)[-1]: comparison for comparison in comparisons}


# ---------------------------------------------------------------------------
# rise and fall apart at the fastest slew
# ---------------------------------------------------------------------------

def test_fastest_slew_lightest_load_rise_and_fall_differ_over_5_percent(measured):
    assert measured["index_1"][0] == 0.01
    assert edge_gap(measured, 0, 0) > 0.05


@pytest.mark.xfail(strict=False, reason="listed miss: rise and fall ramp capacitance 3.3 % apart at 0.01 ns "
                                        "and the reference load 0.00952062 pF")
def test_fastest_slew_reference_load_rise_and_fall_differ_over_5_percent(measured):
    column = len(measured["index_2"]) // 2
    assert measured["index_2"][column] == measured["reference"]["total_output_net_capacitance"]
    assert edge_gap(measured, 0, column) > 0.05


# ---------------------------------------------------------------------------
# second simulations
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("where", ["reference", "fastest", "slowest"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rerun_agrees_with_the_liberty_scalar(reruns, edge, where):
    comparison = reruns[f"{edge}_capacitance@{where}"]
    assert comparison.bound == 0.005
    assert abs(comparison.error) <= 0.005
    assert comparison.passed


@pytest.mark.parametrize("part", ["ramp", "settled"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_miller_part_agrees_with_its_second_simulation(reruns, edge, part):
    comparison = reruns[f"{edge}_miller_{part}"]
    assert comparison.passed


@pytest.mark.parametrize("part", ["ramp", "settled"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_doubled_miller_part_fails(reruns, edge, part):
    comparison = reruns[f"{edge}_miller_{part}"]
    doubled = checks.Comparison(comparison.name, 2.0 * comparison.table, comparison.rerun,
                                checks.MILLER_BOUND, checks.MILLER_FLOOR)
    assert not doubled.passed


def test_receiver_table_swapped_between_edges_fails(reruns):
    # the settled scalars of inv_1 are equal on both edges, so a swap shows in the receiver tables
    rise, fall = reruns["receiver_capacitance1_rise"], reruns["receiver_capacitance1_fall"]
    print(f"receiver_capacitance1 rise {rise.table * 1e3:.4f} fF, fall {fall.table * 1e3:.4f} fF")
    swapped = checks.Comparison(rise.name, fall.table, rise.rerun, checks.RERUN_BOUND)
    assert rise.passed and not swapped.passed
