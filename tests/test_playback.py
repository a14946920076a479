# ---------------------------------------------------------------------------
# test_playback.py : capacitance playback off the characterisation grid
# ---------------------------------------------------------------------------
import re
import shutil

import pytest

from mlp import cells, char, playback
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


# the shorter axis's last interval takes the rest of the points
@pytest.mark.parametrize("index_1, index_2, per_1, per_2", [
    (FOUR, FOUR, [1, 1, 1], [1, 1, 1]), (THREE, THREE, [1, 1], [1, 1]),
    (FOUR, THREE, [1, 1, 1], [1, 2]), (THREE, FOUR, [1, 2], [1, 1, 1])],
    ids=["4x4", "3x3", "4x3", "3x4"])
def test_unseen_points_fill_every_interval(index_1, index_2, per_1, per_2):
    points = playback.unseen_points(index_1, index_2)
    for axis, index, per in ((0, index_1, per_1), (1, index_2, per_2)):
        values = [point[axis] for point in points]
        assert [sum(low < value < high for value in values) for low, high in zip(index, index[1:])] == per
        assert not set(values) & set(index)
        assert index[-2] < points[-1][axis] < index[-1]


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
# the playback of inv_1 against direct ngspice runs
# ---------------------------------------------------------------------------

def run(kit, build, library, engine):
    return playback.playback(kit, cells.load(TWIN, kit), "plain", "tt", build, library, engine)


def library_of(build):
    return build / "lib" / "tt" / "cells" / "plain" / f"{TWIN}.lib"


@pytest.fixture(scope="module")
def played(inv1_build, kit, engine):
    return run(kit, inv1_build, library_of(inv1_build), engine)


def test_inv1_plays_back(played, inv1_build):
    data = char.read(inv1_build, "tt", "plain", TWIN)
    count = len(playback.unseen_points(data["index_1"], data["index_2"]))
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
    copy = tmp_path / "copy"
    shutil.copytree(inv1_build / "netlist", copy / "netlist")
    shutil.copytree(inv1_build / "lib", copy / "lib")
    with pytest.raises(char.CharError, match="no measurements"):
        run(kit, copy, library_of(copy), engine)
