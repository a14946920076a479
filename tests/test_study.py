# ---------------------------------------------------------------------------
# test_study.py : the study's verdict, histogram, cost, kit maps and refusals
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from mlp import kit as kits, liberty, study

ELT = "elt_inv_x1"
TWIN = "sky130_fd_sc_hd__inv_1"
ARC = ("A", "negative_unate", "combinational")
FLOOR = {"capacitance": 5e-5, "receiver": 5e-5, "delay": 0.002, "slew": 0.002, "fanout": 0.002}


def place(build: Path, cases: Path, method: str, cell: str, stem: str, written: str | None = None) -> None:
    """A case's measurement file and per-cell Liberty where the study build keeps them."""
    meas = build / "meas" / "tt" / method / f"{cell}.json"
    lib = liberty.cell_file(build / "libs", "tt", method, cell)
    meas.parent.mkdir(parents=True, exist_ok=True)
    lib.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(cases / f"{stem}.json", meas)
    shutil.copy(cases / f"{written or stem}.lib", lib)


def figures(build, cases, method, cell, stem, written=None):
    place(build, cases, method, cell, stem, written)
    return study.read_cell(build, "tt", method, cell, kit=None)


# the pick of the nearest method ------------------------------------------------

def test_nearest_takes_the_least_median_in_either_order():
    assert study.nearest({"eq1": 0.02, "magic": 0.01}) == ["magic"]
    assert study.nearest({"magic": 0.02, "eq1": 0.01}) == ["eq1"]


def test_nearest_lists_every_method_of_a_tie_and_none_just_past_it():
    # a tie is within the capacitance rerun's 0.5 points
    assert study.nearest({"magic": 0.010, "perimeter": 0.010 + 0.004, "eq1": 0.03}) == ["magic", "perimeter"]
    assert study.nearest({"magic": 0.010, "perimeter": 0.010 + 0.006}) == ["magic"]


def test_nearest_of_nothing_fails():
    with pytest.raises(study.StudyError, match="no method"):
        study.nearest({})


def test_worst_is_the_largest_magnitude_in_either_order():
    def error(value):
        return study.Error(ELT, "A", "x", "delay", "rise", 0.0, 0.0, value)
    assert study.summarise([error(0.1), error(-0.2)]).worst.error == -0.2
    assert study.summarise([error(-0.2), error(0.1)]).worst.error == -0.2
    summary = study.summarise([error(0.1), error(-0.2), error(0.3)])
    assert summary.median == pytest.approx(0.2)
    assert summary.signed == pytest.approx(0.1)


# the histogram -------------------------------------------------------------------

def test_histogram_against_hand_counted_bins():
    edges = [-4.0, -2.0, 0.0, 2.0, 4.0]
    values = [-4.1, -4.0, -2.0001, -2.0, 0.0, 1.9999, 2.0, 2.0001, 3.9999, 4.0, 7.0]
    # by hand: under -4.1; [-4,-2): -4.0, -2.0001; [-2,0): -2.0; [0,2): 0.0, 1.9999;
    # [2,4): 2.0 (just past the edge 2 goes up), 2.0001, 3.9999; over: 4.0, 7.0
    assert study.histogram(values, edges) == ([2, 1, 2, 3], 1, 2)


def test_histogram_refuses_falling_edges_and_a_value_that_is_not_a_number():
    with pytest.raises(study.StudyError, match="edges must rise"):
        study.histogram([1.0], [0.0, 2.0, 2.0])
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.histogram([float("nan")], [0.0, 1.0])


# the error and its floor ---------------------------------------------------------

def test_relative_error_over_the_floor_just_past_it():
    assert study.relative(0.012, 0.010, 0.002) == pytest.approx(0.2)
    # a reference just under the floor is divided by the floor
    assert study.relative(0.0029, 0.0019, 0.002) == pytest.approx(0.5)
    assert study.relative(0.0031, 0.0021, 0.002) == pytest.approx(0.001 / 0.0021)
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.relative(float("inf"), 1.0, 0.002)


