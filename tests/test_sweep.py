# ---------------------------------------------------------------------------
# test_sweep.py : midpoint sweep and grid sizing
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from mlp import cells, char, cli, kit as kits, liberty, sweep
from mlp.sweep import Midpoint, SweepError

TWIN = "sky130_fd_sc_hd__inv_1"
FLOOR = sweep.FLOOR / 1e-9             # ns, the Liberty unit
FALL = "negative_unate/combinational/cell_fall"

# ---------------------------------------------------------------------------
# midpoints
# ---------------------------------------------------------------------------


def test_centres_are_the_middle_of_every_interval():
    found = sweep.centres([0.01, 0.02, 0.05], [0.001, 0.004, 0.01, 0.03])
    assert len(found) == 2 * 3
    assert found[0] == (0, 0, 0.015, 0.0025)
    assert found[-1] == (1, 2, 0.035, 0.02)
    assert {(row, column) for row, column, _, _ in found} == {(r, c) for r in range(2) for c in range(3)}


def test_centres_are_written_as_the_liberty_writes_them():
    (_, _, slew, load), = sweep.centres([0.0230506, 0.0531329], [0.00133517, 0.00356533])
    assert (slew, load) == (0.03809175, 0.00245025)


@pytest.mark.parametrize("index", [[0.01, 0.01, 0.02], [0.01, 0.03, 0.02], [0.01]], ids=["flat", "falling", "one"])
def test_centres_refuse_a_bad_index(index):
    with pytest.raises(SweepError):
        sweep.centres(index, [0.001, 0.002])
    with pytest.raises(SweepError):
        sweep.centres([0.001, 0.002], index)


# ---------------------------------------------------------------------------
# bounds and the worst case
# ---------------------------------------------------------------------------

def midpoint(written, ngspice, row=0, column=0, table=FALL):
    return Midpoint("c", "A", table, 0.1, 0.01, "none rise", written, ngspice, FLOOR, row=row, column=column)


def test_five_percent_where_it_is_the_larger():
    assert midpoint(0.1, 0.1).allowed == pytest.approx(0.005)
    assert not midpoint(0.1 * 1.0501, 0.1).passed
    assert not midpoint(0.1 * 0.9499, 0.1).passed
    assert midpoint(0.1 * 1.0499, 0.1).passed
    assert midpoint(0.1 * 0.9501, 0.1).passed


def test_two_picoseconds_where_it_is_the_larger():
    assert FLOOR == pytest.approx(0.002) and midpoint(0.03, 0.03).allowed == pytest.approx(FLOOR)
    assert not midpoint(0.03 + 0.00201, 0.03).passed
    assert not midpoint(0.03 - 0.00201, 0.03).passed
    assert midpoint(0.03 + 0.00199, 0.03).passed
    assert "ps" in midpoint(0.03, 0.03).line()


def test_the_sizing_bound_at_the_cells_smallest_value():
    # 80 % of 5 % of the smallest value 0.08 ns is 3.2 ps
    assert sweep.SIZING_MARGIN == 0.8
    inside = Midpoint("c", "A", FALL, 0.1, 0.01, "none rise", 0.10319, 0.1, FLOOR, smallest=0.08)
    assert inside.passed and inside.within_cell
    past = Midpoint("c", "A", FALL, 0.1, 0.01, "none rise", 0.10321, 0.1, FLOOR, smallest=0.08)
    assert past.passed and not past.within_cell
    assert past.cell_overshoot == pytest.approx(0.00321 / 0.0032)
    # where 2 ps is the larger, the sizing bound is 1.6 ps
    small = Midpoint("c", "A", FALL, 0.1, 0.01, "none rise", 0.03159, 0.03, FLOOR, smallest=0.01)
    assert small.within_cell
    assert not Midpoint("c", "A", FALL, 0.1, 0.01, "none rise", 0.03161, 0.03, FLOOR, smallest=0.01).within_cell


