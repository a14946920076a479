# ---------------------------------------------------------------------------
# test_paths.py : timed paths, OpenSTA against ngspice on the chain
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from mlp import cli, kit as kits, liberty, measure, paths, scheduler, spice, store
from mlp.measure import MeasureError
from mlp.paths import PathError

ROOT = Path(__file__).resolve().parents[1]
LIBS = ROOT / "libs"
PICO = 1e-12

# met1 of the kit's nominal tech LEF, CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE
C_PER_UM = 84.7428e-18       # F/um
WIRE = 20.0                  # um per sink, cells/paths.toml

# elt_mux2 states as the comments of the eq1 library record them: arcs keyed by
# (input edge, output edge), scalars by input edge
MUX2_ARCS = {
    "A0": {("rise", "rise"): {"A1": 1, "S": 0}, ("fall", "fall"): {"A1": 1, "S": 0}},
    "S":  {("rise", "rise"): {"A0": 0, "A1": 1}, ("fall", "fall"): {"A0": 0, "A1": 1},
           ("fall", "rise"): {"A0": 1, "A1": 0}, ("rise", "fall"): {"A0": 1, "A1": 0}},
}
MUX2_SCALARS = {
    "A0": {"rise": {"A1": 0, "S": 0}, "fall": {"A1": 0, "S": 0}},
    "S":  {"rise": {"A0": 0, "A1": 1}, "fall": {"A0": 0, "A1": 1}},
}


def written(library: Path, cell: str, pin: str, key: str) -> float:
    """A scalar of one input pin, read from the Liberty text."""
    found = re.search(rf'cell \("{cell}"\) \{{.*?pin \("{pin}"\) \{{.*?\b{key} : ([-+0-9.eE]+);',
                      library.read_text(), re.S)
    assert found, f"no {key} of {cell} {pin} in {library}"
    return float(found.group(1))


# ---------------------------------------------------------------------------
# eq1 chain, timed once per module
# ---------------------------------------------------------------------------

@dataclass
class Chain:
    folder: Path
    library: Path
    result: dict
    runs: dict                   # launch: (timed path, ngspice figures, stages) as compared


@pytest.fixture(scope="module")
def chain(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("paths") / "build"

    # keep what time_design compares; its first call per launch is the subtracted run
    runs, compare = {}, paths.compare

    def kept_compare(timed, figures, path_stages):
        runs.setdefault(timed.launch, (timed, figures, path_stages))
        return compare(timed, figures, path_stages)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "compare", kept_compare)
        with scheduler.Engine(build / "run", store.Cache(build / "cache"), 2) as engine:
            result = paths.time_design(kit, paths.designs()["chain"], "eq1", "tt", build, engine, LIBS)
    folder = build / "path" / "tt" / "eq1" / "chain"
    return Chain(folder, folder / "mlp_eq1_tt.lib", result, runs)


@pytest.fixture(scope="session")
def eq1(tmp_path_factory):
    """The eq1 library assembled from the committed per-cell files."""
    return liberty.assembled(LIBS, "tt", "eq1", tmp_path_factory.mktemp("eq1"))


# ---------------------------------------------------------------------------
# worst path and the 10 % bound
# ---------------------------------------------------------------------------

def compared(error: float, launch: str = "rise") -> paths.Compared:
    return paths.Compared(launch, (1.0 + error) * 1e-9, 1e-9, [])


@pytest.mark.parametrize("errors, expected", [
    ((0.05, -0.08), -0.08), ((-0.08, 0.05), -0.08), ((0.08, -0.05), 0.08), ((-0.05, 0.08), 0.08),
])
def test_the_worst_path_has_the_largest_error_of_either_sign(errors, expected):
    """worst picks the largest error in magnitude whatever its sign and place."""
    assert paths.worst([compared(error) for error in errors]).error == pytest.approx(expected)
    with pytest.raises(PathError, match="no path"):
        paths.worst([])


