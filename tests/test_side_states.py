# ---------------------------------------------------------------------------
# test_side_states.py : functions, side states and the worst-state picks
# ---------------------------------------------------------------------------
import pytest

from mlp import cells, char, kit as kits
from mlp.cells import CellError, SideState

# ---------------------------------------------------------------------------
# functions and side states
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("text, inputs, table", [
    ("!A", ["A"], {(0,): 1, (1,): 0}),
    ("!(A&B)", ["A", "B"], {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A|B)", ["A", "B"], {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
    ("(A0&!S)|(A1&S)", ["A0", "A1", "S"],
     {(0, 0, 0): 0, (1, 0, 0): 1, (0, 1, 0): 0, (1, 1, 0): 1, (0, 0, 1): 0, (1, 0, 1): 0, (0, 1, 1): 1, (1, 1, 1): 1}),
])
def test_function_truth_tables(text, inputs, table):
    function = cells.parse_function(text, inputs)
    for levels, expected in table.items():
        assert function(dict(zip(inputs, levels))) == bool(expected)


@pytest.mark.parametrize("text, message", [("!(A&B", "expected \\)"), ("A&&B", "unexpected '&'"),
                                           ("A&C", "names 'C'"), ("A+B", "cannot read"), ("", "empty")])
def test_garbled_function_fails(text, message):
    with pytest.raises(CellError, match=message):
        cells.parse_function(text, ["A", "B"])


def test_side_states_of_the_built_cells(kit):
    found = {}
    for name in ("elt_inv_x1", "elt_nand2", "elt_nor2", "elt_mux2"):
        for arc in cells.load(name, kit).arcs:
            found[(name, arc.pin)] = (arc.sense, [(state.label, state.positive) for state in arc.states])
    assert found == {
        ("elt_inv_x1", "A"): ("negative_unate", [("none", False)]),
        ("elt_nand2", "A"): ("negative_unate", [("B=1", False)]),
        ("elt_nand2", "B"): ("negative_unate", [("A=1", False)]),
        ("elt_nor2", "A"): ("negative_unate", [("B=0", False)]),
        ("elt_nor2", "B"): ("negative_unate", [("A=0", False)]),
        ("elt_mux2", "A0"): ("positive_unate", [("A1=0 S=0", True), ("A1=1 S=0", True)]),
        ("elt_mux2", "A1"): ("positive_unate", [("A0=0 S=1", True), ("A0=1 S=1", True)]),
        ("elt_mux2", "S"): ("non_unate", [("A0=0 A1=1", True), ("A0=1 A1=0", False)]),
    }


def test_side_state_that_does_not_switch_the_output_is_refused(kit, cases):
    with pytest.raises(CellError, match="side state {'B': 0} of pin A does not make the output"):
        cells.load("elt_nand2", kit, cases / "cells_side_state_still.toml")


def test_pin_that_never_switches_the_output_is_refused():
    with pytest.raises(CellError, match="pin B never makes the output"):
        cells.make_arcs("A", ["A", "B"])


def test_twin_without_a_kit_subcircuit_is_refused(kit, cases):
    with pytest.raises(CellError, match="subcircuit sky130_fd_sc_hd__nand5_1 not found"):
        cells.load("elt_nand5", kit, cases / "cells_twin_not_in_kit.toml")


def test_garbled_function_in_the_definitions_is_refused(kit, cases):
    with pytest.raises(CellError, match="expected"):
        cells.load("elt_nand2", kit, cases / "cells_garbled_function.toml")


def test_arc_on_an_unknown_pin_is_refused(kit):
    with pytest.raises(CellError, match="no input pin 'C'"):
        cells.load("elt_nand2", kit).arc("C")
    with pytest.raises(CellError, match="no side state 'A0=1'"):
        cells.load("elt_mux2", kit).arc("S").state("A0=1")


# ---------------------------------------------------------------------------
# slowest, largest and spread
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [(1.0, 2.0, "b"), (2.0, 1.0, "a"), (1.5, 1.5, "a")])
def test_slowest_takes_the_larger_delay_in_either_order(first, second, expected):
    assert char.slowest({"a": first, "b": second}) == expected


@pytest.mark.parametrize("first, second, expected", [(3.1e-15, 3.3e-15, "b"), (3.3e-15, 3.1e-15, "a"),
                                                     (-3.1e-15, -3.3e-15, "b"), (-3.3e-15, -3.1e-15, "a")])
def test_largest_takes_the_larger_capacitance_in_either_order_and_sign(first, second, expected):
    assert char.largest({"a": first, "b": second}) == expected


def test_spread_is_a_share_of_the_largest():
    assert char.spread([4.0, 3.0]) == pytest.approx(0.25)
    assert char.spread([3.0, 4.0]) == pytest.approx(0.25)
    assert char.spread([-4.0, -3.0]) == pytest.approx(0.25)
    assert char.spread([2.0]) == 0.0
    with pytest.raises(char.CharError):
        char.spread([])


