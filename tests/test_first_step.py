# ---------------------------------------------------------------------------
# test_first_step.py : the first run's largest step from the expected output edge
# ---------------------------------------------------------------------------
import dataclasses
import json
from types import SimpleNamespace

import pytest

from mlp import cells, char, kit as kits, scheduler, store, tables
from mlp.measure import EDGE_STEPS

TWIN = "sky130_fd_sc_hd__inv_1"


def made_bench(kit, cases, name):
    """A bench whose twin's kit Liberty is the made file tests/cases/NAME.lib, cell made_twin."""
    made = SimpleNamespace(liberty=lambda corner: cases / f"{name}.lib", section_lines=kit.section_lines)
    cell = SimpleNamespace(name="made_cell", twin="made_twin", output="Y")
    return char.Bench(made, cell, "plain", kits.corner("tt"), kits.read_header(kit.liberty("tt")), cases)


def test_the_first_point_of_a_table_takes_the_kit_transition(kit, tmp_path):
    """By hand: inv_1's first grid point, A rising so Y falling, takes the kit's fall_transition at the
    table's first slew and load, over 1.5 x EDGE_STEPS steps."""
    cell = cells.load(TWIN, kit)
    bench, grid, _ = char.prepare(kit, cell, "plain", "tt", tmp_path / "build")
    index_1, index_2, values = tables.read_table(kit.liberty("tt"), TWIN, "A", "fall_transition",
                                                 "negative_unate", cells.COMBINATIONAL)
    assert (grid.slews[0], grid.loads[0]) == (index_1[0], index_2[0])
    derate = bench.header.values["slew_derate_from_library"]
    edge = values[0][0] * 1e-9 * derate
    point = bench.arc_point("rise:0:0", cell.arc("A"), cell.arc("A").states[0], "rise", grid.slews[0], grid.loads[0])
    assert point.tmax == float(f"{edge / (1.5 * EDGE_STEPS):.4g}")
    # the rising input's output falls: the rise table would give another step
    rise = tables.read_table(kit.liberty("tt"), TWIN, "A", "rise_transition", "negative_unate",
                             cells.COMBINATIONAL)[2][0][0]
    assert rise != values[0][0]
    # at the largest load the ramp's and the run's bound is the finer one and stays
    last = bench.arc_point("rise:0:last", cell.arc("A"), cell.arc("A").states[0], "rise", grid.slews[0],
                           grid.loads[-1])
    ramp = bench.header.ramp_time(grid.slews[0]) * bench.header.time_scale
    stop = char.first_stop(ramp, grid.loads[-1] * bench.header.cap_scale)
    assert last.tmax == min(ramp / char.STEPS_PER_RAMP, stop / char.STEPS_PER_RUN)


def test_the_least_of_two_groups_in_both_orders_and_off_the_grid(kit, cases):
    bench = made_bench(kit, cases, "two_transition_groups")
    scale = 1e-9 * bench.header.values["slew_derate_from_library"]
    # group 1 is the lower at the first corner, group 2 at the last; the disable group is left out
    assert bench.expected_edge("A", True, 0.01, 0.001) == pytest.approx(0.020 * scale, rel=1e-12)
    assert bench.expected_edge("A", True, 1.0, 0.1) == pytest.approx(0.300 * scale, rel=1e-12)
    # off the grid in both axes, in the last interval of the load: by hand from group 2 and group 1
    u, v = (0.5 - 0.01) / (1.0 - 0.01), (0.05 - 0.01) / (0.1 - 0.01)
    group_1 = (1 - u) * (1 - v) * 0.060 + u * (1 - v) * 0.140 + (1 - u) * v * 0.500 + u * v * 0.520
    group_2 = (1 - u) * (1 - v) * 0.050 + u * (1 - v) * 0.120 + (1 - u) * v * 0.400 + u * v * 0.300
    assert group_2 < group_1
    assert bench.expected_edge("A", True, 0.5, 0.05) == pytest.approx(group_2 * scale, rel=1e-12)
    # a falling output reads only the fall table, which one group has
    assert bench.expected_edge("A", False, 0.01, 0.001) == pytest.approx(0.030 * scale, rel=1e-12)


def test_the_step_just_past_the_limit():
    edge = 30e-12
    limit = edge / (1.5 * EDGE_STEPS)
    assert char.first_step(limit * 1.01, edge) == float(f"{limit:.4g}")
    assert char.first_step(limit * 0.99, edge) == limit * 0.99
    for tmax, expected in ((0.0, edge), (limit, 0.0), (limit, -edge), (float("nan"), edge)):
        with pytest.raises(char.CharError):
            char.first_step(tmax, expected)


@pytest.mark.parametrize("name, pin, slew, load, message", [
    ("two_transition_groups_garbled", "A", 0.01, 0.001, "0.1x40"),
    ("two_transition_groups", "B", 0.01, 0.001, "no rise_transition"),
    ("two_transition_groups", "A", 1.5, 0.001, "outside the table's index"),
    ("two_transition_groups", "A", 0.01, 0.2, "outside the table's index"),
    ("no_such_file", "A", 0.01, 0.001, "no_such_file"),
])
def test_a_missing_or_garbled_table_fails(kit, cases, name, pin, slew, load, message):
    bench = made_bench(kit, cases, name)
    with pytest.raises(char.CharError, match=message):
        bench.expected_edge(pin, True, slew, load)


def test_an_under_resolved_point_reruns_finer_and_equals_a_run_at_that_step(kit, tmp_path):
    """inv_1's first grid point with four times the rule's step falls short of EDGE_STEPS on its edge; the
    rerun's result equals a point run at the rerun's step from the start."""
    folder = tmp_path / "build"
    cell = cells.load(TWIN, kit)
    bench, grid, key = char.prepare(kit, cell, "plain", "tt", folder)
    jobs, _ = char.build_jobs(bench, grid, key, 1)
    ruled = jobs[0].points[0]
    assert ruled.label == "rise:0:0"
    coarse = dataclasses.replace(ruled, label="coarse", tmax=4 * ruled.tmax)
    coarse.key = store.point_key(coarse.deck, folder, key, coarse.identity)

    def run(point):
        job = dataclasses.replace(jobs[0], name=point.label, points=[point])
        with scheduler.Engine(folder / f"run-{point.label}", store.Cache(folder / f"cache-{point.label}"),
                              1) as engine:
            results, failed = engine.run([job])
            stats = engine.stats[0]["stats"][point.label]
        assert failed == {}
        return results[point.key], stats

    result, stats = run(coarse)
    assert stats["refinements"] == 1 and stats["runs"] == 2 and stats["tmax"] < ruled.tmax
    fine = dataclasses.replace(ruled, label="fine", tmax=stats["tmax"])
    fine.key = store.point_key(fine.deck, folder, key, fine.identity)
    again, fine_stats = run(fine)
    assert fine_stats["refinements"] == 0 and fine_stats["runs"] == 1
    assert json.dumps(again, sort_keys=True) == json.dumps(result, sort_keys=True)
    # the rule's own step resolves this edge in one run
    _, ruled_stats = run(dataclasses.replace(ruled, label="ruled"))
    assert ruled_stats["refinements"] == 0 and ruled_stats["runs"] == 1
