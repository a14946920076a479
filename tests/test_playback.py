# ---------------------------------------------------------------------------
# test_playback.py : capacitance playback off the characterisation grid
# ---------------------------------------------------------------------------
import re
import shutil

import pytest

from mlp import cells, kit as kits, liberty, playback
from mlp.playback import Playback, PlaybackError
from mlp.tables import TableError

TWIN = "sky130_fd_sc_hd__inv_1"
FLOOR = playback.FLOOR / 1e-12          # pF, the Liberty unit
RECEIVER = "negative_unate/combinational/receiver_capacitance1_rise"

# ---------------------------------------------------------------------------
# interpolation and points
# ---------------------------------------------------------------------------

INDEX_1, INDEX_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [6.0, 5.0, 13.0]]     # no plane through any four corners


def test_bilinear_in_the_last_interval_of_both_axes():
    u, v = (3.5 - 2.0) / (4.0 - 2.0), (25.0 - 20.0) / (40.0 - 20.0)       # 0.75, 0.25
    by_hand = (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 5.0 + (1 - u) * v * 8.0 + u * v * 13.0
    assert playback.bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 25.0) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(7.0625, rel=1e-12)


def test_bilinear_first_interval_of_slew_last_of_load():
    u, v = (1.2 - 1.0) / (2.0 - 1.0), (35.0 - 20.0) / (40.0 - 20.0)       # 0.2, 0.75
    by_hand = (1 - u) * (1 - v) * 2.0 + u * (1 - v) * 7.0 + (1 - u) * v * 4.0 + u * v * 8.0
    assert playback.bilinear(INDEX_1, INDEX_2, VALUES, 1.2, 35.0) == pytest.approx(by_hand, rel=1e-12)


def test_bilinear_on_the_grid_and_past_it():
    assert playback.bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 20.0) == 7.0
    assert playback.bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 40.0) == 13.0
    for x, y in ((4.001, 20.0), (2.0, 40.01), (0.999, 20.0)):
        with pytest.raises(TableError, match="outside"):
            playback.bilinear(INDEX_1, INDEX_2, VALUES, x, y)


FOUR, THREE = [0.01, 0.02, 0.05, 0.1], [0.001, 0.004, 0.01]


def axis(intervals):
    """An index of unequal intervals."""
    return [round(0.01 * 1.5 ** k, 6) for k in range(intervals + 1)]


def intervals_of(values, index):
    """The interval whose middle each value is; a value that is no interval middle fails."""
    middles = [float(f"{(low + high) / 2.0:.7g}") for low, high in zip(index, index[1:])]
    assert all(value in middles for value in values), "a point is not an interval middle"
    return [middles.index(value) for value in values]


def test_the_playback_takes_eight_points_per_table():
    assert playback.PLAYBACK_POINTS == 8


# the shorter axis's last interval takes the rest of the points
@pytest.mark.parametrize("index_1, index_2, per_1, per_2", [
    (FOUR, FOUR, [1, 1, 1], [1, 1, 1]), (THREE, THREE, [1, 1], [1, 1]),
    (FOUR, THREE, [1, 1, 1], [1, 2]), (THREE, FOUR, [1, 2], [1, 1, 1])],
    ids=["4x4", "3x3", "4x3", "3x4"])
def test_unseen_points_fill_every_interval(index_1, index_2, per_1, per_2):
    points = playback.unseen_points(index_1, index_2)
    for axis_number, index, per in ((0, index_1, per_1), (1, index_2, per_2)):
        values = [point[axis_number] for point in points]
        assert [sum(low < value < high for value in values) for low, high in zip(index, index[1:])] == per
        assert not set(values) & set(index)
        assert index[-2] < points[-1][axis_number] < index[-1]