@pytest.mark.parametrize("ratio, passed", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_a_path_just_past_ten_percent_fails(ratio, passed):
    """OpenSTA over ngspice at 1 +/- 0.1001 fails and at 1 +/- 0.0999 passes."""
    assert paths.Compared("fall", ratio * 1e-9, 1e-9, []).passed is passed


# ---------------------------------------------------------------------------
# path figures from made waves
# ---------------------------------------------------------------------------

VDD = 1.8
SETTLE = {
    "vdd": VDD, "longest": 2e-9, "pins": [("a", True), ("b", False)], "senses": [],
    "output_threshold": {"rise": 0.5, "fall": 0.5},
    "slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8},
    "slew_derate": 0.6,
}


def ramp(time, start, length, rises):
    wave = np.interp(time, [start, start + length], [0.0, VDD])
    return wave if rises else VDD - wave


def test_linear_ramps_give_the_hand_arrival_and_transition():
    """a rises over 0.5 ns from 0.5 ns and b falls over 0.4 ns from 0.8 ns, read at 50 % and 20-80 %."""
    time = np.linspace(0.0, 2e-9, 2001)
    waves = {"time": time, "a": ramp(time, 0.5e-9, 0.5e-9, True), "b": ramp(time, 0.8e-9, 0.4e-9, False)}
    figures = measure.path(waves, SETTLE)

    # 60 % of the ramp over a derate of 0.6 is the whole ramp
    assert figures["arrivals"]["a"] == pytest.approx(0.75e-9, rel=1e-9)
    assert figures["arrivals"]["b"] == pytest.approx(1.0e-9, rel=1e-9)
    assert figures["transitions"]["a"] == pytest.approx(0.5e-9, rel=1e-9)
    assert figures["transitions"]["b"] == pytest.approx(0.4e-9, rel=1e-9)
    assert "finer_tmax" not in figures


@pytest.mark.parametrize("level", [1.0, 0.45], ids=["still", "stalled below 50 %"])
def test_a_pin_that_has_not_switched_waits_then_fails(level):
    """Short of the longest stop the run is extended; at it the stage fails, never a pass or a zero."""
    for stop, expected in ((1.5e-9, None), (2e-9, MeasureError)):
        time = np.linspace(0.0, stop, 1501)
        # b should fall; it holds at VDD or sags to 45 % and stays there
        sag = np.interp(time, [0.8e-9, 1.2e-9], [VDD, level * VDD])
        waves = {"time": time, "a": ramp(time, 0.5e-9, 0.5e-9, True), "b": sag}
        if expected is None:
            assert measure.path(waves, SETTLE) is None
        else:
            with pytest.raises(MeasureError, match="b never crosses"):
                measure.path(waves, SETTLE)


# ---------------------------------------------------------------------------
# eq1 chain against ngspice
# ---------------------------------------------------------------------------

def test_rise_and_fall_launches_exchanged_fail(chain):
    """Each launch's OpenSTA path against the other launch's ngspice run misses the bound."""
    for launch in paths.LAUNCHES:
        assert paths.compare(*chain.runs[launch]).passed, f"{launch} launch fails on its own ngspice run"
    for launch, other in (("rise", "fall"), ("fall", "rise")):
        timed, _, path_stages = chain.runs[launch]
        try:
            crossed = paths.compare(timed, chain.runs[other][1], path_stages)
        except PathError:
            continue
        assert abs(crossed.error) > paths.BOUND, f"{launch} timed against {other} figures: {crossed.error:+.2%}"


def test_every_stage_alone_lies_within_its_own_tables(chain):
    """Each stage alone is within 5 % or 2 ps of the table at its chain slew and load."""
    alone = chain.result["alone"]
    assert len(alone) == 2 * 10
    for row in alone:
        inside = abs(row["table"] - row["alone"]) <= max(0.05 * row["alone"], 2 * PICO)
        assert row["passed"] and inside, row


@pytest.mark.parametrize("table, direct, passed", [
    (105.01 * PICO, 100 * PICO, False), (104.99 * PICO, 100 * PICO, True),
    (94.99 * PICO, 100 * PICO, False), (95.01 * PICO, 100 * PICO, True),
    (12.01 * PICO, 10 * PICO, False), (11.99 * PICO, 10 * PICO, True),
    (7.99 * PICO, 10 * PICO, False), (8.01 * PICO, 10 * PICO, True),
])
def test_the_stage_bound_is_five_percent_or_two_picoseconds(table, direct, passed):
    """stage_bound at each side of 5 % of 100 ps and of the 2 ps floor at 10 ps."""
    assert paths.stage_bound(table, direct) is passed


def test_the_chain_stages_carry_the_recorded_mux2_levels(chain):
    """u4 through S and u5 through A0 sit at the side levels of their arcs' recorded states."""
    edges = []
    for launch in paths.LAUNCHES:
        rows = {row["instance"]: row for row in chain.result["launches"][launch]["stages"]}
        for instance, pin in (("u4", "S"), ("u5", "A0")):
            row = rows[instance]
            assert (row["cell"], row["pin"]) == ("elt_mux2", pin)
            assert row["sides"] == MUX2_ARCS[pin][(row["in_edge"], row["out_edge"])], (launch, instance)
        edges.append((rows["u4"]["in_edge"], rows["u4"]["out_edge"]))
    # S falls and X falls on the rise launch; S rises and X falls on the fall launch
    assert edges == [("fall", "fall"), ("rise", "fall")]


def test_the_three_state_net_load_leaves_out_the_drivers_own_capacitance(chain):
    """n7 of the rise launch takes both sinks' written rise capacitance and two 20 um branches."""
    assert {row["instance"]: row["out_edge"] for row in chain.result["launches"]["rise"]["stages"]}["u7"] == "rise"
    sdc = (chain.folder / "timed_rise.sdc").read_text()
    subtracted = re.findall(r"^set_load -subtract_pin_load (\S+) \[get_nets (\w+)\]$", sdc, re.M)
    assert [net for _, net in subtracted] == ["n7"], sdc

    pins = written(chain.library, "elt_inv_x1", "A", "rise_capacitance") \
        + written(chain.library, "elt_nand2", "A", "rise_capacitance")
    expected = pins + 2 * WIRE * C_PER_UM / PICO
    assert float(subtracted[0][0]) == pytest.approx(expected, rel=1e-3)


def test_the_chain_charge_of_an_inverter_input_is_near_its_written_capacitance(chain):
    """The chain variant's elt_inv_x1 A lies within 0.7 to 1.3 of the written capacitance, each edge."""
    for launch in paths.LAUNCHES:
        pins = chain.result["variants"]["chain"][launch]["pins"]
        for edge in paths.LAUNCHES:
            capacitance = written(chain.library, "elt_inv_x1", "A", f"{edge}_capacitance")
            ratio = pins[f"elt_inv_x1/A/{edge}"] / capacitance
            assert 0.7 <= ratio <= 1.3, f"{launch} launch, {edge}: {ratio:.3f} of the written capacitance"


@pytest.mark.xfail(strict=True, reason="elt_mux2 S has a positive and a negative unate timing group; OpenSTA "
                   "writes two IOPATH S X entries without COND and read_sdf puts one of them on both arcs, so "
                   "the fall launch reads back 9.5 ps off")
def test_the_sdf_of_the_fall_launch_reads_back_within_a_picosecond(chain):
    """The chain's fall launch timed again from its own SDF lands within 1 ps."""
    assert chain.result["read_back"]["rise"] <= 1 * PICO
    assert chain.result["read_back"]["fall"] <= 1 * PICO


# ---------------------------------------------------------------------------
# recorded states
# ---------------------------------------------------------------------------

def test_the_mux2_states_are_those_of_its_liberty_comments(eq1):
    """recorded reads the A0 and S arcs and scalars of elt_mux2 as the comments state them."""
    record = paths.recorded(eq1, "elt_mux2")
    assert record.output == "X"
    for pin in ("A0", "S"):
        assert record.arcs[pin] == MUX2_ARCS[pin]
        assert record.scalars[pin] == MUX2_SCALARS[pin]
    assert record.capacitance["S"]["rise"] == written(eq1, "elt_mux2", "S", "rise_capacitance")


@pytest.mark.parametrize("old, new, reason", [
    ("cell_rise A1=1 S=0 rise", "cell_rise A1=high S=0 rise", "not PIN=0 or PIN=1"),
    ("cell_rise A1=1 S=0 rise", "cell_rise A1=1 S=0 up", "unread state"),
    ("slowest at the reference point: cell_rise A1=1", "slowest at the ref point: cell_rise A1=1",
     "no slowest state"),
    ("state rise A1=0 S=0, fall A1=0 S=0", "state rise A1=0 S=0 fall A1=0 S=0", "no capacitance state"),
], ids=["level", "edge", "no slowest", "no scalar state"])
def test_a_garbled_state_comment_fails(eq1, tmp_path, old, new, reason):
    """A state comment that cannot be read raises, never an empty state."""
    text = eq1.read_text()
    assert text.count(old) == 1
    garbled = tmp_path / "mlp_eq1_tt.lib"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(PathError, match=reason):
        paths.recorded(garbled, "elt_mux2")


def test_a_missing_library_or_cell_fails(eq1, tmp_path):
    """recorded on an absent file or an absent cell raises."""
    with pytest.raises(PathError, match="absent.lib"):
        paths.recorded(tmp_path / "absent.lib", "elt_mux2")
    with pytest.raises(PathError):
        paths.recorded(eq1, "elt_absent")


# ---------------------------------------------------------------------------
# designs and netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("paths_absent.toml", "No such file"),
    ("paths_garbled.toml", "paths_garbled.toml"),
    ("paths_no_reason.toml", "wire_reason"),
    ("paths_one_end.toml", "both start and end"),
], ids=["missing", "garbled", "no wire reason", "start without end"])
def test_a_broken_design_file_fails(cases, name, reason):
    """designs refuses a missing, garbled or incomplete paths file."""
    with pytest.raises(PathError, match=reason):
        paths.designs(cases / name)


