# ---------------------------------------------------------------------------
# test_three_state.py : elt_ebufn arcs, Liberty and pin charge
# ---------------------------------------------------------------------------
import pytest

from mlp import cells, char, checks, disable, kit as kits, liberty, playback, spice, store

CELL = "elt_ebufn"
METHOD = "eq1"
RERUN_BOUND = 0.005
DRIVEN = "A=1 TE_B=1"
VDD = 1.8


@pytest.fixture(scope="module")
def elt(kit):
    return cells.load(CELL, kit)


# ---------------------------------------------------------------------------
# arcs and capacitance states from the function
# ---------------------------------------------------------------------------

def test_arcs_and_capacitance_states_of_elt_ebufn(elt):
    arcs = {(arc.pin, arc.kind): (arc.sense, arc.edges, [(state.label, state.rises) for state in arc.states])
            for arc in elt.arcs}
    assert arcs == {
        ("A", cells.COMBINATIONAL): ("positive_unate", ("rise", "fall"), [("TE_B=0", None)]),
        ("TE_B", cells.ENABLE): ("negative_unate", ("fall",), [("A=0", False), ("A=1", True)]),
        ("TE_B", cells.DISABLE): ("positive_unate", ("rise",), [("A=0", True), ("A=1", False)]),
    }
    scalars = {pin: [(state.label, state.output, state.level) for state in elt.scalar_states(pin)]
               for pin in elt.capacitance_pins}
    assert scalars == {"A": [("TE_B=1", "loaded", None)],
                       "TE_B": [("A=0", "held", 0), ("A=1", "held", 1)],
                       "Z": [("A=0 TE_B=1", "driven", None), (DRIVEN, "driven", None)]}


@pytest.mark.parametrize("inputs", [["EN", "A"], ["A", "EN"]])
def test_enable_pin_inside_the_function_is_refused(inputs):
    with pytest.raises(cells.CellError) as refusal:
        cells.make_arcs("A&EN", inputs, three_state="EN")
    assert "pin EN is in both the function and three_state" in str(refusal.value)


# ---------------------------------------------------------------------------
# pin capacitance at the reference point
# ---------------------------------------------------------------------------

def counts(engine) -> str:
    stats = [stat for report in engine.stats for stat in report["stats"].values()]
    engine.stats.clear()
    return (f"{len(stats)} points run, at most {max((s['extensions'] for s in stats), default=0)} extensions, "
            f"at most {max((s['points'] for s in stats), default=0)} time points over one point's runs")


@pytest.mark.parametrize("pin", ["A", "TE_B", "Z"])
def test_pin_capacitance_finishes(kit, elt, folder, engine, pin):
    figures = char.pin_capacitance(kit, elt, pin, METHOD, "tt", folder, engine)
    print(f"{pin}: {counts(engine)}")
    for edge in char.EDGES:
        print(f"{pin} {edge}: " + ", ".join(f"{label} settled {item['settled'] * 1e3:.4f} fF ramp "
                                            f"{item['ramp'] * 1e3:.4f} fF"
                                            for label, item in figures[edge]["states"].items())
              + f"; taken {figures[edge]['state']}")


def test_a_settled_rise_and_fall_agree(kit, elt, folder, engine):
    figures = char.pin_capacitance(kit, elt, "A", METHOD, "tt", folder, engine)
    rise, fall = figures["rise"]["capacitance"], figures["fall"]["capacitance"]
    assert figures["rise"]["state"] == figures["fall"]["state"] == "TE_B=1"
    assert abs(rise - fall) / max(rise, fall) <= RERUN_BOUND


def test_te_b_takes_the_larger_a_level(kit, elt, folder, engine):
    figures = char.pin_capacitance(kit, elt, "TE_B", METHOD, "tt", folder, engine)
    for edge in char.EDGES:
        states = figures[edge]["states"]
        assert sorted(states) == ["A=0", "A=1"]
        larger = max(states, key=lambda label: states[label]["settled"])
        assert figures[edge]["state"] == larger
        assert figures[edge]["capacitance"] == states[larger]["settled"]


# ---------------------------------------------------------------------------
# Liberty of the three-state cell
# ---------------------------------------------------------------------------

def reference_grid(kit, cell) -> char.Grid:
    grid = char.cell_grid(kit, cell, "tt")
    row, column = grid.reference
    return char.Grid([grid.slews[row]], [grid.loads[column]], grid.middle)


def check_liberty(kit, cell, folder, roles: dict, results: dict) -> None:
    header = kits.read_header(kit.liberty("tt"))
    data = char.tables(cell, METHOD, "tt", reference_grid(kit, cell), header, roles, results)
    data["sizing"] = {"rounds": [{"size": [1, 1], "midpoints": 0, "misses": 0, "refine": 0}]}
    text = liberty.library_text("three_state", [data], header, kits.corner("tt"),
                                {cell.name: liberty.twin_area(kit, "tt", cell.twin)})
    path = liberty.write(folder / "three_state" / f"{cell.name}.lib", text)
    z_block = kits.braced(text, text.index('pin ("Z")'))
    assert 'three_state : "(TE_B)";' in z_block
    assert set(kits.cell_pin_capacitance(path, cell.name)["Z"]) == {"capacitance", "rise_capacitance",
                                                                   "fall_capacitance"}
    sense, kind = "positive_unate", cells.DISABLE
    for group in ("cell_rise", "cell_fall", "receiver_capacitance1_rise", "receiver_capacitance2_rise"):
        assert len(liberty.read_table(path, cell.name, "TE_B", group, sense, kind)) == 1, group
    for group in ("rise_transition", "fall_transition"):
        assert liberty.read_table(path, cell.name, "TE_B", group, sense, kind) == [[0.0]], group
        assert f'{group} ("scalar")' in z_block, group
    for group in ("receiver_capacitance1_fall", "receiver_capacitance2_fall"):
        with pytest.raises(kits.KitError, match=f"has 0 {group} tables"):
            liberty.read_table(path, cell.name, "TE_B", group, sense, kind)

    # with the disable arcs left out, the enable arcs and the pins stay and the reason is written
    left = disable.without(data, {kind: "made reason"})
    text = liberty.library_text("three_state", [left], header, kits.corner("tt"),
                                {cell.name: liberty.twin_area(kit, "tt", cell.twin)})
    assert "three_state_disable\";" not in text and "three_state_enable\";" in text
    assert "/* three_state_disable arcs left out: made reason */" in text
    assert text.count("timing () {") == 2