# intervals per axis around the count of eight, and the intervals each axis's points land in
@pytest.mark.parametrize("intervals_1, intervals_2, rows, columns", [
    (7, 7, range(7), range(7)),
    (8, 8, range(8), range(8)),
    (9, 9, [0, 1, 2, 3, 5, 6, 7, 8], [0, 1, 2, 3, 5, 6, 7, 8]),
    (12, 18, [0, 2, 3, 5, 6, 8, 9, 11], [0, 2, 5, 7, 10, 12, 15, 17]),
    (12, 4, [0, 2, 3, 5, 6, 8, 9, 11], [0, 1, 2, 3, 3, 3, 3, 3]),
    (3, 9, [0, 1, 2, 2, 2, 2, 2, 2], [0, 1, 2, 3, 5, 6, 7, 8])],
    ids=["7x7", "8x8", "9x9", "12x18", "12x4", "3x9"])
def test_unseen_points_spread_over_the_intervals(intervals_1, intervals_2, rows, columns):
    index_1, index_2 = axis(intervals_1), axis(intervals_2)
    points = playback.unseen_points(index_1, index_2)
    assert len(points) == min(playback.PLAYBACK_POINTS, max(intervals_1, intervals_2))
    for found, index, wanted in ((intervals_of([slew for slew, _ in points], index_1), index_1, rows),
                                 (intervals_of([load for _, load in points], index_2), index_2, columns)):
        assert found == list(wanted)
        assert found[0] == 0 and found[-1] == len(index) - 2
        assert not {value for point in points for value in point} & set(index)


def test_unseen_points_take_a_smaller_count():
    assert intervals_of([slew for slew, _ in playback.unseen_points(axis(9), axis(9), 3)], axis(9)) == [0, 4, 8]
    with pytest.raises(PlaybackError):
        playback.unseen_points(axis(9), axis(9), 0)


@pytest.mark.parametrize("index", [[0.01, 0.01, 0.02], [0.01, 0.03, 0.02], [0.01]], ids=["flat", "falling", "one"])
def test_unseen_points_refuse_a_bad_index(index):
    with pytest.raises(PlaybackError):
        playback.unseen_points(index, THREE)
    with pytest.raises(PlaybackError):
        playback.unseen_points(THREE, index)


# ---------------------------------------------------------------------------
# bounds and the worst case
# ---------------------------------------------------------------------------

def point(written, ngspice, slew=0.1, pin="A"):
    return Playback("c", pin, "rise_capacitance", slew, 0.01, "none", written, ngspice, FLOOR)


def test_worst_takes_the_larger_overshoot_and_the_first_of_a_tie():
    small, large = point(1.01e-3, 1e-3), point(1.2e-3, 1e-3)
    assert large.overshoot > small.overshoot
    assert playback.worst([small, large])[("c", "A")] is large
    assert playback.worst([large, small])[("c", "A")] is large
    first, second = point(1.2e-3, 1e-3, slew=0.1), point(1.2e-3, 1e-3, slew=0.2)
    assert first.overshoot == second.overshoot
    assert playback.worst([first, second])[("c", "A")] is first
    assert set(playback.worst([first, point(1e-3, 1e-3, pin="B")])) == {("c", "A"), ("c", "B")}


def test_five_percent_bound_where_it_is_the_larger():
    assert point(3e-3, 3e-3).allowed == pytest.approx(0.05 * 3e-3)
    assert not point(3e-3 * 1.0501, 3e-3).passed
    assert not point(3e-3 * 0.9499, 3e-3).passed
    assert point(3e-3 * 1.0499, 3e-3).passed
    assert point(3e-3 * 0.9501, 3e-3).passed


def test_floor_where_it_is_the_larger():
    assert FLOOR == pytest.approx(5e-5) and point(5e-4, 5e-4).allowed == FLOOR
    assert not point(5e-4 + 5.01e-5, 5e-4).passed
    assert not point(5e-4 - 5.01e-5, 5e-4).passed
    assert point(5e-4 + 4.99e-5, 5e-4).passed


# ---------------------------------------------------------------------------
# reading the written Liberty
# ---------------------------------------------------------------------------