# ---------------------------------------------------------------------------
# tables across side states
# ---------------------------------------------------------------------------

def approx_table(rows):
    return [pytest.approx(row) for row in rows]


def make_cell(sense, states):
    arc = cells.Arc("A", sense, states)
    # B is a side input only: the made-up cell has an arc and a capacitance on A alone
    return cells.Cell("made_up", "made_up", ["A", "B", "Y"], ["A"], "Y", "made up", [arc]), arc


def synthetic(arc, delays: dict, ramps: dict, settled: dict):
    """Roles and results of a 2 x 2 grid.

    delays[(state, edge)] and ramps[(state, edge)] are 2 x 2 tables (ns, fF);
    settled[(state, edge)] is one figure (fF).
    """
    roles, results = {}, {}
    for state in arc.states:
        for edge in ("rise", "fall"):
            for row in range(2):
                for column in range(2):
                    key = f"{state.label}/{edge}/{row}/{column}"
                    roles[(arc.pin, state.label, edge, "grid", row, column)] = key
                    delay = delays[(state.label, edge)][row][column]
                    ramp = ramps[(state.label, edge)][row][column]
                    results[key] = {"delay": delay * 1e-9, "transition": 2.0 * delay * 1e-9,
                                    "receiver_capacitance1": 0.9 * ramp * 1e-15,
                                    "receiver_capacitance2": 1.1 * ramp * 1e-15,
                                    "ramp_capacitance": ramp * 1e-15,
                                    "settled_capacitance": settled[(state.label, edge)] * 1e-15,
                                    "creep_capacitance": 0.01e-15}
            # the free run at the reference point is the scalar's run on an ordinary cell
            roles[(arc.pin, state.label, edge, "scalar")] = f"{state.label}/{edge}/1/1"
            roles[(arc.pin, state.label, edge, "free")] = f"{state.label}/{edge}/1/1"
            roles[(arc.pin, state.label, edge, "creep")] = f"{state.label}/{edge}/1/1"
            key = f"{state.label}/{edge}/held"
            roles[(arc.pin, state.label, edge, "held")] = key
            results[key] = {"ramp_capacitance": 0.5e-15, "settled_capacitance": 0.6e-15,
                            "creep_capacitance": 0.0}
    return roles, results


GRID = char.Grid([0.1, 0.2], [0.01, 0.02], (0.2, 0.02))
FLAT = [[1.0, 1.0], [1.0, 1.0]]


@pytest.fixture(scope="module")
def header(kit):
    return kits.read_header(kit.liberty("tt"))


@pytest.mark.parametrize("swap", [False, True])
def test_delay_takes_the_slowest_state_point_by_point_with_its_own_transition(header, swap):
    states = [SideState({"B": 0}, positive=True), SideState({"B": 1}, positive=True)]
    cell, arc = make_cell("positive_unate", states)
    first, second = [[0.10, 0.30], [0.50, 0.70]], [[0.20, 0.25], [0.55, 0.60]]
    if swap:
        first, second = second, first
    delays = {("B=0", "rise"): first, ("B=1", "rise"): second, ("B=0", "fall"): FLAT, ("B=1", "fall"): FLAT}
    ramps = {key: FLAT for key in delays}
    settled = {key: 3.0 for key in delays}
    roles, results = synthetic(arc, delays, ramps, settled)
    (timing,) = char.tables(cell, "plain", "tt", GRID, header, roles, results)["arcs"]["A"]
    assert timing["tables"]["cell_rise"] == approx_table([[0.20, 0.30], [0.55, 0.70]])
    assert timing["tables"]["rise_transition"] == approx_table([[0.40, 0.60], [1.10, 1.40]])
    slow, fast = ("B=1", "B=0") if not swap else ("B=0", "B=1")
    assert timing["chosen"]["cell_rise"]["points"] == {f"{fast} rise": 2, f"{slow} rise": 2}


@pytest.mark.parametrize("swap", [False, True])
def test_transition_takes_the_slowest_state_even_where_its_delay_is_not(header, swap):
    states = [SideState({"B": 0}, positive=True), SideState({"B": 1}, positive=True)]
    cell, arc = make_cell("positive_unate", states)
    delays = {("B=0", "rise"): [[0.10, 0.30], [0.50, 0.70]], ("B=1", "rise"): [[0.20, 0.25], [0.55, 0.60]],
              ("B=0", "fall"): FLAT, ("B=1", "fall"): FLAT}
    roles, results = synthetic(arc, delays, {key: FLAT for key in delays}, {key: 3.0 for key in delays})
    # at (0, 0) the faster state B=0 has the slower edge
    results[roles[("A", "B=0", "rise", "grid", 0, 0)]]["transition"] = 0.9e-9
    if swap:
        results = dict(reversed(list(results.items())))
    (timing,) = char.tables(cell, "plain", "tt", GRID, header, roles, results)["arcs"]["A"]
    assert timing["tables"]["cell_rise"][0][0] == pytest.approx(0.20)
    assert timing["tables"]["rise_transition"] == approx_table([[0.90, 0.60], [1.10, 1.40]])
    assert timing["chosen"]["rise_transition"]["points"] == {"B=0 rise": 3, "B=1 rise": 1}