def test_cause_names_each_part_just_past_five_points():
    assert study.cause(0.02, 0.04) == "within 5 points at both ends of the load axis"
    assert study.cause(0.0, 0.0501).startswith("drive +5% (slower")
    assert study.cause(-0.0501, -0.0501) == "drive -5% (faster than the kit at the largest load)"
    assert study.cause(0.1001, 0.05) == "self-load +5% (at the smallest load, on top of the drive part)"
    assert study.cause(0.40, 0.10).startswith("drive +10% (slower than the kit at the largest load), self-load +30%")


# reading the written files -------------------------------------------------------

def test_read_cell_takes_every_figure_from_the_liberty(build, cases):
    found = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    assert found.scalars == {"A": {"rise_capacitance": 0.0030, "fall_capacitance": 0.0028}}
    assert found.tables[ARC + ("cell_rise",)] == {(0.01, 0.0005): 0.030, (0.01, 0.02): 0.190,
                                                  (0.5, 0.0005): 0.080, (0.5, 0.02): 0.260}
    assert found.miller == {("A", "rise"): 0.0004, ("A", "fall"): 0.0003}
    assert found.reference == (0.5, 0.02)


def test_a_missing_measurement_file_fails_with_a_message(build, cases):
    place(build, cases, "split", ELT, "study_elt_inv_x1")
    (build / "meas" / "tt" / "split" / f"{ELT}.json").unlink()
    with pytest.raises(study.StudyError, match="no measurements"):
        study.read_cell(build, "tt", "split", ELT, kit=None)


def test_a_missing_liberty_fails_with_a_message(build, cases):
    with pytest.raises(study.StudyError, match="no per-cell Liberty"):
        study.read_cell(build, "tt", "split", ELT, kit=None)


def test_a_garbled_liberty_fails_with_a_message(build, cases):
    with pytest.raises(study.StudyError, match="1O0"):
        figures(build, cases, "extracted", TWIN, "study_twin_inv_1", "study_twin_garbled")


def test_a_cell_absent_from_one_method_fails_the_verdict(build, cases):
    split = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    with pytest.raises(study.StudyError, match="no figures in method eq1"):
        study.verdict({"split": {ELT: split}, "eq1": {}}, FLOOR, ("eq1", "split"))


def test_the_study_fails_and_names_a_cell_absent_from_one_method(build, cases, kit, tmp_path):
    place(build, cases, "split", ELT, "study_elt_inv_x1")
    place(build, cases, "extracted", TWIN, "study_twin_inv_1")
    outcome = study.run(kit, build, "tt", {"extracted": [TWIN], "eq1": [ELT], "split": [ELT]}, {}, tmp_path / "r",
                        command="test", commit="test", timing={"points": 0})
    assert outcome.failed
    text = "\n".join(outcome.lines())
    assert f"{ELT}: absent from eq1" in text
    assert "no per-cell Liberty" in text


def test_a_method_against_itself_has_no_error(build, cases):
    split = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    errors = study.compare(split, split, FLOOR)
    # two scalars, six tables of four entries and two fanout delays
    assert len(errors) == 2 + 6 * 4 + 2
    assert all(item.error == 0 for item in errors)


# figures of the report against hand calculations from the written Liberty ---------

def test_enclosed_gate_cost_against_the_hand_figures(build, cases):
    elt = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    twin = figures(build, cases, "extracted", TWIN, "study_twin_inv_1")
    [found] = study.cost(elt, twin, 0.002)
    # rise 0.0030 / 0.0020 and fall 0.0028 / 0.0021 from the two files: a swapped edge gives 1.40 or 1.43
    assert found.capacitance["rise"][2] == pytest.approx(1.5)
    assert found.capacitance["fall"][2] == pytest.approx(0.0028 / 0.0021)
    # cell_rise at the reference point (0.5 ns, 0.02 pF): 0.260 against 0.200; median over the four
    # entries of 0.030/0.020, 0.190/0.150, 0.080/0.070, 0.260/0.200
    elt_value, twin_value, ratio, used, left = found.delay[("negative_unate", "combinational", "cell_rise")]
    assert (elt_value, twin_value, used, left) == (0.260, 0.200, 4, 0)
    assert ratio == pytest.approx((1.3 + 1.2666667) / 2, rel=1e-6)
    # cell_fall: the twin's 0.016 ns lies under 10 floors of 2 ps, so three points are left
    *_, ratio, used, left = found.delay[("negative_unate", "combinational", "cell_fall")]
    assert (used, left) == (3, 1)
    assert ratio == pytest.approx(0.170 / 0.150)