def test_receiver_midpoints_take_the_capacitance_bound():
    floor = 0.05e-15 / 1e-12
    assert sweep.ReceiverMidpoint("c", "A", "receiver", 0.1, 0.01, "none", 5e-4, 5e-4, floor).allowed == floor
    assert not sweep.ReceiverMidpoint("c", "A", "receiver", 0.1, 0.01, "none", 5e-4 + 5.01e-5, 5e-4, floor).passed
    assert not sweep.ReceiverMidpoint("c", "A", "receiver", 0.1, 0.01, "none", 3e-3 * 1.0501, 3e-3, floor).passed
    assert sweep.ReceiverMidpoint("c", "A", "receiver", 0.1, 0.01, "none", 3e-3 * 1.0499, 3e-3, floor).passed
    assert "fF" in sweep.ReceiverMidpoint("c", "A", "receiver", 0.1, 0.01, "none", 3e-3, 3e-3, floor).line()


def test_unseen_points_lie_inside_their_cells_away_from_edges_and_middles():
    index_1, index_2 = [0.01, 0.02, 0.05, 0.1], [0.001, 0.004, 0.01]
    found = sweep.inside(index_1, index_2)
    assert len(found) == sweep.UNSEEN == 36
    assert found == sweep.inside(index_1, index_2) and found != sweep.inside(index_1, index_2, seed=2)
    assert {(row, column) for row, column, _, _ in found} == {(r, c) for r in range(3) for c in range(2)}
    middles = {(slew, load) for _, _, slew, load in sweep.centres(index_1, index_2)}
    for row, column, slew, load in found:
        u = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
        v = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
        assert 0.1 <= u <= 0.9 and 0.1 <= v <= 0.9
        assert (slew, load) not in middles
    with pytest.raises(SweepError):
        sweep.inside([0.01, 0.01], index_2)


def test_worst_per_table_in_both_orders():
    small, large = midpoint(0.101, 0.1), midpoint(0.12, 0.1, row=2)
    other = midpoint(0.2, 0.1, table="negative_unate/combinational/cell_rise")
    for order in ([small, large, other], [other, large, small]):
        picked = sweep.worst_per_table(order)
        assert picked[("c", "A", FALL)] is large
        assert len(picked) == 2


# ---------------------------------------------------------------------------
# grid sizing
# ---------------------------------------------------------------------------

GRID = char.Grid([0.01, 0.02, 0.04, 0.08], [0.001, 0.002, 0.004], (0.02, 0.002))


def test_refine_adds_the_missed_interval_on_both_axes_and_keeps_the_rest():
    larger = sweep.refine(GRID, [midpoint(0.2, 0.1, row=1, column=0)])
    assert larger.slews == [0.01, 0.02, 0.03, 0.04, 0.08]
    assert larger.loads == [0.001, 0.0015, 0.002, 0.004]
    assert larger.middle == GRID.middle and larger.reference == (1, 2)


def test_refine_with_nothing_missed_or_no_room_gives_none():
    assert sweep.refine(GRID, []) is None
    full = char.Grid(GRID.slews, [0.001, 0.002, 0.004, 0.008], GRID.middle)
    assert sweep.refine(full, [midpoint(0.2, 0.1)], budget=4) is None


@pytest.mark.parametrize("first", ["worse", "better"])
def test_refine_spends_the_last_place_on_the_worse_miss(first):
    worse, better = midpoint(0.3, 0.1, row=2, column=1), midpoint(0.12, 0.1, row=0, column=0)
    misses = [worse, better] if first == "worse" else [better, worse]
    larger = sweep.refine(GRID, misses, budget=5)
    assert larger.slews == [0.01, 0.02, 0.04, 0.06, 0.08]
    assert larger.loads == [0.001, 0.0015, 0.002, 0.003, 0.004]


def test_refine_just_past_the_budget_on_one_axis():
    grid = char.Grid([0.01, 0.02, 0.04, 0.08, 0.16], [0.001, 0.002], (0.04, 0.001))
    larger = sweep.refine(grid, [midpoint(0.2, 0.1, row=3, column=0)], budget=5)
    assert larger.slews == grid.slews
    assert larger.loads == [0.001, 0.0015, 0.002]


# ---------------------------------------------------------------------------
# failures
# ---------------------------------------------------------------------------

class FailingEngine:
    def run(self, jobs, progress=None):
        return {}, {point.key: f"{job.name} {point.label}: no convergence" for job in jobs for point in job.points}


def test_a_failed_direct_run_fails_the_sweep(bench, inv1_build):
    testbench, _ = bench
    data = char.read(inv1_build, "tt", "plain", TWIN)
    with pytest.raises(SweepError, match="direct runs failed"):
        sweep.sweep(testbench, data, FailingEngine(), sweep.measured_reader(data))