def receiver_case(header, first, second, swap, settled=None):
    """Tables of two states whose rising ramp charges are `first` and `second` (exchanged with `swap`)."""
    states = [SideState({"B": 0}, positive=True), SideState({"B": 1}, positive=True)]
    cell, arc = make_cell("positive_unate", states)
    if swap:
        first, second = second, first
    delays = {(label, edge): FLAT for label in ("B=0", "B=1") for edge in ("rise", "fall")}
    ramps = {("B=0", "rise"): first, ("B=1", "rise"): second, ("B=0", "fall"): FLAT, ("B=1", "fall"): FLAT}
    roles, results = synthetic(arc, delays, ramps, settled or {key: 3.0 for key in delays})
    return char.tables(cell, "plain", "tt", GRID, header, roles, results)


@pytest.mark.parametrize("swap", [False, True])
def test_receiver_tables_take_the_largest_ramp_charge_point_by_point(header, swap):
    # the settled pick goes the other way, and must not steer the receiver tables
    settled = {("B=0", "rise"): 3.1, ("B=1", "rise"): 3.2, ("B=0", "fall"): 2.9, ("B=1", "fall"): 2.8}
    data = receiver_case(header, [[3.0, 2.0], [2.0, 3.0]], [[2.5, 2.5], [2.5, 2.5]], swap, settled)
    (timing,) = data["arcs"]["A"]
    assert timing["tables"]["receiver_capacitance1_rise"] == approx_table(
        [[0.9 * 3.0e-3, 0.9 * 2.5e-3], [0.9 * 2.5e-3, 0.9 * 3.0e-3]])
    assert timing["tables"]["receiver_capacitance2_rise"] == approx_table(
        [[1.1 * 3.0e-3, 1.1 * 2.5e-3], [1.1 * 2.5e-3, 1.1 * 3.0e-3]])
    assert (data["pins"]["A"]["rise"]["state"], data["pins"]["A"]["fall"]["state"]) == ("B=1", "B=0")
    assert data["pins"]["A"]["rise"]["capacitance"] == pytest.approx(3.2e-3)
    assert data["pins"]["A"]["rise"]["spread"] == pytest.approx(0.1 / 3.2)
    assert data["pins"]["A"]["rise"]["miller_settled"] == pytest.approx(3.2e-3 - 0.6e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_receiver_tables_count_the_points_of_each_state(header, swap):
    # B=0 has the larger ramp charge at three of the four points, B=1 at the fourth; counted by hand
    data = receiver_case(header, [[3.0, 3.0], [3.0, 2.0]], [[2.5, 2.5], [2.5, 2.5]], swap)
    (timing,) = data["arcs"]["A"]
    more, fewer = ("B=0", "B=1") if not swap else ("B=1", "B=0")
    assert timing["chosen"]["receiver_capacitance_rise"]["points"] == {more: 3, fewer: 1}


def test_non_unate_pin_gets_one_timing_group_per_sense(header):
    states = [SideState({"B": 0}, positive=True), SideState({"B": 1}, positive=False)]
    cell, arc = make_cell("non_unate", states)
    # output rise: B=0 with the input rising (fast), B=1 with the input falling (slow)
    delays = {("B=0", "rise"): [[0.10, 0.11], [0.12, 0.13]], ("B=1", "fall"): [[0.50, 0.51], [0.52, 0.53]],
              ("B=0", "fall"): [[0.20, 0.21], [0.22, 0.23]], ("B=1", "rise"): [[0.30, 0.31], [0.32, 0.33]]}
    ramps = {("B=0", "rise"): FLAT, ("B=1", "rise"): [[2.0] * 2] * 2, ("B=0", "fall"): FLAT,
             ("B=1", "fall"): [[2.0] * 2] * 2}
    settled = {key: 3.0 for key in delays}
    roles, results = synthetic(arc, delays, ramps, settled)
    positive, negative = char.tables(cell, "plain", "tt", GRID, header, roles, results)["arcs"]["A"]
    assert (positive["sense"], positive["states"]) == ("positive_unate", ["B=0"])
    assert (negative["sense"], negative["states"]) == ("negative_unate", ["B=1"])
    assert positive["tables"]["cell_rise"] == approx_table(delays[("B=0", "rise")])
    assert positive["tables"]["cell_fall"] == approx_table(delays[("B=0", "fall")])
    assert negative["tables"]["cell_rise"] == approx_table(delays[("B=1", "fall")])
    assert negative["tables"]["cell_fall"] == approx_table(delays[("B=1", "rise")])
    assert positive["tables"]["receiver_capacitance1_rise"] == approx_table([[0.9e-3] * 2] * 2)
    assert negative["tables"]["receiver_capacitance1_rise"] == approx_table([[1.8e-3] * 2] * 2)
