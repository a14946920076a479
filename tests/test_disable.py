# ---------------------------------------------------------------------------
# test_disable.py : disable delay, its twin check and its second simulation
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from mlp import cells, char, disable, spice, store

TWIN = "sky130_fd_sc_hd__ebufn_1"
FLOOR = 0.02                       # ns, the check's 20 ps in the made kit's unit
SLEWS, LOADS = [0.01, 0.1, 1.5], [0.002, 0.05]


# ---------------------------------------------------------------------------
# one table against the kit's
# ---------------------------------------------------------------------------

def row_check(kit_values, ours):
    return disable.compare_table("made", "TE_B", "cell_rise", ([0.01], [0.002, 0.05, 0.1], [kit_values]),
                                 ([0.01], [0.002, 0.05, 0.1], [ours]), FLOOR)


@pytest.mark.parametrize("middle, passed", [(0.2499, True), (0.2501, False)])
def test_median_just_inside_and_just_past_the_bound(middle, passed):
    # errors 10 %, `middle` and 40 % over kit entries of 100 ps; the median is the middle one
    check = row_check([0.1, 0.1, 0.1], [0.11, 0.1 * (1 + middle), 0.06])
    assert check.median == pytest.approx(middle)
    assert check.passed == passed


def test_entries_on_both_sides_of_the_floor():
    # 10 ps and -10 ps lie under the 20 ps floor, 30 ps over it
    check = row_check([0.010, -0.010, 0.030], [0.015, -0.005, 0.036])
    assert check.errors[0] == pytest.approx([0.005 / FLOOR, 0.005 / FLOOR, 0.006 / 0.030])


@pytest.mark.parametrize("order", [1, -1])
def test_signed_error_by_slew_keeps_its_sense(order):
    check = disable.compare_table("made", "TE_B", "cell_fall", (SLEWS, LOADS, [[0.1, 0.1]] * 3),
                                  (SLEWS, LOADS, [[0.1 + order * 0.01, 0.1 + order * 0.03]] * 3), FLOOR)
    slew, ours, kit, error = check.by_slew()[0]
    assert (slew, ours, kit) == pytest.approx((0.01, 0.1 + order * 0.02, 0.1))
    assert error == pytest.approx(order * 0.2)


def test_our_index_must_hold_the_kit_index():
    with pytest.raises(disable.DisableError, match="lacks the kit's"):
        disable.compare_table("made", "TE_B", "cell_rise", (SLEWS, LOADS, [[0.1, 0.1]] * 3),
                              ([0.01, 0.1, 1.4], LOADS, [[0.1, 0.1]] * 3), FLOOR)


def test_a_garbled_measured_entry_fails():
    with pytest.raises(disable.DisableError, match="not a number"):
        disable.compare_table("made", "TE_B", "cell_rise", (SLEWS, LOADS, [[0.1, 0.1]] * 3),
                              (SLEWS, LOADS, [[0.1, float("nan")]] + [[0.1, 0.1]] * 2), FLOOR)


# ---------------------------------------------------------------------------
# a measurement against a made kit Liberty
# ---------------------------------------------------------------------------

def made_measurement(scale: float = 1.0) -> dict:
    """A three-state cell's disable group, its tables `scale` times the made kit's, on a grid that adds
    one slew to the kit's index."""
    rise = [[0.035, 0.036], [0.05, 0.05], [0.068, 0.069], [0.101, 0.107]]
    fall = [[0.030, 0.031], [0.03, 0.03], [0.025, 0.026], [-0.058, -0.059]]
    timing = {"kind": cells.DISABLE, "sense": "positive_unate",
              "tables": {"cell_rise": [[value * scale for value in row] for row in rise],
                         "cell_fall": [[value * scale for value in row] for row in fall]}}
    return {"cell": "made_ebufn", "twin": "made_ebufn", "method": "plain", "index_1": [0.01, 0.05, 0.1, 1.5],
            "index_2": LOADS, "arcs": {"TE_B": [timing], "A": [{"kind": cells.COMBINATIONAL}]}}


def test_made_measurement_equal_to_the_kit_passes(cases):
    checks = disable.check_tables(made_measurement(), cases / "disable_kit.lib", FLOOR)
    assert [(check.group, check.median) for check in checks] == [("cell_fall", 0.0), ("cell_rise", 0.0)]
    assert disable.left_out(checks) is None


def test_a_factor_of_two_fails_and_names_each_table(cases):
    checks = disable.check_tables(made_measurement(2.0), cases / "disable_kit.lib", FLOOR)
    reason = disable.left_out(checks)
    assert "cell_fall (1 to Z) median error" in reason and "cell_rise (0 to Z) median error" in reason
    assert not any(check.passed for check in checks)


@pytest.mark.parametrize("case, match", [("disable_kit_no_rise.lib", "0 tables, not one"),
                                         ("disable_kit_garbled.lib", "could not convert"),
                                         ("no_such_kit.lib", "no kit table")])
def test_missing_or_garbled_kit_table_fails(cases, case, match):
    with pytest.raises(disable.DisableError, match=match):
        disable.check_tables(made_measurement(), cases / case, FLOOR)


def test_a_failed_run_leaves_no_measurement_and_the_check_fails(kit, tmp_path, cases):
    # a characterisation with a failed run writes nothing; a truncated file is no measurement either
    with pytest.raises(disable.DisableError, match="needs its plain measurements"):
        disable.twin_check(kit, tmp_path, "tt", TWIN)
    target = char.measurement_path(tmp_path, "tt", "plain", TWIN)
    target.parent.mkdir(parents=True)
    target.write_text((cases / "measurement_truncated.json").read_text())
    with pytest.raises(disable.DisableError, match="needs its plain measurements"):
        disable.twin_check(kit, tmp_path, "tt", TWIN)