def test_no_midpoint_compared_fails():
    with pytest.raises(SweepError, match="no midpoint"):
        sweep.Sizing().record(GRID, [])


def test_a_missing_or_garbled_table_fails(bench, inv1_build, tmp_path):
    testbench, _ = bench
    data = char.read(inv1_build, "tt", "plain", TWIN)
    written = liberty.cell_file(inv1_build / "libs", "tt", "plain", TWIN)
    text = written.read_text()
    missing, garbled = tmp_path / "missing.lib", tmp_path / "garbled.lib"
    missing.write_text(text.replace("cell_fall (", "cell_fell ("))
    first = text.index("cell_rise (")
    number = text.index('"', text.index("values", first)) + 1
    garbled.write_text(text[:number] + "0.0x1" + text[number + 1:])
    for path, message in ((missing, "0 tables"), (garbled, "could not convert|not a finite")):
        with pytest.raises(SweepError, match=message):
            sweep.sweep(testbench, data, FailingEngine(), sweep.liberty_reader(path, TWIN))


def test_sweep_command_fails_without_a_written_liberty(inv1_build, monkeypatch, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(inv1_build / "meas", copy / "meas")
    monkeypatch.setattr(cli, "BUILD", copy)
    assert cli.main(["sweep", "--method", "plain", "--cell", TWIN, "--jobs", "2"]) == 1


# ---------------------------------------------------------------------------
# inv_1 from the kit index (design review B2)
# ---------------------------------------------------------------------------

def test_inv1_misses_at_the_kit_index_and_none_at_its_sized_grid(inv1_build):
    data = char.read(inv1_build, "tt", "plain", TWIN)
    first, last = data["sizing"]["rounds"][0], data["sizing"]["rounds"][-1]
    assert first["size"] == [7, 7] and first["midpoints"] == 8 * 36
    assert first["missed_tables"] == {f"A/{FALL}": 11}
    assert first["refine"] > first["misses"]
    assert last["misses"] == 0 and last["refine"] == 0
    assert [len(data["index_1"]), len(data["index_2"])] == last["size"]
    slews, loads = kits.cell_index(kits.Kit.open().liberty("tt"), TWIN)
    assert set(slews) <= set(data["index_1"]) and set(loads) <= set(data["index_2"])
    assert data["reference"] == {"input_net_transition": 0.122474, "total_output_net_capacitance": 0.00952062}


def test_inv1_written_tables_pass_the_sweep(inv1_build, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", inv1_build)
    assert cli.main(["sweep", "--method", "plain", "--cell", TWIN, "--jobs", "2"]) == 0
    out = capsys.readouterr().out
    size = f"{len(char.read(inv1_build, 'tt', 'plain', TWIN)['index_1'])} x "
    assert "FAIL" not in out and f"midpoint sweep {TWIN} plain on {size}" in out
    assert "36 unseen points per table" in out


def test_a_scaled_fall_table_fails_the_sweep(bench, inv1_build, engine, tmp_path):
    testbench, _ = bench
    data = char.read(inv1_build, "tt", "plain", TWIN)
    timing = data["arcs"]["A"][0]
    timing["tables"]["cell_fall"] = [[value * 1.08 for value in row] for row in timing["tables"]["cell_fall"]]
    found = sweep.sweep(testbench, data, engine, sweep.measured_reader(data))
    missed = {item.table for item in found if not item.passed}
    assert missed == {FALL}

    # the sizing bound's smallest value: the four corners of the cell and the direct figure
    table = timing["tables"]["cell_fall"]
    item = next(item for item in found if item.table == FALL and (item.row, item.column) == (2, 3))
    corners = [table[2][3], table[3][3], table[2][4], table[3][4]]
    assert item.smallest == min(corners + [item.ngspice])


# ---------------------------------------------------------------------------
# one midpoint against a second simulation
# ---------------------------------------------------------------------------

DELAY_CONTROL = """.control
set num_threads=1
tran {step} {stop} 0 {tmax}
meas tran t_in when v(a)={input_level} rise=1
meas tran t_out when v(y)={output_level} fall=1
meas tran t_upper when v(y)={upper} fall=1
meas tran t_lower when v(y)={lower} fall=1
.endc
"""
MEASURED = re.compile(r"^\s*(t_in|t_out|t_upper|t_lower)\s*=\s*([-+0-9.eE]+)", re.M)


def test_a_midpoint_against_ngspice_in_a_separate_process(bench, inv1_build, engine, tmp_path):
    testbench, _ = bench
    data = char.read(inv1_build, "tt", "plain", TWIN)
    found = sweep.sweep(testbench, data, engine, sweep.measured_reader(data))
    row, column = 3, 3
    at = {item.table.rsplit("/", 1)[-1]: item for item in found if (item.row, item.column) == (row, column)}
    slew, load = at["cell_fall"].slew, at["cell_fall"].load

    # the same input edge, run by ngspice alone with its own measurements and a finer step
    header, vdd = testbench.header, testbench.corner.vdd
    ramp = header.ramp_time(slew) * header.time_scale
    stop = char.first_stop(ramp, load * header.cap_scale)
    control = DELAY_CONTROL.format(
        step=f"{stop / 1000:.6g}", stop=f"{stop:.6g}", tmax=f"{ramp / 200:.6g}",
        input_level=header["input_threshold_pct_rise"] / 100 * vdd,
        output_level=header["output_threshold_pct_fall"] / 100 * vdd,
        upper=header["slew_upper_threshold_pct_fall"] / 100 * vdd,
        lower=header["slew_lower_threshold_pct_fall"] / 100 * vdd)
    deck = testbench.deck("A", {}, True, ramp, load * header.cap_scale, None, control=control)
    (tmp_path / "midpoint.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "midpoint.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    times = {name: float(value) for name, value in MEASURED.findall(run.stdout)}
    assert set(times) == {"t_in", "t_out", "t_upper", "t_lower"}, run.stdout
    delay = (times["t_out"] - times["t_in"]) / header.time_scale
    transition = (times["t_lower"] - times["t_upper"]) / header["slew_derate_from_library"] / header.time_scale

    assert at["cell_fall"].ngspice == pytest.approx(delay, rel=0.005)
    assert at["fall_transition"].ngspice == pytest.approx(transition, rel=0.01)
    # the other edge is far enough away that a swap or a factor of 2 fails
    assert abs(at["cell_rise"].ngspice / delay - 1) > 0.1
    assert abs(at["rise_transition"].ngspice / transition - 1) > 0.1


# ---------------------------------------------------------------------------
# a cell that still misses at the budget
# ---------------------------------------------------------------------------

def test_a_cell_that_misses_at_the_budget_is_left_out_by_name(kit, inv1_build, engine, folder, monkeypatch, capsys):
    cell = cells.load(TWIN, kit)
    data = sweep.characterise(kit, cell, "plain", "tt", folder, engine, budget=7)
    assert len(data["sizing"]["rounds"]) == 1 and data["sizing"]["rounds"][-1]["misses"] == 11
    reason = sweep.left_out([data])[TWIN]
    assert reason.startswith("11 midpoints outside 5% or 2 ps (0.05 fF on receiver tables) at the 7 x 7 budget; "
                             "worst FAIL")

    # beside a passing cell, the library leaves it out and the sweep names it without judging it
    char.save(data, folder)
    passing = char.read(inv1_build, "tt", "plain", TWIN) | {"cell": "sky130_fd_sc_hd__inv_4",
                                                             "twin": "sky130_fd_sc_hd__inv_4"}
    char.save(passing, folder)
    monkeypatch.setattr(cli, "BUILD", folder)
    written = cli._write_liberty(kit, "plain", "tt")
    library = next(path for path in written if path.parent.name == "library").read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_4")' in library and TWIN not in library
    assert f"left out of mlp_plain_tt: {TWIN}, 11 midpoints" in capsys.readouterr().out
    assert sweep.left_out([passing]) == {}
    assert cli.main(["sweep", "--method", "plain", "--cell", TWIN, "--jobs", "2"]) == 0
    out = capsys.readouterr().out
    failed = sum(line.startswith("FAIL") for line in out.splitlines())
    assert failed > 11 and f"{failed} misses not judged, the cell is left out of mlp_plain_tt" in out


def test_a_measurement_file_without_its_sizing_fails(inv1_build, tmp_path):
    data = char.read(inv1_build, "tt", "plain", TWIN)
    del data["sizing"]
    char.save(data, tmp_path)
    with pytest.raises(char.CharError, match="lack 'sizing'"):
        char.read(tmp_path, "tt", "plain", TWIN)
