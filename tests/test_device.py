# ---------------------------------------------------------------------------
# test_device.py : device testbench, area capacitance and device lines
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mlp import device, kit as kits, measure, scheduler, spice, store
from mlp.device import DeviceError
from mlp.measure import MeasureError

EPSILON_OXIDE = 3.9 * 8.854e-12      # F/m
GEOMETRY = "w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82"
RECT = f"X1 d g s b sky130_fd_pr__nfet_01v8 {GEOMETRY}"
SPLIT_CAPACITANCE = 5e-15            # F
RERUN_BOUND = 0.005                  # device figures against the batch run
SPLIT_CURRENT_BOUND = 0.01
SPLIT_CHARGE_BOUND = 0.001           # share of C times VDD
AREA_LOW, AREA_HIGH = 0.65, 0.90     # area capacitance over Cox
RERUN_LINE = re.compile(r"^\s*(drain_current|gate_charge)\s*=\s*([-+0-9.eE]+)", re.M)


def oxide_capacitance(kit) -> float:
    """Cox in F per square micrometre from the kit's nominal thin-oxide thickness."""
    text = (kit.model_library.parent / "continuous" / "models_global.spice").read_text()
    match = re.search(r"sw_tox_lv_nom\s*=\s*([0-9.Ee+-]+)", text)
    assert match, "sw_tox_lv_nom not found in models_global.spice"
    return EPSILON_OXIDE / float(match.group(1)) / 1e12


@pytest.fixture(scope="module")
def area(kit, folder, engine):
    return device.area_capacitance(kit, "tt", folder, engine)


@pytest.fixture(scope="module")
def table(kit, folder, engine):
    devices = {"rect": [RECT], "split": [RECT, f"Csplit g s {SPLIT_CAPACITANCE:g}"]}
    return device.device_table(kit, "tt", devices, folder, engine)


# ---------------------------------------------------------------------------
# area capacitance against Cox
# ---------------------------------------------------------------------------

def test_area_capacitance_against_oxide_capacitance(kit, area):
    # Inversion capacitance is below Cox (poly depletion and the depth of the inversion charge), and
    # little charge is taken below VTH, about a quarter of the 1.8 V swing. The ratio measured at tt
    # is 0.750, so the bound of 0.65 to 0.90 fails for twice or half of it.
    cox = oxide_capacitance(kit)
    ratio = area["capacitance"] / cox
    print(f"area capacitance {area['capacitance'] * 1e15:.4f} fF/um2 at W = {area['width']} um, "
          f"L = {area['lengths']} um ({area['bin']}); Cox {cox * 1e15:.4f} fF/um2; ratio {ratio:.4f}")
    assert cox * 1e15 == pytest.approx(8.325, abs=0.001)
    assert AREA_LOW < ratio < AREA_HIGH


def test_single_device_carries_overlap_charge(kit, area):
    # overlap and fringe charge put the short device above the area figure
    single = area["charge_per_area"][0] / kits.corner("tt").vdd
    print(f"single device {single * 1e15:.4f} fF/um2, area {area['capacitance'] * 1e15:.4f} fF/um2")
    assert single > area["capacitance"]
    assert area["charges"][1] > area["charges"][0]


def test_area_lengths_share_the_bin_of_the_reference_length(kit):
    reference = device.model_bin(kit, device.AREA_WIDTH, device.REFERENCE_LENGTH)
    assert [device.model_bin(kit, device.AREA_WIDTH, length) for length in device.AREA_LENGTHS] == \
        [reference, reference]


def test_area_bin_taken_by_ngspice(kit, cases, tmp_path):
    text = (cases / "device_area_bins.sp").read_text()
    short, long = device.AREA_LENGTHS
    fields = {"library": kit.model_library, "width": device.AREA_WIDTH, "short": short, "long": long}
    for name, value in fields.items():
        text = text.replace("{" + name + "}", str(value))
    output = batch(text, tmp_path / "device_area_bins.sp")
    taken = dict(re.findall(r"^\s*model\s+(xshort|xlong):(\S+)\s*$", output, re.M))
    reference = device.model_bin(kit, device.AREA_WIDTH, device.REFERENCE_LENGTH)
    assert taken == {"xshort": reference, "xlong": reference}