def test_read_table_takes_the_template_index(cases):
    assert playback.read_table(cases / "playback_tables.lib", "two_in", "A", "receiver_capacitance1_rise",
                               "negative_unate", "combinational") == \
        ([0.01, 0.05, 0.2], [0.001, 0.01, 0.1],
         [[0.0011, 0.0012, 0.0014], [0.0013, 0.0017, 0.0018], [0.0016, 0.0015, 0.0023]])


@pytest.mark.parametrize("pin, group, sense, kind", [
    ("A", "receiver_capacitance1_rise", "positive_unate", "combinational"),
    ("A", "receiver_capacitance1_rise", "negative_unate", "three_state_enable"),
    ("A", "receiver_capacitance2_rise", "negative_unate", "combinational"),
    ("B", "receiver_capacitance1_rise", "negative_unate", "combinational")],
    ids=["sense", "timing_type", "table", "related_pin"])
def test_read_table_without_the_group_fails(cases, pin, group, sense, kind):
    with pytest.raises(TableError, match="0 tables"):
        playback.read_table(cases / "playback_tables.lib", "two_in", pin, group, sense, kind)


def test_garbled_table_value_fails(cases):
    with pytest.raises(TableError, match="values"):
        playback.read_table(cases / "playback_garbled.lib", "garbled", "A", "receiver_capacitance1_rise",
                            "negative_unate", "combinational")


def test_scalar_that_is_not_finite_fails(cases):
    with pytest.raises(TableError, match="not a finite number"):
        playback.read_scalars(cases / "playback_garbled.lib", "not_finite")


def test_cell_missing_from_the_liberty_fails(cases):
    with pytest.raises(TableError, match="not found"):
        playback.read_scalars(cases / "playback_garbled.lib", "absent_cell")


def test_read_scalars(cases):
    assert playback.read_scalars(cases / "playback_tables.lib", "two_in") == {
        "A": {"capacitance": 0.0021, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019},
        "B": {"capacitance": 0.0032, "rise_capacitance": 0.0030, "fall_capacitance": 0.0032}, "Y": {}}
    with pytest.raises(TableError, match="pin A rise_capacitance"):
        playback.read_scalars(cases / "playback_garbled.lib", "garbled")


# ---------------------------------------------------------------------------
# the states, groups and grid that a Liberty records
# ---------------------------------------------------------------------------

STATES = "playback_states.lib"


def recorded(path, name, kit):
    data = playback.written(path, cells.load(name, kit))
    return data, {(group.pin, group.sense): group for group in data.groups}


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def timing_span(text, marker):
    """Start and end of the timing group whose comment holds the marker."""
    assert text.count(marker) == 1, marker
    start = text.rfind("timing () {", 0, text.index(marker))
    return start, start + len(kits.braced(text, start))


def without_group(text, marker):
    start, end = timing_span(text, marker)
    return text[:start] + text[end:].lstrip(" \n")


def without_table(text, marker, table):
    start, end = timing_span(text, marker)
    at = text.index(f"{table} (", start, end)
    return text[:at] + text[at + len(kits.braced(text, at)):]


def with_own_index(text, marker, table):
    start, end = timing_span(text, marker)
    at = text.index("{", text.index(f"{table} (", start, end)) + 1
    return text[:at] + '\n                    index_1 ("0.01, 0.1");' + text[at:]


def doubled_group(text, marker):
    start, end = timing_span(text, marker)
    return text[:end] + "\n            " + text[start:end] + text[end:]


def swapped_groups(text, first, second):
    (start_1, end_1), (start_2, end_2) = timing_span(text, first), timing_span(text, second)
    assert end_1 < start_2
    return text[:start_1] + text[start_2:end_2] + text[end_1:start_2] + text[start_1:end_1] + text[end_2:]


