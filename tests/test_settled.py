# ---------------------------------------------------------------------------
# test_settled.py : settled scalars and side-state spread against second runs
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from mlp import cells, char, checks, kit as kits, measure, spice
from mlp.measure import CREEP, WINDOW

RERUN_BOUND = 0.005
FIXTURES = Path(__file__).with_name("fixtures")
INV = "sky130_fd_sc_hd__inv_1"


def second_run(kit, cell, method, folder, pin, label, input_rises, slew, load, window=WINDOW) -> float:
    """Settled capacitance (pF) of one separate ngspice run, its window `window` past the switching."""
    header = kits.read_header(kit.liberty("tt"))
    bench = char.Bench(kit, cell, method, kits.corner("tt"), header, cells.netlist_path(folder, method, cell.name))
    arc = cell.arc(pin)
    edge = "rise" if input_rises else "fall"
    where = folder / "second" / cell.name / pin / label.replace(" ", "_") / f"{input_rises}_{slew}_{window}"
    found = checks.settled_charge(bench, checks.arc_run(bench, arc, arc.state(label), edge, slew, load), where,
                                  window)
    swing = 1.8 if input_rises else -1.8
    return -found["q_settled"] / swing / header.cap_scale


# ---------------------------------------------------------------------------
# elt_nand2 B: slew and a second simulation
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand2_b(kit, folder, engine):
    cell = cells.load("elt_nand2", kit)
    figures = char.pin_capacitance(kit, cell, "B", "eq1", "tt", folder, engine)
    grid = char.cell_grid(kit, cell, "tt")
    return cell, figures, grid


@pytest.mark.parametrize("edge, input_rises", [("rise", True), ("fall", False)])
def test_nand2_b_settled_scalar_does_not_move_with_slew(kit, folder, nand2_b, edge, input_rises):
    cell, figures, grid = nand2_b
    load = figures["reference"][1]
    fastest = second_run(kit, cell, "eq1", folder, "B", "A=1", input_rises, grid.slews[0], load)
    slowest = second_run(kit, cell, "eq1", folder, "B", "A=1", input_rises, grid.slews[-1], load)
    print(f"B {edge}: {fastest * 1e3:.4f} fF at {grid.slews[0]} ns, {slowest * 1e3:.4f} fF at {grid.slews[-1]} ns")
    assert abs(fastest - slowest) / abs(slowest) <= RERUN_BOUND


def test_nand2_b_settled_scalar_against_a_second_simulation(kit, folder, nand2_b):
    cell, figures, grid = nand2_b
    slew, load = figures["reference"]
    rerun = {edge: second_run(kit, cell, "eq1", folder, "B", "A=1", rises, slew, load)
             for edge, rises in char.EDGES.items()}
    for edge in char.EDGES:
        ours = figures[edge]["capacitance"]
        print(f"B {edge}: engine {ours * 1e3:.4f} fF, second run {rerun[edge] * 1e3:.4f} fF")
        assert abs(ours - rerun[edge]) / rerun[edge] <= RERUN_BOUND
    # a swapped edge or a factor of 2 would not pass
    assert abs(figures["fall"]["capacitance"] - rerun["rise"]) / rerun["rise"] > RERUN_BOUND
    assert abs(2.0 * figures["rise"]["capacitance"] - rerun["rise"]) / rerun["rise"] > RERUN_BOUND


def test_nand2_b_falling_creep_against_a_second_simulation(kit, folder, nand2_b):
    # the creep is the charge from 5 to 50 ns past the switching; a factor of 2 must not pass
    cell, figures, grid = nand2_b
    slew, load = figures["reference"]
    ours = figures["fall"]["creep"]
    second = (second_run(kit, cell, "eq1", folder, "B", "A=1", False, slew, load, CREEP)
              - second_run(kit, cell, "eq1", folder, "B", "A=1", False, slew, load))
    print(f"B fall creep: engine {ours * 1e3:.5f} fF, second run {second * 1e3:.5f} fF")
    assert ours > 0.002 * figures["fall"]["capacitance"]
    assert abs(ours - second) <= 0.1 * abs(second)
    assert abs(2.0 * ours - second) > 0.1 * abs(second)


@pytest.mark.parametrize("method", cells.METHODS)
def test_nand2_b_with_a_creeping_stack_node_finishes_in_every_method(kit, folder, engine, method):
    # the stack's middle node climbs about 70 mV a decade; the fixed window ends inside the count limits
    cell = cells.load("elt_nand2", kit)
    figures = char.pin_capacitance(kit, cell, "B", method, "tt", folder, engine)
    stats = [stat for report in engine.stats for stat in report["stats"].values()]
    engine.stats.clear()
    worst = max(stat["extensions"] for stat in stats)
    print(f"elt_nand2 B {method}: fall {figures['fall']['capacitance'] * 1e3:.4f} fF, creep "
          f"{figures['fall']['creep'] / figures['fall']['capacitance']:+.3%}; at most {worst} extensions")
    assert worst < spice.MAX_EXTENSIONS