def test_fanout_delay_against_the_hand_figures(build, cases):
    elt = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    found = study.fanout_delays(elt)
    # at 0.5 ns into 4 x 3.0 fF (rise) and 4 x 2.8 fF (fall), between the loads 0.5 and 20 fF
    [(at, rise)] = found[ARC + ("fanout_rise",)].items()
    assert at == (0.5, 0.012)
    assert rise == pytest.approx(0.080 + (0.012 - 0.0005) / 0.0195 * (0.260 - 0.080))
    [fall] = found[ARC + ("fanout_fall",)].values()
    assert fall == pytest.approx(0.060 + (0.0112 - 0.0005) / 0.0195 * (0.170 - 0.060))


def test_the_report_shows_the_hand_figure_of_the_cost(build, cases, kit, tmp_path):
    for method in ("eq1", "split"):
        place(build, cases, method, ELT, "study_elt_inv_x1")
    place(build, cases, "plain", TWIN, "study_twin_inv_1")
    place(build, cases, "extracted", TWIN, "study_twin_inv_1")
    outcome = study.run(kit, build, "tt", {"plain": [TWIN], "extracted": [TWIN], "eq1": [ELT], "split": [ELT]}, {},
                        tmp_path / "r", command="test", commit="test", timing={"points": 0})
    text = outcome.report.read_text()
    # split 3.000 / 2.800 fF, twin 2.000 / 2.100 fF, ratio 1.50 / 1.33
    assert (f"| {ELT} | A | 3.000 / 2.800 | 2.000 / 2.100 | x1.50 / x1.33 | 2.000 / 2.100 | x1.50 / x1.33 | "
            "eq1 x1.50/1.33, split x1.50/1.33 |") in text
    # the two-point twin case cannot be held against the kit's 7 by 7 table, and says so
    assert outcome.failed and "has no entry at the kit's point" in text


def test_kit_map_entries_against_the_hand_figures(build, cases):
    twin = figures(build, cases, "extracted", TWIN, "study_twin_inv_1")
    maps = {item.key[3]: item for item in study.kit_maps(twin, cases / "study_kit_inv_1.lib", 0.002)}
    assert set(maps) == set(study.KIT_GROUPS)
    # cell_rise: (0.020 - 0.025) / 0.025, 0, 0, (0.200 - 0.250) / 0.250
    assert sum(maps["cell_rise"].errors, []) == pytest.approx([-0.2, 0.0, 0.0, -0.2])
    # cell_fall at the first point: the kit's 0.001 ns lies under the 2 ps floor: (0.016 - 0.001) / 0.002
    assert sum(maps["cell_fall"].errors, []) == pytest.approx([7.5, 0.0, 0.0, 0.5])
    assert maps["cell_fall"].trend() == pytest.approx((3.75, 0.25))
    summary = study.edge_summary(list(maps.values()), "rise", "delay")
    assert (summary["median"], summary["median_abs"]) == pytest.approx((-0.1, 0.1))
    assert (summary["smallest_load"], summary["largest_load"]) == pytest.approx((-0.1, -0.1))
    assert study.edge_summary(list(maps.values()), "rise", "slew")["median_abs"] == 0


def test_a_kit_point_that_the_twin_lacks_fails(build, cases):
    twin = figures(build, cases, "extracted", TWIN, "study_twin_inv_1")
    with pytest.raises(study.StudyError, match="no entry at the kit's point"):
        study.kit_maps(twin, cases / "study_kit_other_load.lib", 0.002)


def test_the_floors_in_the_kits_units(kit):
    floor = study.floors(kits.read_header(kit.liberty("tt")))
    assert floor["delay"] == pytest.approx(0.002)
    assert floor["capacitance"] == pytest.approx(5e-5)