def test_two_timing_groups_on_one_pin_keep_their_own_states(cases, kit):
    data, groups = recorded(cases / STATES, "elt_mux2", kit)
    assert (data.index_1, data.index_2) == ([0.01, 0.2], [0.001, 0.01, 0.1])
    assert sorted(groups) == [("A0", "positive_unate"), ("A1", "positive_unate"), ("S", "negative_unate"),
                              ("S", "positive_unate")]
    assert groups[("S", "positive_unate")].states == ["A0=0 A1=1"]
    assert groups[("S", "negative_unate")].states == ["A0=1 A1=0"]
    assert groups[("A0", "positive_unate")].states == ["A1=1 S=0", "A1=0 S=0"]
    assert all(group.edges == ["rise", "fall"] and group.kind == "combinational" for group in groups.values())
    assert groups[("S", "positive_unate")].tables["receiver_capacitance1_rise"][2][0][0] == 0.010
    assert groups[("S", "negative_unate")].tables["receiver_capacitance1_rise"][2][0][0] == 0.014
    assert data.states == {"A0": {"rise": "A1=0 S=0", "fall": "A1=1 S=0"},
                           "A1": {"rise": "A0=0 S=1", "fall": "A0=0 S=1"},
                           "S": {"rise": "A0=0 A1=1", "fall": "A0=1 A1=0"}}
    assert data.scalars["S"] == {"capacitance": 0.0041, "rise_capacitance": 0.0041, "fall_capacitance": 0.0039}


def test_a_three_state_output_records_its_own_state(cases, kit):
    data, groups = recorded(cases / STATES, "elt_ebufn", kit)
    assert sorted(groups) == [("A", "positive_unate"), ("TE_B", "negative_unate")]
    enable = groups[("TE_B", "negative_unate")]
    assert (enable.kind, enable.states, enable.edges) == ("three_state_enable", ["A=0", "A=1"], ["fall"])
    assert sorted(enable.tables) == ["receiver_capacitance1_fall", "receiver_capacitance2_fall"]
    assert data.states == {"A": {"rise": "TE_B=1", "fall": "TE_B=1"}, "TE_B": {"rise": "A=1", "fall": "A=0"},
                           "Z": {"rise": "A=0 TE_B=1", "fall": "A=1 TE_B=1"}}
    assert data.scalars["Z"] == {"capacitance": 0.0038, "rise_capacitance": 0.0035, "fall_capacitance": 0.0038}


def test_the_states_follow_the_file_in_both_orders(cases, kit, tmp_path):
    text = (cases / STATES).read_text()
    swapped = tmp_path / "swapped.lib"
    text = edited(text, "side states A1=1 S=0, A1=0 S=0;", "side states A1=0 S=0, A1=1 S=0;")
    text = edited(text, "state rise A1=0 S=0, fall A1=1 S=0", "state rise A1=1 S=0, fall A1=0 S=0")
    text = edited(text, "state rise A=0 TE_B=1, fall A=1 TE_B=1", "state rise A=1 TE_B=1, fall A=0 TE_B=1")
    text = edited(text, "side states A=0, A=1;", "side states A=1, A=0;")
    text = edited(text, "side states A0=1 A1=0;", "side states A1=0 A0=1;")
    text = swapped_groups(text, "side states A0=0 A1=1;", "side states A1=0 A0=1;")
    swapped.write_text(text)
    data, groups = recorded(swapped, "elt_mux2", kit)
    assert [group.sense for group in data.groups if group.pin == "S"] == ["negative_unate", "positive_unate"]
    assert groups[("A0", "positive_unate")].states == ["A1=0 S=0", "A1=1 S=0"]
    assert groups[("S", "positive_unate")].states == ["A0=0 A1=1"]
    assert groups[("S", "negative_unate")].states == ["A0=1 A1=0"]
    assert groups[("S", "negative_unate")].tables["receiver_capacitance1_rise"][2][0][0] == 0.014
    assert data.states["A0"] == {"rise": "A1=1 S=0", "fall": "A1=0 S=0"}
    data, groups = recorded(swapped, "elt_ebufn", kit)
    assert groups[("TE_B", "negative_unate")].states == ["A=1", "A=0"]
    assert data.states["Z"] == {"rise": "A=1 TE_B=1", "fall": "A=0 TE_B=1"}