def test_liberty_of_the_reference_point_run(kit, elt, folder, engine):
    # every arc and capacitance state of elt_ebufn at the reference point only, as a 1 x 1 grid
    bench, _, engine_key = char.prepare(kit, elt, METHOD, "tt", folder)
    jobs, roles = char.build_jobs(bench, reference_grid(kit, elt), engine_key, 1)
    results, failed = engine.run(jobs)
    assert not failed, "\n".join(failed.values())
    check_liberty(kit, elt, folder, roles, results)


# ---------------------------------------------------------------------------
# TE_B rise and fall at the fastest slew
# ---------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason=(
    "listed miss: at 0.01 ns and 0.00842426 pF TE_B receiver_capacitance1 is 3.2258 fF rising (disable, A=1, "
    "Z floating on the load) and 3.0853 fF falling (enable, A=0), 0.1405 fF apart, inside the playback bound of "
    "0.1543 fF (5 % of the fall) and 0.1613 fF (5 % of the rise), so an edge swap does not show at this slew. "
    "The playback catches the swap at slower slews (the enable-swap fault of signoff/sample/eq1.toml)"))
def test_te_b_ramp_window_rise_and_fall_differ_past_the_playback_bound(kit, elt, folder, engine):
    bench, grid, _ = char.prepare(kit, elt, METHOD, "tt", folder)
    slew, load = grid.slews[0], grid.loads[grid.reference[1]]
    found = {}
    for arc in elt.arcs_of("TE_B"):
        (edge,) = arc.edges
        points = {}
        for state in arc.states:
            point = bench.arc_point(f"{edge}:0:{grid.reference[1]}", arc, state, edge, slew, load)
            point.key = store.point_key(point.deck, folder, "tests")
            points[state.label] = point
        jobs = [spice.Job(f"{CELL}/{arc.kind}/{label}/{edge}", point.deck, [point], "arc",
                          ["te_b", "z", "vin#branch"]) for label, point in points.items()]
        results, failed = engine.run(jobs)
        assert not failed, "\n".join(failed.values())
        ramps = {label: results[point.key]["ramp_capacitance"] for label, point in points.items()}
        label = char.largest(ramps)
        found[edge] = (label, results[points[label].key]["receiver_capacitance1"])
        print(f"TE_B {edge} ({arc.kind}) at {slew} ns, {load} pF: ramp "
              + ", ".join(f"{name} {value * 1e15:.4f} fF" for name, value in ramps.items())
              + f"; receiver_capacitance1 {found[edge][1] * 1e15:.4f} fF in {label}")
    (rise_label, rise), (fall_label, fall) = found["rise"], found["fall"]
    # an edge swap, played back against each edge's direct figure, in Liberty units as playback reads them
    unit = bench.header.cap_scale
    swaps = [playback.Playback(CELL, "TE_B", "receiver_capacitance1 swapped", slew, load, label,
                               written / unit, direct / unit, playback.FLOOR / unit)
             for written, direct, label in ((fall, rise, rise_label), (rise, fall, fall_label))]
    for swapped in swaps:
        print(swapped.line())
    assert not any(swapped.passed for swapped in swaps)


# ---------------------------------------------------------------------------
# Z with the driver off against a second simulation
# ---------------------------------------------------------------------------

def test_z_driver_off_capacitance_against_a_second_simulation(kit, elt, folder, engine):
    figures = char.pin_capacitance(kit, elt, "Z", METHOD, "tt", folder, engine)
    bench, _, _ = char.prepare(kit, elt, METHOD, "tt", folder)
    slew = figures["reference"][0]
    ours, second = {}, {}
    for edge, rises in char.EDGES.items():
        ours[edge] = figures[edge]["states"][DRIVEN]["settled"]
        run = checks.Run("Z", (("A", 1), ("TE_B", 1)), rises, slew, None)
        found = checks.settled_charge(bench, run, folder / "second" / "Z" / edge)
        second[edge] = -found["q_settled"] / (VDD if rises else -VDD) / bench.header.cap_scale
        print(f"Z {edge} {DRIVEN}: pin_capacitance {ours[edge] * 1e3:.4f} fF, second run "
              f"{second[edge] * 1e3:.4f} fF, {(ours[edge] - second[edge]) / second[edge]:+.3%}")
        assert abs(ours[edge] - second[edge]) / second[edge] <= RERUN_BOUND
    # a factor of 2 or the swapped edge would not pass, where the edges differ by more than the bound
    apart = abs(ours["rise"] - ours["fall"]) / second["rise"]
    print(f"Z rise and fall {apart:.2%} apart")
    assert abs(2.0 * ours["rise"] - second["rise"]) / second["rise"] > RERUN_BOUND
    assert apart > RERUN_BOUND
    assert abs(ours["fall"] - second["rise"]) / second["rise"] > RERUN_BOUND
    assert abs(ours["rise"] - second["fall"]) / second["fall"] > RERUN_BOUND