def test_left_out_arcs_leave_the_rest(cases):
    data = disable.without(made_measurement(), {cells.DISABLE: "a reason"})
    assert data["arcs"]["TE_B"] == [] and data["arcs"]["A"] == [{"kind": cells.COMBINATIONAL}]
    assert data["left_out_arcs"] == {cells.DISABLE: "a reason"}
    assert disable.without(made_measurement(), {}) == made_measurement()


def test_marked_arcs_stay_for_the_writer_to_leave_out(kit, tmp_path, cases, monkeypatch):
    # the writer keeps every group and skips the marked kinds itself, so a patch that moves tables between
    # groups before writing still finds them
    monkeypatch.setattr(disable, "left_kinds", lambda *args, **kwargs: {cells.DISABLE: "a reason"})
    data = disable.marked(kit, tmp_path, "tt", made_measurement())
    assert data["arcs"] == made_measurement()["arcs"]
    assert data["left_out_arcs"] == {cells.DISABLE: "a reason"}
    assert disable.written(kit, tmp_path, "tt", made_measurement())["arcs"]["TE_B"] == []


# ---------------------------------------------------------------------------
# the written libraries and the pending list
# ---------------------------------------------------------------------------

def pending_with(tmp_path: Path, rows: list[str]) -> Path:
    path = tmp_path / "pending"
    path.write_text("# made pending list\n" + "".join(f"{row} a reason\n" for row in rows))
    return path


@pytest.mark.parametrize("reason, rows, faults", [
    ("fails", ["study:arc:made_ebufn/three_state_disable"], 1),      # kept though left out
    (None, [], 0),                                                   # kept and passing
    (None, ["study:arc:made_ebufn/three_state_disable"], 1),         # a row where nothing is left out
    ("fails", [], 2),                                                # kept, and no row
])
def test_consistency_of_a_library_that_keeps_the_arcs(cases, tmp_path, reason, rows, faults):
    found = disable.consistency([cases / "disable_kit.lib"], ["made_ebufn"], reason, pending_with(tmp_path, rows))
    assert len(found) == faults, found


def test_consistency_of_a_library_that_leaves_them_out(cases, tmp_path):
    library = tmp_path / "left.lib"
    library.write_text((cases / "disable_kit.lib").read_text().replace("three_state_disable", "combinational"))
    rows = ["study:arc:made_ebufn/three_state_disable"]
    assert disable.consistency([library], ["made_ebufn"], "fails", pending_with(tmp_path, rows)) == []
    assert len(disable.consistency([library], ["made_ebufn"], None, pending_with(tmp_path, []))) == 1
    assert len(disable.consistency([library], ["made_ebufn"], "fails", tmp_path / "none")) == 1


# ---------------------------------------------------------------------------
# one disable point of ebufn_1 against a second simulation
# ---------------------------------------------------------------------------

def test_disable_point_against_ngspice_meas_in_a_separate_process(kit, folder, engine):
    cell = cells.load(TWIN, kit)
    bench, grid, _ = char.prepare(kit, cell, "plain", "tt", folder)
    slew = grid.slews[grid.reference[0]]
    arc = next(arc for arc in cell.arcs_of("TE_B") if arc.kind == cells.DISABLE)
    points = {}
    for state in arc.states:
        point = bench.disable_point("rise:disable", arc, state, "rise", slew, char.REFERENCE_STEPS_PER_RAMP)
        point.key = store.point_key(point.deck, folder, "tests")
        points[state.label] = point
    jobs = [spice.Job(f"{TWIN}/disable/{label}", point.deck, [point], "arc", ["te_b", "vin#branch", char.HOLD_CURRENT])
            for label, point in points.items()]
    results, failed = engine.run(jobs)
    assert not failed, failed
    ours = {label: results[point.key]["delay"] for label, point in points.items()}
    second = {state.label: disable.second_delay(bench, arc, state, slew, folder / "disable" / state.label)
              for state in arc.states}
    for label in ours:
        table = "0 to Z" if char.output_rises(arc.state(label), True) else "1 to Z"
        check = disable.PointCheck(TWIN, "cell_rise" if table == "0 to Z" else "cell_fall", label, slew,
                                   ours[label], second[label])
        print(check.line())
        assert check.passed
        # a factor of 2 fails
        assert not disable.PointCheck(TWIN, check.group, label, slew, 2.0 * ours[label], second[label]).passed
    # the other table's figure fails
    first, other = list(ours)
    assert not disable.PointCheck(TWIN, "cell_rise", first, slew, ours[first], second[other]).passed
    assert not disable.PointCheck(TWIN, "cell_rise", other, slew, ours[other], second[first]).passed


@pytest.mark.parametrize("failing", ["cell_rise", "cell_fall"])
def test_one_failing_table_leaves_the_arcs_out_in_either_order(cases, failing):
    # one table equal to the kit's, the other twice it; either way round the arcs are left out
    data = made_measurement()
    timing = data["arcs"]["TE_B"][0]
    timing["tables"][failing] = [[2.0 * value for value in row] for row in timing["tables"][failing]]
    checks = disable.check_tables(data, cases / "disable_kit.lib", FLOOR)
    assert {check.group: check.passed for check in checks} == {"cell_rise": failing != "cell_rise",
                                                              "cell_fall": failing != "cell_fall"}
    reason = disable.left_out(checks)
    assert reason is not None and f"{failing} ({disable.TABLES[failing]}) median error" in reason