MUX2_S_NEGATIVE = "side states A0=1 A1=0;"
EBUFN_A = "side states TE_B=0;"


@pytest.mark.parametrize("cell, edit, reason", [
    ("elt_mux2", lambda text: edited(text, "/* " + MUX2_S_NEGATIVE, "/* "), "records no side states"),
    ("elt_mux2", lambda text: edited(text, MUX2_S_NEGATIVE, "side states A0=1 A1=high;"), "not PIN=0 or PIN=1"),
    ("elt_mux2", lambda text: edited(text, MUX2_S_NEGATIVE, "side states A0=0 A1=1;"), "records side states"),
    ("elt_mux2", lambda text: edited(text, "side states A1=1 S=0, A1=0 S=0;", "side states A1=1 S=0, A1=1 S=0;"),
     "records side states"),
    ("elt_mux2", lambda text: edited(text, "state rise A0=0 A1=1, fall A0=1 A1=0",
                                     "state rise A0=0 A1=1 fall A0=1 A1=0"), "pin S records no capacitance state"),
    ("elt_ebufn", lambda text: edited(text, "state rise A=0 TE_B=1, fall A=1 TE_B=1", "states A=0 TE_B=1"),
     "pin Z records no capacitance state"),
    ("elt_ebufn", lambda text: edited(text, "state rise A=1, fall A=0", "state rise A=1 TE_B=0, fall A=0"),
     "has no capacitance state"),
    ("elt_ebufn", lambda text: edited(text, "Z held at 1 by a DC source", "Z held at 0 by a DC source"),
     "measured with"),
    ("elt_ebufn", lambda text: edited(text, "rise_capacitance : 0.0013;", ""), "has no rise_capacitance"),
    ("elt_ebufn", lambda text: edited(text, "/* three_state_disable arcs left out:", "/* disable arcs:"),
     "missing"),
    ("elt_mux2", lambda text: without_group(text, MUX2_S_NEGATIVE), "missing"),
    ("elt_mux2", lambda text: doubled_group(text, MUX2_S_NEGATIVE), "more than one timing group"),
    ("elt_mux2", lambda text: edited(text, 'related_pin : "S";\n                timing_sense : "negative_unate";',
                                     'related_pin : "S";'), "without related_pin or timing_sense"),
    ("elt_ebufn", lambda text: without_table(text, EBUFN_A, "receiver_capacitance2_rise"), "receiver tables"),
    ("elt_ebufn", lambda text: without_table(text, "side states A=0, A=1;", "receiver_capacitance1_fall"),
     "receiver tables"),
    ("elt_mux2", lambda text: edited(text, '"0.001, 0.0011, 0.0012", \\\n', ""), "rows"),
    ("elt_mux2", lambda text: edited(text, "0.0141", "0.01x41"), "values"),
    ("elt_mux2", lambda text: with_own_index(text, MUX2_S_NEGATIVE, "receiver_capacitance2_fall"),
     "not the one of"),
], ids=["no side states", "garbled level", "state of the other group", "state twice", "garbled pin comment",
        "no comment on Z", "scalar state the pin lacks", "output condition", "no scalar", "left-out comment lost",
        "group lost", "group twice", "no timing_sense", "rise table lost", "enable table lost", "row lost",
        "garbled value", "own index"])
def test_a_missing_or_garbled_record_fails(cases, kit, tmp_path, cell, edit, reason):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(edit((cases / STATES).read_text()))
    with pytest.raises(PlaybackError, match=reason):
        playback.written(garbled, cells.load(cell, kit))


def test_a_cell_missing_from_the_file_fails(cases, kit, tmp_path):
    with pytest.raises(PlaybackError, match="not found"):
        playback.written(cases / "playback_tables.lib", cells.load("elt_mux2", kit))
    with pytest.raises(PlaybackError, match="cannot read"):
        playback.written(tmp_path / "absent.lib", cells.load("elt_mux2", kit))


# ---------------------------------------------------------------------------
# the playback of inv_1 against direct ngspice runs
# ---------------------------------------------------------------------------