@pytest.mark.parametrize("lengths, message", [((0.15, 0.1811), "takes bin nshort_model.7"),
                                              ((0.1489, 0.17), "outside every bin")])
def test_area_lengths_across_a_bin_edge_refused(kit, folder, engine, monkeypatch, lengths, message):
    monkeypatch.setattr(device, "AREA_LENGTHS", lengths)
    runs = len(engine.stats)
    with pytest.raises(DeviceError, match=message):
        device.area_capacitance(kit, "tt", folder, engine)
    assert len(engine.stats) == runs


# ---------------------------------------------------------------------------
# second simulation of one device
# ---------------------------------------------------------------------------

def batch(text: str, path) -> str:
    """Output of a separate ngspice run of one deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "-n", path.name], cwd=path.parent, capture_output=True, text=True,
                             timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out on {path}")
    assert run.returncode == 0, f"ngspice failed ({run.returncode}) on {path}:\n{run.stderr[-2000:]}"
    return run.stdout


def batch_figures(kit, cases, folder) -> dict[str, float]:
    text = (cases / "device_rerun.sp").read_text()
    assert GEOMETRY in text, "device_rerun.sp holds another device than RECT"
    output = batch(text.replace("{library}", str(kit.model_library)), folder / "device_rerun.sp")
    found = {name: float(value) for name, value in RERUN_LINE.findall(output)}
    assert set(found) == {"drain_current", "gate_charge"}, f"ngspice printed {sorted(found)} in {folder}"
    return found


def test_figures_against_batch_run(kit, cases, table, tmp_path):
    rerun = batch_figures(kit, cases, tmp_path)
    # the branch current of a source runs from + through it, so the device's is its negative
    for name in ("drain_current", "gate_charge"):
        ours, theirs = table["rect"][name], -rerun[name]
        print(f"{name}: testbench {ours:.6g}, batch run {theirs:.6g}, {100 * (ours - theirs) / theirs:+.4f} %")
        assert theirs > 0.0
        assert abs(ours - theirs) <= RERUN_BOUND * theirs


OVERLAP_LINE = re.compile(r"^\s*(drain_overlap|source_overlap)\s*=\s*([-+0-9.eE]+)", re.M)


def test_overlap_against_batch_run(kit, cases, folder, engine, tmp_path):
    # A rising terminal draws charge out of the gate, which the gate source's branch current carries
    # with a positive sign. The separate run uses its own ramp and step, so it is held to 0.5 %.
    text = (cases / "device_overlap_rerun.sp").read_text()
    assert GEOMETRY in text, "device_overlap_rerun.sp holds another device than RECT"
    output = batch(text.replace("{library}", str(kit.model_library)), tmp_path / "device_overlap_rerun.sp")
    rerun = {name: float(value) for name, value in OVERLAP_LINE.findall(output)}
    assert set(rerun) == {"drain_overlap", "source_overlap"}, f"ngspice printed {sorted(rerun)}"
    ours = device.overlap_per_length(kit, "tt", [RECT], folder, engine)
    scale = 0.65 * kits.corner("tt").vdd
    for terminal in ("drain", "source"):
        theirs = rerun[f"{terminal}_overlap"] / scale
        print(f"{terminal}: {ours[terminal] * 1e15:.5f} fF/um, batch run {theirs * 1e15:.5f} fF/um")
        assert theirs > 0.0
        assert abs(ours[terminal] - theirs) <= RERUN_BOUND * theirs


def test_overlap_refuses_a_device_with_a_capacitor(kit, folder, engine):
    with pytest.raises(DeviceError, match="bare device"):
        device.overlap_per_length(kit, "tt", [RECT, "Cextra g s 1f"], folder, engine)


def test_negative_correction_from_the_gate_is_read(kit):
    parsed = device.parse("split", [RECT, "Crest g s 3f", "Cdrain g d -1f", "Csource s g -0.5f"])
    assert parsed.capacitance == pytest.approx(1.5e-15)


# ---------------------------------------------------------------------------
# terminal bench verdicts
# ---------------------------------------------------------------------------

REFERENCES = {"drain_overlap": 0.4e-15, "source_overlap": 1.0e-15}
REST_CHARGE = 0.6e-15


@pytest.mark.parametrize("terminal, share, passed", [
    ("drain", 1.0099, True), ("drain", 1.0101, False), ("drain", 0.9901, True), ("drain", 0.9899, False),
    ("source", 1.0099, True), ("source", 1.0101, False), ("source", 0.9901, True), ("source", 0.9899, False),
])
def test_bench_bound_at_one_percent(terminal, share, passed):
    figure = f"{terminal}_overlap"
    split = dict(REFERENCES)
    split[figure] = REFERENCES[figure] * share
    split["source_overlap"] += REST_CHARGE
    verdicts = device.bench_verdicts(split, REFERENCES, REST_CHARGE)
    assert verdicts[terminal]["passed"] == passed
    assert verdicts[terminal]["error"] == pytest.approx(share - 1.0, abs=1e-9)
    other = "source" if terminal == "drain" else "drain"
    assert verdicts[other]["passed"] and verdicts[other]["error"] == pytest.approx(0.0, abs=1e-12)


def test_bench_takes_the_area_capacitor_off_the_source_only():
    # 0.4 + 1.0 + 0.6 fC by hand: the drain bench sees none of the area capacitor
    split = {"drain_overlap": 0.4e-15, "source_overlap": 1.6e-15}
    verdicts = device.bench_verdicts(split, REFERENCES, REST_CHARGE)
    assert verdicts["drain"]["split"] == pytest.approx(0.4e-15)
    assert verdicts["source"]["split"] == pytest.approx(1.0e-15)
    assert verdicts["drain"]["passed"] and verdicts["source"]["passed"]
    # the same charges with the terminals exchanged fail both benches
    exchanged = {"drain_overlap": 1.0e-15, "source_overlap": 0.4e-15 + REST_CHARGE}
    verdicts = device.bench_verdicts(exchanged, REFERENCES, REST_CHARGE)
    assert not verdicts["drain"]["passed"] and not verdicts["source"]["passed"]


@pytest.mark.parametrize("split, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_drive_bound_at_one_percent(split, passed):
    error, verdict = device.drive_verdict(split * 700e-6, 700e-6)
    assert verdict == passed
    assert error == pytest.approx(split - 1.0, abs=1e-9)


@pytest.mark.parametrize("split, eq1fit", [(700e-6, 0.0), (0.0, 700e-6), (700e-6, float("nan"))],
                         ids=["zero-eq1fit", "zero-split", "nan"])
def test_drive_without_a_current_fails(split, eq1fit):
    with pytest.raises(DeviceError, match="must be positive"):
        device.drive_verdict(split, eq1fit)


@pytest.mark.parametrize("split, references, message", [
    ({"drain_overlap": 0.4e-15}, REFERENCES, "no source_overlap charge"),
    ({"drain_overlap": 0.4e-15, "source_overlap": 1.6e-15}, {"drain_overlap": 0.0, "source_overlap": 1e-15},
     "reference charge 0 C is not positive"),
], ids=["missing", "zero-reference"])
def test_bench_without_its_figures_fails(split, references, message):
    with pytest.raises(DeviceError, match=message):
        device.bench_verdicts(split, references, REST_CHARGE)


def test_split_capacitor_adds_c_times_vdd_only_to_the_charge(table):
    rect, split = table["rect"], table["split"]
    added = split["gate_charge"] - rect["gate_charge"]
    expected = SPLIT_CAPACITANCE * kits.corner("tt").vdd
    print(f"drain current {rect['drain_current']:.6g} and {split['drain_current']:.6g} A; "
          f"charge added {added:.6g} C against C*VDD {expected:.6g} C")
    assert abs(split["drain_current"] - rect["drain_current"]) <= SPLIT_CURRENT_BOUND * rect["drain_current"]
    assert abs(added - expected) <= SPLIT_CHARGE_BOUND * expected


def test_decks_written_and_cached(kit, folder, engine, table):
    for figure, path in table["rect"]["decks"].items():
        text = Path(path).read_text()
        assert text.startswith(f"* device bench rect tt {figure}")
        assert ".lib" not in text
    runs = len(engine.stats)
    again = device.device_figures(kit, "tt", "rect", [RECT], folder, engine)
    assert len(engine.stats) == runs
    assert again["gate_charge"] == table["rect"]["gate_charge"]


def test_point_order_does_not_matter(kit, table, tmp_path):
    # Alters stay on the loaded circuit, so the charge point is run first here on a fresh cache.
    fresh = scheduler.Engine(tmp_path / "run", store.Cache(tmp_path / "cache"), 1)
    parsed = device.parse("rect", [RECT])
    reversed_run = device._run(kit, "tt", [parsed], ("gate_charge", "drain_current"), tmp_path, fresh)["rect"]
    for name in ("drain_current", "gate_charge"):
        assert reversed_run[name] == pytest.approx(table["rect"][name], rel=1e-6)


# ---------------------------------------------------------------------------
# refused devices and failed runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lines, message", [
    (["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l="], "not a plain number"),
    (["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.65u l=0.15"], "not a plain number"),
    (["X1 d g s b sky130_fd_pr__nfet_01v8 l=0.15"], "no w="),
    (["X1 d g s b sky130_fd_pr__nfet_01v8 w=0 l=0.15"], "not positive"),
    (["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2"], "'m' not among"),
    (["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 w=0.65 l=0.15"], "given twice"),
    (["X1 d g s b sky130_fd_pr__pfet_01v8 w=0.65 l=0.15"], "is not sky130_fd_pr__nfet_01v8"),
    (["X1 d g s b w=0.65 sky130_fd_pr__nfet_01v8 l=0.15"], "before the model"),
    (["M1 d g s b nshort_model l=0.15 w=0.65"], "only X and C lines"),
    ([RECT, RECT.replace("X1", "X2")], "more than one X line"),
    ([RECT, RECT], "given twice"),
    (["Csplit g s 5f"], "no sky130_fd_pr__nfet_01v8 X line"),
    ([RECT, "Csplit g s"], "two nodes and a value"),
    ([RECT, "Csplit g s 5meg"], "not understood"),
    ([RECT, "Csplit d s -5f"], "not positive, nor a correction"),
    ([RECT, "Csplit b g -5f"], "not positive, nor a correction"),
    ([RECT, "Csplit g d 0"], "not positive, nor a correction"),
    ([RECT, "Csplit g g 5f"], "are not two of"),
    ([RECT, "Csplit g x 5f"], "are not two of"),
], ids=["empty-value", "unit-suffix", "no-width", "zero-width", "multiplier", "twice", "pfet", "order",
        "m-element", "two-x", "same-name", "no-x", "c-no-value", "c-meg", "c-negative-d-s", "c-negative-b-g",
        "c-zero", "c-one-node",
        "c-unknown-node"])
def test_garbled_device_refused(kit, folder, engine, lines, message):
    runs = len(engine.stats)
    with pytest.raises(DeviceError, match=message):
        device.device_figures(kit, "tt", "garbled", lines, folder, engine)
    assert len(engine.stats) == runs


@pytest.mark.parametrize("line", [
    "X1 d g s sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 d g s0 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 d s g b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
], ids=["three-nodes", "unknown-node", "swapped-nodes"])
def test_missing_node_refused(kit, folder, engine, line):
    with pytest.raises(DeviceError, match="nodes"):
        device.device_figures(kit, "tt", "nodes", [line], folder, engine)


def test_run_refused_by_ngspice_fails(kit, folder, engine):
    # W = 0.2 um lies below every W bin of nfet_01v8, so ngspice finds no model
    with pytest.raises(DeviceError, match="failed device runs.*circuit load"):
        device.device_figures(kit, "tt", "no_bin", ["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.2 l=0.15"],
                              folder, engine)


# ---------------------------------------------------------------------------
# settle rule on made waveforms
# ---------------------------------------------------------------------------

STOP = 1e-9
TIME = np.linspace(0.0, STOP, 1001)
SETTLE = {"figure": "gate_charge", "vdd": 1.8, "ramp_start": 0.05e-9, "ramp": 0.1e-9,
          "drain": "vd#branch", "gate": "vg#branch"}


def charge_waves(change: float) -> dict:
    """Gate current of 1 uA over the ramp and a tail over the last tenth moving the charge by `change`."""
    step = TIME[1] - TIME[0]
    ramp = (TIME >= 0.05e-9 - 1e-15) & (TIME <= 0.15e-9 + 1e-15)
    start = int(np.searchsorted(TIME, 0.05e-9 - 1e-15))
    tenth = int(np.searchsorted(TIME, 0.9 * STOP - 1e-15))
    current = np.where(ramp, 1e-6, 0.0)
    before = np.trapezoid(current[start:tenth + 1], TIME[start:tenth + 1])
    # tail level c solves c * 0.1 STOP = change * (before + c * step / 2 + c * 0.1 STOP)
    tail = change * before / (0.1 * STOP - change * (step / 2.0 + 0.1 * STOP))
    current[tenth:] = tail
    return {"time": TIME, "vg#branch": -current, "vd#branch": np.zeros_like(TIME)}


@pytest.mark.parametrize("change, settled", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True),
                                             (-1.01e-3, False)])
def test_charge_settle_rule_at_a_tenth_of_a_percent(change, settled):
    result = measure.device(charge_waves(change), SETTLE)
    assert (result is not None) == settled
    if settled:
        assert result["gate_charge"] == pytest.approx(1e-6 * 0.1e-9, rel=0.01)


@pytest.mark.parametrize("change, settled", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True),
                                             (-1.01e-3, False)])
def test_current_settle_rule_at_a_tenth_of_a_percent(change, settled):
    # drain current rising or falling linearly so that it moves by `change` over the last tenth
    current = 1e-4 * (1.0 - change * (STOP - TIME) / (0.1 * STOP))
    waves = {"time": TIME, "vd#branch": -current, "vg#branch": np.zeros_like(TIME)}
    result = measure.device(waves, dict(SETTLE, figure="drain_current"))
    assert (result is not None) == settled
    if settled:
        assert result["drain_current"] == pytest.approx(1e-4)


def test_charge_run_ending_inside_the_ramp_asks_for_more():
    short = TIME[TIME <= 0.16e-9]
    waves = {"time": short, "vg#branch": -np.full_like(short, 1e-6), "vd#branch": np.zeros_like(short)}
    assert measure.device(waves, SETTLE) is None


@pytest.mark.parametrize("figure, sign", [("drain_overlap", 1.0), ("source_overlap", 1.0),
                                          ("gate_charge", -1.0)])
def test_overlap_charge_sign_on_made_waveforms(figure, sign):
    # 1 uA over the 0.1 ns ramp in the gate source's branch, positive for charge drawn out of the gate
    waves = charge_waves(0.0)
    waves["vg#branch"] = -sign * waves["vg#branch"]
    result = measure.device(waves, dict(SETTLE, figure=figure))
    assert result[figure] == pytest.approx(1e-6 * 0.1e-9, rel=0.01)
    waves["vg#branch"] = -waves["vg#branch"]
    with pytest.raises(MeasureError, match="not positive"):
        measure.device(waves, dict(SETTLE, figure=figure))


@pytest.mark.parametrize("figure", ["gate_charge", "drain_current", "drain_overlap", "source_overlap"])
def test_zero_figure_raises(figure):
    waves = {"time": TIME, "vg#branch": np.zeros_like(TIME), "vd#branch": np.zeros_like(TIME)}
    with pytest.raises(MeasureError, match="not positive"):
        measure.device(waves, dict(SETTLE, figure=figure))


def test_unknown_figure_raises():
    waves = {"time": TIME, "vg#branch": np.zeros_like(TIME), "vd#branch": np.zeros_like(TIME)}
    with pytest.raises(MeasureError, match="unknown device figure"):
        measure.device(waves, dict(SETTLE, figure="leakage"))