# the cells a check runs on ------------------------------------------------------------

def test_every_study_cell_by_default_and_a_named_cell_wins():
    from mlp import cli
    parse = cli.parser().parse_args
    assert cli._names(parse(["sweep", "--method", "magic"])) == cli.STUDY["magic"]
    assert cli._names(parse(["sweep", "--method", "magic", "--cell", ELT])) == [ELT]
    assert cli._names(parse(["disable"]), "plain") == cli.STUDY["plain"]


def test_worst_is_furthest_past_the_bound_in_either_order():
    # 0.51 ps between -0.53 and -1.04 ps is 25 % of the 2 ps floor, a quarter of the bound; 10 ps of 100 ps is
    # 10 %, twice the bound
    near_zero = study.error(ELT, "B", "x", "delay", "fall", -0.00053, -0.00104, 0.002)
    large = study.error(ELT, "A", "y", "delay", "rise", 0.110, 0.100, 0.002)
    assert near_zero.error == pytest.approx(0.255) and near_zero.excess == pytest.approx(0.255)
    assert large.excess == pytest.approx(2.0)
    assert study.summarise([near_zero, large]).worst is large
    assert study.summarise([large, near_zero]).worst is large


def test_every_method_is_judged_on_the_points_that_all_hold(build, cases):
    split = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    fewer = figures(build, cases, "eq1", ELT, "study_elt_inv_x1")
    key = ARC + ("cell_rise",)
    fewer.tables[key] = {at: value for at, value in fewer.tables[key].items() if at != (0.5, 0.02)}
    points = study.shared_points([split, split, fewer])
    assert points[key] == {(0.01, 0.0005), (0.01, 0.02), (0.5, 0.0005)}
    judged = [item for item in study.compare(split, split, FLOOR, points) if "cell_rise" in item.where]
    assert len(judged) == 3


def test_an_order_change_needs_a_pick_outside_the_overall_one():
    found = study.Verdict({}, {}, {"delay": ["eq1", "eq1fit"]},
                          {(ELT, "A"): {"delay": ["eq1fit"]}, ("elt_nand2", "B"): {"delay": ["magic"]}})
    assert found.changes() == [("elt_nand2", "B", "delay", ["magic"])]


def test_per_pin_pick_against_hand_made_errors(monkeypatch):
    # delay |error| by method and pin, every other class at 2 % in both methods. The medians over the cell are
    # 5.5 % for eq1 and 4.5 % for magic, so magic is nearest overall, eq1 on pin A and magic on pin B.
    delay = {"eq1": {"A": 0.01, "B": 0.10}, "magic": {"A": 0.04, "B": 0.05}}

    def made_errors(ours, reference, floor, points):
        return [study.Error(ELT, pin, "x", kind, "rise", 0.0, 0.0, value if kind == "delay" else 0.02)
                for pin, value in delay[ours.method].items() for kind in study.CLASSES]

    monkeypatch.setattr(study, "compare", made_errors)
    monkeypatch.setattr(study, "shared_points", lambda figures: {})
    methods = ("eq1", "magic", "split")
    figures = {method: {ELT: SimpleNamespace(method=method, scalars={"A": {}, "B": {}})} for method in methods}
    found = study.verdict(figures, FLOOR, methods)
    assert found.nearest["delay"] == ["magic"]
    assert found.per_pin[(ELT, "A")].get("delay") == ["eq1"]
    assert found.per_pin[(ELT, "B")].get("delay") == ["magic"]
    assert found.changes() == [(ELT, "A", "delay", ["eq1"])]


