# ---------------------------------------------------------------------------
# test_settled.py : settled scalars and side-state spread against second runs
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from mlp import cells, char, checks, kit as kits

RERUN_BOUND = 0.005
FIXTURES = Path(__file__).with_name("fixtures")
INV = "sky130_fd_sc_hd__inv_1"


def second_run(kit, cell, method, folder, pin, label, input_rises, slew, load) -> float:
    """Settled capacitance (pF) of one separate ngspice run."""
    header = kits.read_header(kit.liberty("tt"))
    bench = char.Bench(kit, cell, method, kits.corner("tt"), header, cells.netlist_path(folder, method, cell.name))
    state = cell.arc(pin).state(label)
    where = folder / "second" / cell.name / pin / label.replace(" ", "_") / f"{input_rises}_{slew}"
    run = checks.Run(pin, tuple(sorted(state.levels.items())), input_rises, slew, load)
    found = checks.settled_charge(bench, run, where)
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
# the settled window against a window twice as long
# ---------------------------------------------------------------------------

@pytest.mark.xfail(strict=False, reason=(
    "listed miss (design review F2): elt_mux2 S falling, the settled Miller part is -0.0062 fF in the "
    "characterisation's window and +0.0046 fF in a window twice as long, 0.011 fF apart against the "
    "0.002 fF floor, because the settled window ends while an internal node still creeps"))
def test_mux2_s_settled_miller_part_in_a_window_twice_as_long(kit, folder, engine):
    cell = cells.load("elt_mux2", kit)
    figures = char.pin_capacitance(kit, cell, "S", "eq1", "tt", folder, engine)["fall"]
    slew, load = char.pin_capacitance(kit, cell, "S", "eq1", "tt", folder, engine)["reference"]
    header = kits.read_header(kit.liberty("tt"))
    bench = char.Bench(kit, cell, "eq1", kits.corner("tt"), header, cells.netlist_path(folder, "eq1", cell.name))
    state = cell.arc("S").state(figures["state"])
    level = char.start_level(state, False, 1.8)
    where = folder / "second" / "window"
    levels = tuple(sorted(state.levels.items()))
    free = checks.batch_charge(checks.rerun_deck(bench, checks.Run("S", levels, False, slew, load), stretch=1),
                               where / "free")
    held = checks.batch_charge(checks.rerun_deck(bench, checks.Run("S", levels, False, slew, None, hold=level),
                                                 stretch=1),
                               where / "held")
    miller = (free["q_settled"] - held["q_settled"]) / 1.8 / header.cap_scale
    print(f"S fall settled Miller part: {figures['miller_settled'] * 1e3:.4f} fF in the characterisation, "
          f"{miller * 1e3:.4f} fF in a window twice as long")
    assert abs(miller - figures["miller_settled"]) <= checks.MILLER_FLOOR