def test_a_wire_length_that_is_not_a_number_fails(cases):
    """designs refuses a NaN wire length."""
    with pytest.raises(PathError, match="finite"):
        paths.designs(cases / "paths_nan_wire.toml")


def test_two_nets_that_clean_up_to_one_name_fail(eq1, tmp_path):
    """read_netlist names the clash when two escaped nets become the same plain name."""
    design = tmp_path / "clash.v"
    design.write_text("module clash (a, y);\n    input a;\n    output y;\n    wire \\1a , \\1b ;\n"
                      "    elt_inv_x1 u1 (.A(a), .Y(\\1a ));\n    elt_inv_x1 u2 (.A(\\1a ), .Y(\\1b ));\n"
                      "    elt_inv_x1 u3 (.A(\\1b ), .Y(y));\nendmodule\n")
    with pytest.raises(PathError, match="two nets are named"):
        paths.read_netlist(design, eq1, "clash", tmp_path)


def test_an_undriven_net_fails(eq1, cases, tmp_path):
    """read_netlist refuses a design whose net has no driver."""
    with pytest.raises(PathError, match="paths_undriven"):
        paths.read_netlist(cases / "paths_undriven.v", eq1, "paths_undriven", tmp_path)


def test_escaped_names_become_plain(eq1, cases, tmp_path):
    """Instances named from a digit or a dollar and a net named from a digit get plain names."""
    netlist = paths.read_netlist(cases / "paths_escaped_names.v", eq1, "paths_escaped_names", tmp_path)
    assert len(netlist.instances) == 2 and len(netlist.nets) == 3
    names = list(netlist.instances) + list(netlist.nets)
    names += [net for instance in netlist.instances.values() for net in instance.pins.values()]
    assert all(re.fullmatch(r"[A-Za-z]\w*", name) for name in names), names
    assert "\\" not in netlist.verilog() and "$" not in netlist.verilog()


