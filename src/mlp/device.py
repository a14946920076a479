# ---------------------------------------------------------------------------
# device.py : drain current, gate charge and area capacitance
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from mlp import bins, kit as kits, scheduler, spice, store

MEASURE_SOURCES = [Path(__file__).with_name(name) for name in ("device.py", "measure.py", "spice.py")]
NFET = "sky130_fd_pr__nfet_01v8"
NODES = ("d", "g", "s", "b")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")      # plain numbers in um and um2, the kit sets scale=1u
PROBES = ["vd#branch", "vg#branch"]

# gate ramp and runs
GATE_DELAY = 50e-12           # ramp starts here, after a settled operating point
GATE_RAMP = 100e-12
CHARGE_STOP = 0.5e-9          # first stop of the charge run
CURRENT_STOP = 0.1e-9         # constant terminals, so any stop gives the operating point
# A step of a twentieth of the ramp reads the charge 0.1 % high; a hundredth is within 0.02 % of
# a step 50 times finer.
STEPS_PER_RAMP = 100
STEPS_PER_RUN = 100

# area capacitance devices
# W = 10 um lies inside the widest W bin of nfet_01v8 (7 to 1010 um), so that narrow-width terms stay
# small. Both lengths lie in the bin of L = 0.15 um (0.15 to 0.18 um), so that both devices take the
# same card. The second is held 5 nm under the bin edge, clear of the 1 nm by which ngspice widens it.
AREA_WIDTH = 10.0
AREA_LENGTHS = (0.15, 0.175)
REFERENCE_LENGTH = 0.15

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CAPACITOR_VALUE = re.compile(rf"({NUMBER})([fpnum]?)", re.I)


class DeviceError(RuntimeError):
    """A device that cannot be read or whose runs failed; no figure is given for it."""


# ---------------------------------------------------------------------------
# device lines
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    lines: list[str]
    geometry: dict[str, float]
    capacitance: float        # sum of the C lines (F)


