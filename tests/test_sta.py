# ---------------------------------------------------------------------------
# test_sta.py : OpenSTA path runs, report parsing and SDF read-back
# ---------------------------------------------------------------------------
import pytest

from mlp import sta
from mlp.sta import StaError

PICO = 1e-12

# The SPEF inputs end in .txt because the repository ignores *.spef as build output.


@pytest.fixture(scope="session")
def liberty(kit):
    return kit.liberty("tt")


@pytest.fixture(scope="session")
def report(cases):
    return (cases / "sta_report.txt").read_text()


def between(text: str, first: str, last: str, lines: str = "") -> str:
    """The text with the lines from the marker first up to the marker last replaced."""
    return text[:text.index(first)] + lines + text[text.index(last):]


# ---------------------------------------------------------------------------
# committed report
# ---------------------------------------------------------------------------

def test_the_committed_report_reads_in_seconds_and_farads(report):
    timed = sta.parse(report)

    rise = timed["rise"]
    assert (rise.launch, rise.start, rise.end) == ("rise", "a", "y")
    assert rise.pins() == ["a", "u1/A", "u1/Y", "u2/A", "u2/Y", "y"]
    assert [point.edge for point in rise.points] == ["rise", "rise", "fall", "fall", "rise", "rise"]
    assert rise.arrival == pytest.approx(0.1106e-9)
    assert rise.points[2].cap == pytest.approx(0.0037e-12)
    assert rise.points[2].slew == pytest.approx(0.0351e-9)
    assert rise.points[3].delay == pytest.approx(0.0003e-9)
    assert rise.points[1].cap is None

    fall = timed["fall"]
    assert fall.points[0].edge == "fall" and fall.points[2].edge == "rise"
    assert fall.arrival == pytest.approx(0.1227e-9)
    assert fall.points[0].cap == pytest.approx(0.0022e-12)

    net = sta.net_report(report, "n1")
    assert net["wire"] == pytest.approx(0.0015e-12)
    assert net["pin"] == pytest.approx((0.0022e-12, 0.0024e-12))
    assert net["total"] == pytest.approx((0.0037e-12, 0.0039e-12))


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("0.0531 v u1/Y", "0.0531 x u1/Y"), "not understood"),
    (lambda text: text.replace("   0.0037    0.0351", "  0.0037    0.0351 "), "out of its column"),
    (lambda text: between(text, "mlp launch fall", "mlp net n1"), "no fall launch"),
    (lambda text: between(text, "Startpoint", "mlp launch fall", "No paths found.\n\n"), "no paths found"),
    (lambda text: between(text, "      Cap", "mlp launch fall"), "without points"),
    (lambda text: text.replace("mlp units\n", ""), "no units"),
    (lambda text: text[:text.index("mlp net n1")], "cut short"),
    (lambda text: "", "no units"),
], ids=["garbled edge", "shifted number", "one launch", "no paths found", "no points", "no units", "cut short", "empty"])
def test_a_broken_report_fails(report, change, reason):
    with pytest.raises(StaError, match=reason):
        sta.parse(change(report))


def test_the_launch_markers_decide_rise_and_fall(report):
    swapped = report.replace("mlp launch rise", "mlp launch swap").replace("mlp launch fall", "mlp launch rise")
    timed, crossed = sta.parse(report), sta.parse(swapped.replace("mlp launch swap", "mlp launch fall"))
    assert crossed["rise"].points == timed["fall"].points
    assert crossed["fall"].points == timed["rise"].points
    assert crossed["rise"].arrival != timed["rise"].arrival


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def test_the_script_reproduces_the_committed_report(liberty, cases, report, tmp_path):
    timed = sta.time_path(tmp_path, liberty, cases / "sta_two.v", "sta_two", cases / "sta.sdc",
                          spef=cases / "sta_two_spef.txt", start="a", end="y", nets=("n1",))
    assert timed == sta.parse(report)
    log = (tmp_path / f"{sta.LOG}.log").read_text()
    assert sta.net_report(log, "n1") == sta.net_report(report, "n1")


def test_the_sdf_reads_back_within_a_picosecond_with_four_digits(liberty, cases, tmp_path):
    design = {"liberty": liberty, "verilog": cases / "sta_chain.v", "top": "sta_chain", "sdc": cases / "sta.sdc"}
    differences = {}
    for digits in (4, 3):
        sdf = tmp_path / f"chain_{digits}.sdf"
        first = sta.time_path(tmp_path / f"write_{digits}", **design, sdf_out=sdf, sdf_digits=digits)
        second = sta.time_path(tmp_path / f"read_{digits}", **design, sdf_in=sdf)
        assert len(first["rise"].pins()) == 62
        differences[digits] = sta.read_back(first, second)
    assert differences[4] <= 1 * PICO
    assert differences[3] > 1 * PICO


@pytest.mark.parametrize("files, warning", [
    ({"verilog": "sta_unknown_cell.v", "top": "sta_unknown_cell"}, "module mlp_absent_cell not found"),
    ({"spef": "sta_unknown_net_spef.txt"}, "net n9 not found"),
], ids=["cell the Liberty lacks", "net the design lacks"])
def test_an_opensta_warning_fails_the_run(liberty, cases, tmp_path, files, warning):
    design = {"verilog": cases / "sta_two.v", "top": "sta_two", "spef": None}
    design |= {key: cases / name if key != "top" else name for key, name in files.items()}
    with pytest.raises(StaError, match=f"warned: Warning .*{warning}"):
        sta.time_path(tmp_path, liberty, sdc=cases / "sta.sdc", start="a", end="y", **design)


@pytest.mark.parametrize("top, start, end", [("sta_deep_first", "a", "y"), ("sta_deep_last", "b", "z")])
def test_the_worst_path_is_the_deeper_one(liberty, cases, tmp_path, top, start, end):
    timed = sta.time_path(tmp_path, liberty, cases / "sta_two_paths.v", top, cases / "sta.sdc")
    for launch in sta.LAUNCHES:
        assert (timed[launch].start, timed[launch].end) == (start, end)
        assert len(timed[launch].pins()) == 8


def test_a_missing_tool_a_hang_and_a_script_error_fail(liberty, cases, tmp_path, monkeypatch):
    design = (liberty, cases / "sta_two.v", "sta_two", cases / "sta.sdc")
    with pytest.raises(StaError, match="set together"):
        sta.time_path(tmp_path / "one_end", *design, start="a")
    with pytest.raises(StaError, match="no verilog file"):
        sta.time_path(tmp_path, liberty, tmp_path / "absent.v", "sta_two", cases / "sta.sdc")
    with monkeypatch.context() as patch:
        patch.setattr(sta, "HANG_LIMIT", 0.05)
        with pytest.raises(StaError, match="did not end within 0.05 s"):
            sta.time_path(tmp_path / "hang", *design, start="a", end="y")
    monkeypatch.setattr(sta, "STA", "sta-nokit")
    with pytest.raises(StaError, match="sta-nokit is not on PATH"):
        sta.time_path(tmp_path / "missing", *design, start="a", end="y")