def test_the_signoff_record_is_quoted_only_for_the_libraries_it_judged(build):
    library = build / "lib" / "tt" / "library" / "mlp_split_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (a) { }\n")
    record = build / study.SIGNOFF_RECORD
    record.parent.mkdir(parents=True)
    digest = study.library_hashes(build, "tt")["mlp_split_tt.lib"]
    record.write_text(f"make signoff-study at commit test\nsignoff (exit 0): SIGNOFF PASS\n"
                      f"{digest}  build/study/lib/tt/library/mlp_split_tt.lib\n")
    lines, stale = study.signoff_record(build, "tt")
    assert stale is None and lines[-1] == "signoff (exit 0): SIGNOFF PASS"
    library.write_text("library (b) { }\n")
    assert "mlp_split_tt.lib" in study.signoff_record(build, "tt")[1]
    record.write_text("make signoff-study at commit test\n")
    assert "no hash" in study.signoff_record(build, "tt")[1]


def test_timing_is_recorded_from_an_empty_cache_only(build):
    build.mkdir(parents=True)
    cold = {"cold": True, "wall": 100.0, "points": 50, "busy": 400.0, "workers": 8}
    assert study._timing(build, cold, "abc")["this_run"]
    warm = {"cold": False, "wall": 5.0, "points": 2, "busy": 1.0, "workers": 8}
    kept = study._timing(build, warm, "def")
    assert (kept["points"], kept["commit"], kept["this_run"]) == (50, "abc", False)
    (build / study.TIMING_RECORD).write_text("{garbled")
    with pytest.raises(study.StudyError, match="cannot be read"):
        study._timing(build, warm, "def")


def test_kit_pin_capacitance_against_the_hand_figures(build, cases):
    twin = figures(build, cases, "extracted", TWIN, "study_twin_inv_1")
    # rise 2.0 and fall 2.1 fF against the kit's 2.0 fF alone, as the kit gives a three-state output
    found = study.kit_pin_capacitance(twin, cases / "study_kit_capacitance_only.lib", 5e-5)
    assert found[("A", "rise_capacitance")][2] == pytest.approx(0.0)
    assert found[("A", "fall_capacitance")][2] == pytest.approx(0.05)
    with pytest.raises(study.StudyError, match="has no rise_capacitance and no capacitance"):
        study.kit_pin_capacitance(twin, cases / "study_kit_no_capacitance.lib", 5e-5)


def test_cost_ratio_takes_a_delay_at_ten_floors_and_not_just_under(build, cases):
    elt = figures(build, cases, "split", ELT, "study_elt_inv_x1")
    twin = figures(build, cases, "extracted", TWIN, "study_twin_inv_1")
    key = ARC + ("cell_fall",)
    # the twin's first cell_fall entry at exactly 10 floors of 2 ps, then just under
    twin.tables[key][(0.01, 0.0005)] = 0.020
    *_, used, left = study.cost(elt, twin, 0.002)[0].delay[key[1:]]
    assert (used, left) == (4, 0)
    twin.tables[key][(0.01, 0.0005)] = 0.0199
    *_, used, left = study.cost(elt, twin, 0.002)[0].delay[key[1:]]
    assert (used, left) == (3, 1)


def test_report_only_characterises_nothing_and_quotes_no_timing_of_its_own(monkeypatch, tmp_path):
    """mlp study --report-only goes straight to the report, with no extraction, run or Liberty write."""
    from mlp import cli

    def refuse(*args, **kwargs):
        raise AssertionError("a report-only study must not characterise or write Liberty")

    seen = {}

    class Outcome:
        failed, problems, standing, report = False, [], [], tmp_path / "study.md"

        def lines(self):
            return []

    def fake_run(kit, build, corner, cells_by_method, failures, report_dir, command, commit, timing):
        seen.update(failures=failures, timing=timing, report_dir=report_dir)
        return Outcome()

    monkeypatch.setattr(cli, "BUILD", cli.BUILD)      # restored after the test; the command sets it
    monkeypatch.setattr(cli.extracted, "run_extract", refuse)
    monkeypatch.setattr(cli, "_characterise", refuse)
    monkeypatch.setattr(cli, "_write_liberty", refuse)
    monkeypatch.setattr(cli.study, "run", fake_run)
    assert cli.main(["study", "--build", str(tmp_path / "build"), "--report", str(tmp_path), "--report-only"]) == 0
    assert seen["failures"] == {} and seen["timing"]["cold"] is False and seen["timing"]["points"] == 0
    assert seen["report_dir"] == tmp_path