def run(kit, build, library, engine):
    return playback.playback(kit, cells.load(TWIN, kit), "plain", "tt", build, library, engine)


def library_of(build):
    return liberty.cell_file(build / "libs", "tt", "plain", TWIN)


@pytest.fixture(scope="module")
def played(inv1_build, kit, engine):
    return run(kit, inv1_build, library_of(inv1_build), engine)


def test_inv1_plays_back(played, inv1_build, kit):
    data = playback.written(library_of(inv1_build), cells.load(TWIN, kit))
    count = len(playback.unseen_points(data.index_1, data.index_2))
    assert count == min(playback.PLAYBACK_POINTS, max(len(data.index_1), len(data.index_2)) - 1)
    tables = [f"negative_unate/combinational/receiver_capacitance{part}_{edge}"
              for part in "12" for edge in ("rise", "fall")] + ["rise_capacitance", "fall_capacitance", "capacitance"]
    assert sorted(item.table for item in played) == sorted(tables * count)
    assert [item.line() for item in played if not item.passed] == []
    assert (TWIN, "A") in playback.worst(played)


def test_scaled_receiver_table_fails(inv1_build, kit, engine, played, tmp_path):
    def scaled(match):
        numbers = re.sub(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", lambda found: f"{float(found.group()) * 1.2:.7g}",
                         match.group(2))
        return match.group(1) + numbers + match.group(3)
    text, count = re.subn(r"(receiver_capacitance1_rise\s*\([^)]*\)\s*\{\s*values\s*\()(.*?)(\)\s*;)", scaled,
                          library_of(inv1_build).read_text(), flags=re.S)
    assert count == 1
    (tmp_path / "scaled.lib").write_text(text)
    missed = [item for item in run(kit, inv1_build, tmp_path / "scaled.lib", engine) if not item.passed]
    assert {item.table for item in missed} == {RECEIVER}
    assert len(missed) == sum(item.table == RECEIVER for item in played)


def test_doubled_rise_capacitance_fails(inv1_build, kit, engine, played, tmp_path):
    text, count = re.subn(r"(rise_capacitance : )([0-9.e-]+)", lambda match: f"{match.group(1)}"
                          f"{float(match.group(2)) * 2:.7g}", library_of(inv1_build).read_text())
    assert count == 1
    (tmp_path / "doubled.lib").write_text(text)
    missed = [item for item in run(kit, inv1_build, tmp_path / "doubled.lib", engine) if not item.passed]
    assert {item.table for item in missed} == {"rise_capacitance"}


def test_failed_direct_run_fails(inv1_build, kit):
    class Failing:
        def run(self, jobs):
            return {}, {"key": f"{jobs[0].name} fall:0.1:0.01: ngspice stopped"}
    with pytest.raises(PlaybackError, match="1 direct runs failed"):
        run(kit, inv1_build, library_of(inv1_build), Failing())


def test_missing_inputs_fail(inv1_build, kit, engine, tmp_path):
    with pytest.raises(PlaybackError, match="no Liberty"):
        run(kit, inv1_build, tmp_path / "absent.lib", engine)
    with pytest.raises(PlaybackError, match="no netlist"):
        run(kit, tmp_path / "empty", library_of(inv1_build), engine)


def test_a_copy_without_measurements_plays_back(inv1_build, kit, engine, played, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(inv1_build / "netlist", copy / "netlist")
    library_of(copy).parent.mkdir(parents=True)
    shutil.copy(library_of(inv1_build), library_of(copy))
    assert (inv1_build / "meas").is_dir() and not (copy / "meas").exists()
    found = run(kit, copy, library_of(copy), engine)
    assert [item.line() for item in found if not item.passed] == []
    assert [(item.table, item.slew, item.load, item.state) for item in found] == \
        [(item.table, item.slew, item.load, item.state) for item in played]
    assert [item.ngspice for item in found] == pytest.approx([item.ngspice for item in played], rel=1e-9)