# ---------------------------------------------------------------------------
# side-state spread of elt_mux2 S against second simulations
# ---------------------------------------------------------------------------

def test_mux2_spread_against_second_simulations(kit, folder, engine):
    cell = cells.load("elt_mux2", kit)
    arc = cell.arc("S")
    figures = char.pin_capacitance(kit, cell, arc.pin, "eq1", "tt", folder, engine)
    slew, load = figures["reference"]
    for edge, rises in char.EDGES.items():
        values = [second_run(kit, cell, "eq1", folder, "S", state.label, rises, slew, load) for state in arc.states]
        rerun = char.spread(values)
        ours = figures[edge]["spread"]
        print(f"S {edge}: spread {ours:.4%} engine, {rerun:.4%} second runs, states "
              + ", ".join(f"{state.label} {value * 1e3:.4f} fF" for state, value in zip(arc.states, values)))
        assert ours > 0.01
        assert abs(ours - rerun) <= 0.25 * ours
        assert figures[edge]["state"] == arc.states[values.index(max(values, key=abs))].label


# ---------------------------------------------------------------------------
# extracted inv_1 against the kit's pin capacitance
# ---------------------------------------------------------------------------

def test_extracted_inv_1_settled_capacitance_nearer_the_kit(kit, folder, engine):
    target = folder / "extracted" / f"{INV}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(FIXTURES / f"{INV}.spice", target)
    cell = cells.load(INV, kit)
    shipped = kits.cell_pin_capacitance(kit.liberty("tt"), INV)["A"]["capacitance"]
    settled = {}
    for method in ("plain", "extracted"):
        figures = char.pin_capacitance(kit, cell, "A", method, "tt", folder, engine)
        settled[method] = max(figures["rise"]["capacitance"], figures["fall"]["capacitance"])
        print(f"{method}: settled {settled[method] * 1e3:.4f} fF, kit {shipped * 1e3:.4f} fF, "
              f"{settled[method] / shipped - 1:+.1%}")
    assert abs(settled["extracted"] - shipped) < abs(settled["plain"] - shipped)


# ---------------------------------------------------------------------------
# the specification's example
# ---------------------------------------------------------------------------

def test_mlp_cap_on_elt_nand2_b(capsys):
    from mlp import cli

    assert cli.main(["cap", "--cell", "elt_nand2", "--pin", "B", "--method", "eq1", "--jobs", "2"]) == 0
    out = capsys.readouterr().out
    assert "rise  A=1" in out and "fall  A=1" in out
    assert "rise_capacitance" in out and "fall_capacitance" in out and "spread across side states 0.00%" in out
    assert "elt_nand2/eq1/B/A=1/rise/held" in out


def test_mlp_cap_on_an_unknown_pin_writes_nothing(capsys, build):
    from mlp import cli

    assert cli.main(["cap", "--cell", "elt_nand2", "--pin", "C", "--method", "eq1"]) == 2
    assert "no input pin 'C'" in capsys.readouterr().err
    assert not build.exists()


# ---------------------------------------------------------------------------
# the settled Miller part against the creep's window
# ---------------------------------------------------------------------------

# design review F2: the Miller part no longer moves with the run's length once the window is fixed
def test_mux2_s_settled_miller_part_at_the_creep_window(kit, folder, engine):
    cell = cells.load("elt_mux2", kit)
    figures = char.pin_capacitance(kit, cell, "S", "eq1", "tt", folder, engine)
    slew, load = figures["reference"]
    figures = figures["fall"]
    header = kits.read_header(kit.liberty("tt"))
    bench = char.Bench(kit, cell, "eq1", kits.corner("tt"), header, cells.netlist_path(folder, "eq1", cell.name))
    arc = cell.arc("S")
    state = arc.state(figures["miller_state"])
    where = folder / "second" / "window"
    free = checks.settled_charge(bench, checks.arc_run(bench, arc, state, "fall", slew, load), where / "free", CREEP)
    held = checks.settled_charge(bench, checks.held_run(bench, arc, state, "fall", slew), where / "held", CREEP)
    miller = (free["q_settled"] - held["q_settled"]) / 1.8 / header.cap_scale
    print(f"S fall settled Miller part: {figures['miller_settled'] * 1e3:.4f} fF at 5 ns past the switching, "
          f"{miller * 1e3:.4f} fF at 50 ns")
    assert abs(miller - figures["miller_settled"]) <= checks.MILLER_FLOOR


# ---------------------------------------------------------------------------
# settle time between two samples
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rail", [1.8, 0.0])
def test_settle_time_interpolates_towards_the_next_sample(rail):
    # 60 mV off the rail at 0.2 ns and 10 mV at 0.3 ns; the 18 mV band is met 42/50 of the way across
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    deviation = np.array([1.8, 0.6, 0.06, 0.01, 0.0])
    wave = rail - deviation if rail else deviation
    assert measure.settled_at(time, wave, rail, measure.SETTLED * 1.8) == pytest.approx(0.284)