def test_a_wrong_kit_is_refused(capsys):
    """The made-up kit nokit fails to open, and mlp path on it exits 2."""
    with pytest.raises(kits.KitError, match="nokit"):
        kits.Kit.open("nokit")
    assert cli.main(["path", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# verdicts
# ---------------------------------------------------------------------------

def verdict_result(read_back_fall: float = 0.2 * PICO, alone_table: float = 50 * PICO) -> dict:
    """One design in one method, every check passing unless told."""
    stage = {"instance": "u1", "cell": "elt_inv_x1", "pin": "A", "error": 0.01}
    launch = {"sta": 1.01e-9, "spice": 1e-9, "error": 0.01, "passed": True, "stages": [stage], "kept_error": 0.02}
    alone = {"launch": "rise", "instance": "u1", "table": alone_table, "alone": 50 * PICO,
             "table_error": alone_table / (50 * PICO) - 1.0, "passed": paths.stage_bound(alone_table, 50 * PICO),
             "load_part": 1 * PICO}
    variant = {"rise": {"error": 0.0}, "fall": {"error": 0.0}}
    return {"design": "chain", "method": "eq1", "launches": {"rise": launch, "fall": dict(launch)},
            "read_back": {"rise": 0.1 * PICO, "fall": read_back_fall}, "alone": [alone],
            "variants": {"window": variant, "chain": variant}}


def test_an_sdf_read_back_off_fails_unless_its_row_is_pending():
    """1.5 ps read back fails, and with study:format:sdf pending it is a listed miss."""
    assert paths.verdicts(verdict_result(), set())[1] == []

    lines, failures = paths.verdicts(verdict_result(read_back_fall=1.5 * PICO), set())
    assert failures == ["chain eq1 fall: SDF read back 1.5 ps off"]

    lines, failures = paths.verdicts(verdict_result(read_back_fall=1.5 * PICO), {paths.SDF_ROW})
    assert failures == []
    assert any("SDF read back fall: 1.5 ps" in line and "MISS, pending study:format:sdf" in line for line in lines)


def test_a_stage_alone_off_its_tables_fails():
    """A stage alone 10 ps off a 50 ps table fails the design."""
    _, failures = paths.verdicts(verdict_result(alone_table=60 * PICO), {paths.SDF_ROW})
    assert len(failures) == 1 and "u1 alone" in failures[0], failures


# ---------------------------------------------------------------------------
# designs a method's library cannot link
# ---------------------------------------------------------------------------

def test_a_design_that_needs_a_left_out_cell_is_not_linked():
    """The chain needs ebufn_1, which the extracted library leaves out; the mapped design uses what it holds."""
    found = paths.designs()
    assert paths.unlinked(found["chain"], "extracted", "tt") == ["sky130_fd_sc_hd__ebufn_1"]
    for method in ("plain", "eq1"):
        assert paths.unlinked(found["chain"], method, "tt") == []
    assert paths.unlinked(found["mapped"], "extracted", "tt") == []