def _number(text: str, what: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise DeviceError(f"{what}: {text!r} is not a plain number")
    return float(text)


def _transistor(words: list[str], line: str) -> dict[str, float]:
    positional = [word for word in words if "=" not in word]
    assignments = words[len(positional):]
    if any("=" not in word for word in assignments):
        raise DeviceError(f"parameters before the model or nodes after it: {line}")
    if len(positional) != 6:
        raise DeviceError(f"expected X name, nodes {' '.join(NODES)} and {NFET}: {line}")
    nodes, model = positional[1:5], positional[5]
    if tuple(node.lower() for node in nodes) != NODES:
        raise DeviceError(f"nodes {' '.join(nodes)} are not {' '.join(NODES)}: {line}")
    if model.lower() != NFET:
        raise DeviceError(f"model {model} is not {NFET}: {line}")
    geometry: dict[str, float] = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        key = key.lower()
        if key not in GEOMETRY:
            raise DeviceError(f"parameter {key!r} not among {', '.join(GEOMETRY)}: {line}")
        if key in geometry:
            raise DeviceError(f"parameter {key!r} given twice: {line}")
        geometry[key] = _number(value, f"{key} of {words[0]}")
    for key in ("w", "l"):
        if key not in geometry:
            raise DeviceError(f"no {key}= on {words[0]}: {line}")
        if geometry[key] <= 0.0:
            raise DeviceError(f"{key} of {words[0]} is not positive: {line}")
    return geometry


def _capacitor(words: list[str], line: str) -> float:
    if len(words) != 4:
        raise DeviceError(f"expected C name, two nodes and a value: {line}")
    ends = [node.lower() for node in words[1:3]]
    if any(node not in NODES for node in ends) or ends[0] == ends[1]:
        raise DeviceError(f"capacitor nodes {' '.join(words[1:3])} are not two of {' '.join(NODES)}: {line}")
    match = CAPACITOR_VALUE.fullmatch(words[3])
    if not match:
        raise DeviceError(f"capacitor value {words[3]!r} not understood: {line}")
    value = float(match.group(1)) * kits.PREFIX[match.group(2).lower()]
    # a correction of the gate's overlap to its drawn edge may be negative
    if value == 0.0 or (value < 0.0 and sorted(ends) not in (["d", "g"], ["g", "s"])):
        raise DeviceError(f"capacitor value is not positive, nor a correction from the gate: {line}")
    return value


def parse(name: str, lines: list[str] | str) -> Device:
    """One nfet_01v8 X line on nodes d g s b, with optional C lines between those nodes.

    A C line from the gate to the drain or the source may be negative, as split's correction of the
    overlap to a drawn edge shorter than W.
    """
    if isinstance(lines, str):
        lines = lines.splitlines()
    if not re.fullmatch(r"\w[\w.-]*", name):
        raise DeviceError(f"device name {name!r} is not a plain word")
    kept: list[str] = []
    names: set[str] = set()
    geometry = None
    capacitance = 0.0
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        element = words[0].lower()
        if element in names:
            raise DeviceError(f"{name}: element {words[0]} given twice")
        names.add(element)
        if element.startswith("x"):
            if geometry is not None:
                raise DeviceError(f"{name}: more than one X line")
            geometry = _transistor(words, line)
        elif element.startswith("c"):
            capacitance += _capacitor(words, line)
        else:
            raise DeviceError(f"{name}: only X and C lines are taken: {line}")
        kept.append(line)
    if geometry is None:
        raise DeviceError(f"{name}: no {NFET} X line")
    return Device(name, kept, geometry, capacitance)


def model_bin(kit: kits.Kit, width: float, length: float) -> str:
    """The nfet_01v8 bin that holds W and L (micrometres) by the project's bin table."""
    found = bins.table_bin(bins.read_bins(kit, NFET), width, length)
    if found is None:
        raise DeviceError(f"W = {width} um, L = {length} um lies outside every bin of {NFET}")
    return found.name


# ---------------------------------------------------------------------------
# decks and jobs
# ---------------------------------------------------------------------------

# terminal levels of each figure: (start, end) of the drain, gate and source, in units of VDD
LEVELS = {
    "drain_current":  {"drain": (1, 1), "gate": (1, 1), "source": (0, 0)},
    "gate_charge":    {"drain": (0, 0), "gate": (0, 1), "source": (0, 0)},
    "drain_overlap":  {"drain": (0, 1), "gate": (0, 0), "source": (0, 0)},
    "source_overlap": {"drain": (0, 0), "gate": (0, 0), "source": (0, 1)},
}
SOURCES = {"drain": "vd", "gate": "vg", "source": "vs"}


def _pulses(figure: str, vdd: float) -> dict[str, str]:
    """Pulse parameters of each terminal source for one figure's point."""
    if figure not in LEVELS:
        raise DeviceError(f"unknown device figure {figure!r}")
    return {terminal: " ".join(f"{value:.6g}" for value in (start * vdd, end * vdd, GATE_DELAY, GATE_RAMP,
                                                             GATE_RAMP, 1.0, 2.0))
            for terminal, (start, end) in LEVELS[figure].items()}


def deck(corner: kits.Corner, device: Device, figure: str, section: str) -> str:
    return spice.render("device.sp", name=device.name, corner=corner.name, figure=figure, section=section,
                        temp=corner.temp, device="\n".join(device.lines), **_pulses(figure, corner.vdd),
                        **spice.OPTIONS)


def point(corner: kits.Corner, device: Device, figure: str, section: str) -> spice.Point:
    # Every point sets every source, because alters stay on the loaded circuit for the next point.
    alters = [f"alter @{SOURCES[terminal]}[pulse] = [ {pulse} ]"
              for terminal, pulse in _pulses(figure, corner.vdd).items()]
    if figure == "drain_current":
        stop, tmax = CURRENT_STOP, CURRENT_STOP / STEPS_PER_RUN
    else:
        stop, tmax = CHARGE_STOP, min(GATE_RAMP / STEPS_PER_RAMP, CHARGE_STOP / STEPS_PER_RUN)
    settle = {"figure": figure, "vdd": corner.vdd, "ramp_start": GATE_DELAY, "ramp": GATE_RAMP,
              "drain": "vd#branch", "gate": "vg#branch"}
    return spice.Point(label=figure, alters=alters, stop=stop, tmax=tmax, settle=settle,
                       deck=deck(corner, device, figure, section))


def _run(kit: kits.Kit, corner_name: str, devices: list[Device], figures: tuple[str, ...], build: Path,
         engine: scheduler.Engine) -> dict[str, dict]:
    """Figures of every device from one job each. A failed point raises."""
    corner = kits.corner(corner_name)
    section = "\n".join(kit.section_lines(corner_name))
    engine_key = store.engine_digest(MEASURE_SOURCES, "device")
    build = Path(build)
    jobs = []
    for device in devices:
        points = []
        for figure in figures:
            entry = point(corner, device, figure, section)
            entry.key = store.point_key(entry.deck, build, engine_key, entry.identity)
            points.append(entry)
        jobs.append(spice.Job(f"device/{corner_name}/{device.name}", points[0].deck, points, "device", PROBES))
    results, failed = engine.run(jobs)
    if failed:
        raise DeviceError(f"{len(failed)} failed device runs: " + "; ".join(sorted(failed.values())))

    decks = build / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    table = {}
    for device, job in zip(devices, jobs):
        entry = {"decks": {}}
        for figure, run in zip(figures, job.points):
            result = results.get(run.key)
            if result is None or figure not in result:
                raise DeviceError(f"{device.name}: no {figure} in the result of {run.key[:16]}")
            path = decks / f"{run.key[:16]}.sp"
            path.write_text(run.deck)
            entry[figure] = result[figure]
            entry["decks"][figure] = str(path)
        table[device.name] = entry
    return table


# ---------------------------------------------------------------------------
# device table, overlap and area capacitance
# ---------------------------------------------------------------------------

def device_table(kit: kits.Kit, corner_name: str, devices: dict[str, list[str] | str], build: Path,
                 engine: scheduler.Engine) -> dict[str, dict]:
    """Drain current at VGS = VDS = VDD and full-swing gate charge of each named device."""
    parsed = [parse(name, lines) for name, lines in devices.items()]
    return _run(kit, corner_name, parsed, ("drain_current", "gate_charge"), build, engine)


def device_figures(kit: kits.Kit, corner_name: str, name: str, lines: list[str] | str, build: Path,
                   engine: scheduler.Engine) -> dict:
    return device_table(kit, corner_name, {name: lines}, build, engine)[name]


def area_capacitance(kit: kits.Kit, corner_name: str, build: Path, engine: scheduler.Engine) -> dict:
    """Gate charge per unit area and volt of nfet_01v8 over a full swing, from two lengths at one W.

    The per-width overlap and fringe charge is the same on both devices and drops out of the difference.
    """
    reference = model_bin(kit, AREA_WIDTH, REFERENCE_LENGTH)
    for length in AREA_LENGTHS:
        taken = model_bin(kit, AREA_WIDTH, length)
        if taken != reference:
            raise DeviceError(f"L = {length} um takes bin {taken}, not {reference} of L = {REFERENCE_LENGTH} um")
    short, long = AREA_LENGTHS

    devices = [parse(f"area_l{index}", f"Xarea d g s b {NFET} w={AREA_WIDTH:g} l={length:g}")
               for index, length in enumerate(AREA_LENGTHS)]
    table = _run(kit, corner_name, devices, ("gate_charge",), build, engine)
    charges = [table[device.name]["gate_charge"] for device in devices]
    vdd = kits.corner(corner_name).vdd
    capacitance = (charges[1] - charges[0]) / (vdd * AREA_WIDTH * (long - short))
    if capacitance <= 0.0:
        raise DeviceError(f"gate charge does not grow with L: {charges[0]:.6g} C at L = {short} um, "
                          f"{charges[1]:.6g} C at L = {long} um")
    return {"capacitance": capacitance, "width": AREA_WIDTH, "lengths": list(AREA_LENGTHS), "bin": reference,
            "charges": charges,
            "charge_per_area": [charge / (AREA_WIDTH * length) for charge, length in zip(charges, AREA_LENGTHS)],
            "decks": [table[device.name]["decks"]["gate_charge"] for device in devices]}


# ---------------------------------------------------------------------------
# overlap per length and the terminal benches
# ---------------------------------------------------------------------------

OVERLAP_FIGURES = ("drain_overlap", "source_overlap")
BENCH_BOUND = 0.01            # split's charge on each terminal against a device of the drawn edge
DRIVE_BOUND = 0.01            # split's drain current against eq1fit's


def drive_verdict(split: float, eq1fit: float, bound: float | None = None) -> tuple[float, bool]:
    """Split's DC drive against eq1fit's: the error and whether it lies within the bound."""
    bound = DRIVE_BOUND if bound is None else bound
    if not eq1fit > 0.0 or not split > 0.0:
        raise DeviceError(f"drain currents {split:.4g} A (split) and {eq1fit:.4g} A (eq1fit) must be positive")
    error = split / eq1fit - 1.0
    return error, abs(error) <= bound


def overlap_per_length(kit: kits.Kit, corner_name: str, lines: list[str] | str, build: Path,
                       engine: scheduler.Engine) -> dict:
    """Gate charge per um of W and per volt as the drain, then the source, rises with the gate at 0 V.

    Taken on the device itself, so that the figure is that of its own bin.
    """
    parsed = parse("overlap", lines)
    if parsed.capacitance:
        raise DeviceError("the overlap is taken on a bare device, with no C line")
    table = _run(kit, corner_name, [parsed], OVERLAP_FIGURES, build, engine)["overlap"]
    scale = parsed.geometry["w"] * kits.corner(corner_name).vdd
    return {"drain": table["drain_overlap"] / scale, "source": table["source_overlap"] / scale,
            "decks": table["decks"]}


def bench_verdicts(split: dict, references: dict, rest_charge: float, bound: float | None = None) -> dict:
    """Split's charge on each terminal against a plain device whose W is that terminal's drawn edge.

    `split` and `references` hold the drain_overlap and source_overlap charges (C). The split model's
    area capacitor runs from the gate to the source, so its charge (C x VDD) is taken off the source
    bench first.
    """
    bound = BENCH_BOUND if bound is None else bound
    verdicts = {}
    for figure, terminal in zip(OVERLAP_FIGURES, ("drain", "source")):
        if figure not in split or figure not in references:
            raise DeviceError(f"no {figure} charge for the {terminal} bench")
        reference = references[figure]
        if not reference > 0.0:
            raise DeviceError(f"the {terminal} bench's reference charge {reference:.4g} C is not positive")
        ours = split[figure] - (rest_charge if terminal == "source" else 0.0)
        error = ours / reference - 1.0
        verdicts[terminal] = {"split": ours, "reference": reference, "error": error,
                              "passed": abs(error) <= bound}
    return verdicts


def terminal_benches(kit: kits.Kit, corner_name: str, split_lines: list[str] | str, rest: float,
                     edges: dict[str, float], length: float, build: Path, engine: scheduler.Engine) -> dict:
    """The drain and source benches of the split device against devices of W = each drawn edge."""
    devices = {"split": parse("split", split_lines)}
    for terminal in ("drain", "source"):
        devices[f"edge_{terminal}"] = parse(f"edge_{terminal}",
                                            f"X{terminal} d g s b {NFET} w={edges[terminal]:.6f} l={length:.6f}")
    table = _run(kit, corner_name, list(devices.values()), OVERLAP_FIGURES, build, engine)
    references = {"drain_overlap": table["edge_drain"]["drain_overlap"],
                  "source_overlap": table["edge_source"]["source_overlap"]}
    verdicts = bench_verdicts(table["split"], references, rest * kits.corner(corner_name).vdd)
    for terminal in ("drain", "source"):
        verdicts[terminal]["edge"] = edges[terminal]
    return verdicts
