# ---------------------------------------------------------------------------
# study.py : verdict against split, enclosed-gate cost, twins against the kit
# ---------------------------------------------------------------------------
"""The study's analysis of what `mlp study` wrote.

Every figure is read from the per-cell Liberty files of the study build, the
files that signoff and OpenSTA read. The measurement files give only the
structure (pins, timing groups and edges as written) and the Miller parts,
which Liberty does not carry. A table or figure that split has and another
method lacks, an unread or garbled file, or a cell missing from one method
fails the study with a message.

An error against a reference is (value - reference) / max(|reference|, floor),
with the floors of the specification's bounds: 2 ps on delay and slew and
0.05 fF on capacitance. The worst figure is the one furthest past those bounds
(5 % or the floor, whichever is larger), so that a sub-picosecond shift of a
delay near zero is not taken for a large error.
"""
from __future__ import annotations

import bisect
import hashlib
import json
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from mlp import cells, char, disable, kit as kits, liberty, mapping
from mlp.tables import TableError, bilinear, read_scalars, read_table

REFERENCE = "split"
ELT_METHODS = cells.METHODS
TWIN_METHODS = ("plain", "extracted")
CLASSES = ("capacitance", "receiver", "delay", "slew", "fanout")
TIME_FLOOR = 2e-12        # s, the 2 ps of the midpoint sweep's bound
CAP_FLOOR = 0.05e-15      # F, the 0.05 fF of the capacitance playback's bound
BOUND = 0.05              # the 5 % of both bounds
TIE = 0.005               # medians within the capacitance rerun's 0.5 % tie
FANOUT = 4                # copies of its own pin that a cell drives in the fanout delay
CLEAR = 10                # cost ratios need both delays at least this many floors from zero
HISTOGRAM_EDGES = [float(edge) for edge in range(-40, 42, 2)]    # %, 2 % bins; under and over counted apart
TREND = 0.05              # a part of the kit gap under 5 points is not named
KIT_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class StudyError(RuntimeError):
    """A figure that the study cannot read or compare; it fails the study."""


# ---------------------------------------------------------------------------
# reading one cell's figures
# ---------------------------------------------------------------------------

def point(value: float) -> float:
    """An index value as a key: the same grid value read from two files compares equal."""
    return float(f"{value:.6g}")


def figure_class(group: str) -> str:
    if group.startswith("receiver_capacitance"):
        return "receiver"
    if group.endswith("_capacitance"):
        return "capacitance"
    if group.startswith("cell_"):
        return "delay"
    if group.endswith("_transition"):
        return "slew"
    if group.startswith("fanout_"):
        return "fanout"
    raise StudyError(f"no figure class for Liberty group {group!r}")


def group_edge(group: str) -> str:
    """The edge a group is of: the output's for delay and slew, the input's for capacitance."""
    for edge in ("rise", "fall"):
        if group.startswith(f"{edge}_") or group.endswith(f"_{edge}"):
            return edge
    raise StudyError(f"no edge in Liberty group {group!r}")


@dataclass
class CellFigures:
    """One cell in one method, as its per-cell Liberty holds it."""
    cell: str
    method: str
    twin: str
    output: str
    path: Path
    scalars: dict          # pin -> {rise_capacitance, fall_capacitance} in Liberty units
    tables: dict           # (pin, sense, kind, group) -> {(slew, load): value} in Liberty units
    axes: dict             # (pin, sense, kind, group) -> (index_1, index_2, rows) as written
    miller: dict           # (pin, edge) -> Miller part, settled, in Liberty units
    reference: tuple       # (input_net_transition, total_output_net_capacitance)
    left_out_arcs: dict = field(default_factory=dict)     # kind -> reason, arcs that no written library holds

    @property
    def inputs(self) -> list[str]:
        return sorted(pin for pin in self.scalars if pin != self.output)


def read_cell(build: Path, corner_name: str, method: str, cell: str, kit: kits.Kit,
              verdicts: dict | None = None) -> CellFigures:
    """Every written figure of one cell and method; a missing or garbled file fails."""
    path = liberty.cell_file(Path(build) / "libs", corner_name, method, cell)
    if not path.is_file():
        raise StudyError(f"{cell} {method}: no per-cell Liberty at {path}")
    try:
        measured = char.read(Path(build), corner_name, method, cell)
        kinds = disable.left_kinds(kit, Path(build), corner_name, measured, verdicts)
        data = disable.without(measured, kinds)
    except (char.CharError, disable.DisableError, kits.KitError, KeyError) as error:
        raise StudyError(f"{cell} {method}: measurements not read: {error}") from error
    try:
        written = read_scalars(path, cell)
        scalars = {}
        for pin in data["pins"]:
            figures = written.get(pin, {})
            missing = [key for key in ("rise_capacitance", "fall_capacitance") if key not in figures]
            if missing:
                raise StudyError(f"{path}: pin {pin} of {cell} has no {', '.join(missing)}")
            scalars[pin] = {key: figures[key] for key in ("rise_capacitance", "fall_capacitance")}
        tables, axes = {}, {}
        for pin, timings in data["arcs"].items():
            for timing in timings:
                for group in timing["tables"]:
                    key = (pin, timing["sense"], timing["kind"], group)
                    index_1, index_2, rows = read_table(path, cell, pin, group, timing["sense"],
                                                                 timing["kind"])
                    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                        raise StudyError(f"{path}: {cell} {pin} {group} has {len(rows)} rows for "
                                         f"{len(index_1)} x {len(index_2)} indices")
                    axes[key] = (index_1, index_2, rows)
                    tables[key] = {(point(slew), point(load)): rows[i][j]
                                   for i, slew in enumerate(index_1) for j, load in enumerate(index_2)}
    except TableError as error:
        raise StudyError(str(error)) from error
    miller = {(pin, edge): figures[edge]["miller_settled"]
              for pin, figures in data["pins"].items() for edge in ("rise", "fall") if "miller_settled" in figures[edge]}
    reference = (point(data["reference"]["input_net_transition"]),
                 point(data["reference"]["total_output_net_capacitance"]))
    return CellFigures(cell, method, data["twin"], data["output"], path, scalars, tables, axes, miller, reference,
                       dict(kinds))


def fanout_delays(figures: CellFigures) -> dict:
    """cell_rise and cell_fall of every timing group at the reference slew into FANOUT copies of the
    related pin's own capacitance of the same edge, interpolated in the written table as OpenSTA does."""
    found = {}
    slew = figures.reference[0]
    for key, (index_1, index_2, rows) in sorted(figures.axes.items()):
        pin, sense, kind, group = key
        if figure_class(group) != "delay" or pin not in figures.scalars:
            continue
        edge = group_edge(group)
        load = FANOUT * figures.scalars[pin][f"{edge}_capacitance"]
        try:
            found[(pin, sense, kind, f"fanout_{edge}")] = {(slew, point(load)): bilinear(
                index_1, index_2, rows, slew, load)}
        except TableError as error:
            raise StudyError(f"{figures.path}: {group} of pin {pin} at {FANOUT} x its own {edge} capacitance: "
                             f"{error}") from error
    return found


# ---------------------------------------------------------------------------
# errors against a reference
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Error:
    cell: str
    pin: str
    where: str             # the timing group and point, or the scalar's name
    kind: str              # a figure class
    edge: str
    value: float
    reference: float
    error: float           # signed share of the reference
    excess: float = 0.0    # |value - reference| over the bound, 5 % or the floor


def relative(value: float, reference: float, floor: float) -> float:
    """Signed error of `value` against `reference`, over the larger of |reference| and `floor`."""
    for name, number in (("value", value), ("reference", reference)):
        if not math.isfinite(number):
            raise StudyError(f"{name} {number} is not a finite number")
    return (value - reference) / max(abs(reference), floor)


def error(cell: str, pin: str, where: str, kind: str, edge: str, value: float, reference: float,
          floor: float) -> Error:
    return Error(cell, pin, where, kind, edge, value, reference, relative(value, reference, floor),
                 abs(value - reference) / max(BOUND * abs(reference), floor))


def floors(header: kits.Header) -> dict[str, float]:
    """The floors in the Liberty's own units."""
    time_floor, cap_floor = TIME_FLOOR / header.time_scale, CAP_FLOOR / header.cap_scale
    return {"capacitance": cap_floor, "receiver": cap_floor, "delay": time_floor, "slew": time_floor,
            "fanout": time_floor}


def compare(ours: CellFigures, reference: CellFigures, floor: dict[str, float], points: dict | None = None
            ) -> list[Error]:
    """Every figure of the reference against the same figure of `ours`, at `points[key]` where given,
    else at every grid point that both hold."""
    found = []
    where = f"{ours.cell}: {ours.method} against {reference.method}"
    for pin, figures in reference.scalars.items():
        if pin not in ours.scalars:
            raise StudyError(f"{where}: {ours.method} has no pin {pin}")
        for key, value in figures.items():
            found.append(error(ours.cell, pin, key, "capacitance", group_edge(key), ours.scalars[pin][key], value,
                               floor["capacitance"]))
    for key, table in reference.tables.items():
        pin, sense, kind, group = key
        if key not in ours.tables:
            raise StudyError(f"{where}: {ours.method} has no {group} table of pin {pin} ({sense}, {kind})")
        other = ours.tables[key]
        chosen = points[key] if points is not None and key in points else table
        common = [at for at in table if at in chosen and at in other]
        if not common:
            raise StudyError(f"{where}: {group} of pin {pin} ({sense}, {kind}) shares no grid point")
        kind_of = figure_class(group)
        for at in common:
            found.append(error(ours.cell, pin, f"{sense} {kind} {group} at {at[0]:g} ns, {at[1]:g} pF", kind_of,
                               group_edge(group), other[at], table[at], floor[kind_of]))

    # each method's fanout delay sits at its own load, four times its own pin capacitance
    theirs, mine = fanout_delays(reference), fanout_delays(ours)
    for key, table in theirs.items():
        pin, sense, kind, group = key
        if key not in mine:
            raise StudyError(f"{where}: {ours.method} has no {group} of pin {pin} ({sense}, {kind})")
        [(at, value)] = table.items()
        [(own, other)] = mine[key].items()
        found.append(error(ours.cell, pin, f"{sense} {kind} {group} at {at[0]:g} ns into {own[1]:g} pF "
                           f"(split {at[1]:g} pF)", "fanout", group_edge(group), other, value, floor["fanout"]))
    return found


def shared_points(figures: list[CellFigures]) -> dict:
    """Per table, the grid points that every method holds, so that every method is judged on the same points."""
    first, *rest = figures
    return {key: {at for at in table if all(at in other.tables.get(key, {}) for other in rest)}
            for key, table in first.tables.items()}


@dataclass
class Summary:
    count: int
    median: float          # median of |error|
    signed: float          # median of the signed error
    worst: Error           # furthest past the bound

    def line(self) -> str:
        return (f"{self.count} figures, median |error| {self.median:.2%}, signed median {self.signed:+.2%}, "
                f"worst {self.worst.error:+.2%} ({self.worst.cell} {self.worst.pin} {self.worst.where})")


def summarise(errors: list[Error]) -> Summary:
    if not errors:
        raise StudyError("no figures to summarise")
    worst = max(errors, key=lambda item: (item.excess, abs(item.error)))
    return Summary(len(errors), statistics.median(abs(item.error) for item in errors),
                   statistics.median(item.error for item in errors), worst)


def nearest(medians: dict[str, float], tie: float = TIE) -> list[str]:
    """The methods of least median |error|; every method within `tie` of the least is tied with it."""
    if not medians:
        raise StudyError("no method to pick from")
    least = min(medians.values())
    return sorted(method for method, value in medians.items() if value - least <= tie)


def histogram(values: list[float], edges: list[float]) -> tuple[list[int], int, int]:
    """Counts per bin (edges[i] <= value < edges[i + 1]), and the counts under the first and at or over the last."""
    if len(edges) < 2 or any(upper <= lower for lower, upper in zip(edges, edges[1:])):
        raise StudyError(f"histogram edges must rise: {edges}")
    counts = [0] * (len(edges) - 1)
    under = over = 0
    for value in values:
        if not math.isfinite(value):
            raise StudyError(f"histogram value {value} is not a finite number")
        if value < edges[0]:
            under += 1
        elif value >= edges[-1]:
            over += 1
        else:
            counts[bisect.bisect_right(edges, value) - 1] += 1
    return counts, under, over


# ---------------------------------------------------------------------------
# the verdict
# ---------------------------------------------------------------------------

@dataclass
class Verdict:
    errors: dict           # method -> [Error]
    summaries: dict        # class -> method -> Summary
    nearest: dict          # class -> [methods]
    per_pin: dict          # (cell, pin) -> class -> [methods nearest there]

    def changes(self) -> list[tuple[str, str, str, list[str]]]:
        """(cell, pin, class, nearest there) wherever no method nearest there is nearest over all cells."""
        return [(cell, pin, kind, methods) for (cell, pin), picks in sorted(self.per_pin.items())
                for kind, methods in picks.items() if not set(methods) & set(self.nearest[kind])]


def verdict(figures: dict, floor: dict[str, float], methods=ELT_METHODS) -> Verdict:
    """Each method's errors against split over every ELT cell and pin that split has, every method on the
    same grid points."""
    others = [method for method in methods if method != REFERENCE]
    errors = {method: [] for method in others}
    for cell, reference in figures[REFERENCE].items():
        for method in others:
            if cell not in figures[method]:
                raise StudyError(f"{cell}: no figures in method {method}")
        points = shared_points([reference] + [figures[method][cell] for method in others])
        for method in others:
            errors[method] += compare(figures[method][cell], reference, floor, points)
    summaries = {kind: {method: summarise([item for item in errors[method] if item.kind == kind]) for method in others}
                 for kind in CLASSES}
    picks = {kind: nearest({method: summary.median for method, summary in summaries[kind].items()})
             for kind in CLASSES}
    per_pin: dict = {}
    for cell, reference in figures[REFERENCE].items():
        for pin in sorted(reference.scalars):
            per_pin[(cell, pin)] = {}
            for kind in CLASSES:
                medians = {}
                for method in others:
                    chosen = [abs(item.error) for item in errors[method]
                              if item.cell == cell and item.pin == pin and item.kind == kind]
                    if chosen:
                        medians[method] = statistics.median(chosen)
                if medians:
                    per_pin[(cell, pin)][kind] = nearest(medians)
    return Verdict(errors, summaries, picks, per_pin)


# ---------------------------------------------------------------------------
# the enclosed-gate cost and the twins against the kit
# ---------------------------------------------------------------------------

def at_reference(figures: CellFigures, key: tuple) -> float:
    table = figures.tables[key]
    if figures.reference not in table:
        raise StudyError(f"{figures.path}: {key[3]} of pin {key[0]} has no entry at the reference point "
                         f"{figures.reference}")
    return table[figures.reference]


@dataclass
class Cost:
    cell: str
    twin: str
    pin: str
    capacitance: dict      # edge -> (ELT, twin, ratio)
    delay: dict            # (sense, kind, group) -> (ELT at reference, twin at reference, median ratio, points, left)


def cost(elt: CellFigures, twin: CellFigures, floor: float) -> list[Cost]:
    """An ELT cell's input capacitance and delay against its twin's, per input pin. The delay ratio is the
    median over the grid points both hold where both delays lie CLEAR floors or more from zero."""
    found = []
    for pin in elt.inputs:
        figures = elt.scalars[pin]
        if pin not in twin.scalars:
            raise StudyError(f"{elt.cell}: twin {twin.cell} ({twin.method}) has no pin {pin}")
        capacitance = {}
        for edge in ("rise", "fall"):
            ours, theirs = figures[f"{edge}_capacitance"], twin.scalars[pin][f"{edge}_capacitance"]
            if theirs <= 0:
                raise StudyError(f"{twin.path}: {edge}_capacitance of {pin} is {theirs}, not positive")
            capacitance[edge] = (ours, theirs, ours / theirs)
        delay = {}
        for key in sorted(elt.tables):
            if key[0] != pin or figure_class(key[3]) != "delay":
                continue
            if key not in twin.tables:
                raise StudyError(f"{elt.cell}: twin {twin.cell} ({twin.method}) has no {key[3]} of pin {pin} "
                                 f"({key[1]}, {key[2]})")
            common = [at for at in elt.tables[key] if at in twin.tables[key]]
            clear = [at for at in common
                     if min(abs(elt.tables[key][at]), abs(twin.tables[key][at])) >= CLEAR * floor]
            if not clear:
                raise StudyError(f"{elt.cell}: {key[3]} of pin {pin} shares no grid point clear of zero with "
                                 f"{twin.cell}")
            ratios = [elt.tables[key][at] / twin.tables[key][at] for at in clear]
            delay[key[1:]] = (at_reference(elt, key), at_reference(twin, key), statistics.median(ratios),
                              len(clear), len(common) - len(clear))
        found.append(Cost(elt.cell, twin.cell, pin, capacitance, delay))
    return found


@dataclass
class KitMap:
    twin: str
    method: str
    key: tuple             # (pin, sense, kind, group)
    slews: list
    loads: list
    errors: list           # rows over slews, columns over loads

    @property
    def edge(self) -> str:
        return group_edge(self.key[3])

    def trend(self) -> tuple[float, float]:
        """Median error over the slews at the smallest and at the largest load."""
        return (statistics.median(row[0] for row in self.errors), statistics.median(row[-1] for row in self.errors))


def kit_maps(twin: CellFigures, kit_liberty: Path, floor: float) -> list[KitMap]:
    """The twin's delay and slew tables against the kit's, at the kit's own index."""
    found = []
    for key in sorted(twin.tables):
        pin, sense, kind, group = key
        if group not in KIT_GROUPS:
            continue
        try:
            slews, loads, rows = read_table(kit_liberty, twin.cell, pin, group, sense, kind)
        except TableError as error:
            raise StudyError(f"kit table of {twin.cell}: {error}") from error
        ours = twin.tables[key]
        errors = []
        for i, slew in enumerate(slews):
            row = []
            for j, load in enumerate(loads):
                at = (point(slew), point(load))
                if at not in ours:
                    raise StudyError(f"{twin.path}: {group} of pin {pin} ({sense}, {kind}) has no entry at the kit's "
                                     f"point {slew:g} ns, {load:g} pF")
                row.append(relative(ours[at], rows[i][j], floor))
            errors.append(row)
        found.append(KitMap(twin.cell, twin.method, key, slews, loads, errors))
    if not found:
        raise StudyError(f"{twin.path}: {twin.cell} has no delay or slew table to compare with the kit")
    return found


def edge_summary(maps: list[KitMap], edge: str, figure: str) -> dict:
    """Median |error| and signed median of every entry of one output edge's delay or slew tables, the
    drive part (the error at the largest load) and the self-load part (smallest-load error less it)."""
    chosen = [item for item in maps if item.edge == edge and figure_class(item.key[3]) == figure]
    if not chosen:
        raise StudyError(f"no {edge} {figure} tables among the kit maps")
    values = [value for item in chosen for row in item.errors for value in row]
    small = statistics.median(item.trend()[0] for item in chosen)
    large = statistics.median(item.trend()[1] for item in chosen)
    return {"median_abs": statistics.median(abs(value) for value in values), "median": statistics.median(values),
            "smallest_load": small, "largest_load": large, "cause": cause(small, large)}


def cause(small: float, large: float, trend: float = TREND) -> str:
    """The two parts of a kit gap: a drive difference holds at every load, a self-load difference fades with load."""
    parts = []
    if abs(large) > trend:
        parts.append(f"drive {large:+.0%} ({'slower' if large > 0 else 'faster'} than the kit at the largest load)")
    if abs(small - large) > trend:
        parts.append(f"self-load {small - large:+.0%} (at the smallest load, on top of the drive part)")
    return ", ".join(parts) if parts else "within 5 points at both ends of the load axis"


def kit_pin_capacitance(twin: CellFigures, kit_liberty: Path, floor: float) -> dict:
    """The twin's rise and fall capacitance against the kit's, per pin; where the kit gives a pin its
    capacitance alone (a three-state output), both edges are held to that."""
    try:
        kit = read_scalars(kit_liberty, twin.cell)
    except TableError as error:
        raise StudyError(f"kit pin capacitance of {twin.cell}: {error}") from error
    found = {}
    for pin, figures in sorted(twin.scalars.items()):
        for key, value in figures.items():
            theirs = kit.get(pin, {}).get(key, kit.get(pin, {}).get("capacitance"))
            if theirs is None:
                raise StudyError(f"{kit_liberty}: pin {pin} of {twin.cell} has no {key} and no capacitance")
            found[(pin, key)] = (value, theirs, relative(value, theirs, floor))
    return found


# ---------------------------------------------------------------------------
# images
# ---------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(figure, path: Path) -> Path:
    """The figure as a PNG of 64 colours, small enough to commit."""
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    return path


def histogram_png(method: str, errors: list[Error], path: Path) -> Path:
    """One panel per figure class: the method's errors against split, in % of split."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, len(CLASSES), figsize=(13, 2.8), dpi=72)
    width = HISTOGRAM_EDGES[1] - HISTOGRAM_EDGES[0]
    for axis, kind in zip(axes, CLASSES):
        values = [item.error * 100 for item in errors if item.kind == kind]
        counts, under, over = histogram(values, HISTOGRAM_EDGES)
        axis.bar(HISTOGRAM_EDGES[:-1], counts, width=width, align="edge", color="#4477aa")
        axis.set_title(f"{kind}: {len(values)} figures" + (f", {under} under, {over} over" if under or over else ""),
                       fontsize=8)
        axis.set_xlabel(f"{method} against split (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    _save(figure, path)
    pyplot.close(figure)
    return path


def map_png(twin: str, maps: list[KitMap], path: Path) -> Path:
    """Each delay and slew table of one twin against the kit, plain and extracted, as a map over slew and load."""
    pyplot = _pyplot()
    rows = sorted({(item.key[0], item.key[1], item.key[2]) for item in maps})
    methods = [method for method in TWIN_METHODS if any(item.method == method for item in maps)]
    columns = [(method, group) for method in methods for group in KIT_GROUPS]
    figure, axes = pyplot.subplots(len(rows), len(columns), figsize=(1.35 * len(columns), 1.45 * len(rows) + 0.5),
                                   dpi=100, squeeze=False)
    lookup = {(item.method, item.key[:3], item.key[3]): item for item in maps}
    for r, arc in enumerate(rows):
        for c, (method, group) in enumerate(columns):
            axis = axes[r][c]
            axis.set_xticks([])
            axis.set_yticks([])
            item = lookup.get((method, arc, group))
            if item is None:
                axis.set_axis_off()
                continue
            values = [[value * 100 for value in row] for row in item.errors]
            axis.imshow(values, cmap="RdBu_r", vmin=-60, vmax=60, origin="lower")
            for i, row in enumerate(values):
                for j, value in enumerate(row):
                    axis.text(j, i, f"{value:.0f}", ha="center", va="center", fontsize=4.5)
            if r == 0:
                axis.set_title(f"{method}\n{group}", fontsize=6)
            if c == 0:
                axis.set_ylabel(f"{arc[0]} {arc[1]}\n{arc[2]}\nslew up", fontsize=5)
            if r == len(rows) - 1:
                axis.set_xlabel("load right", fontsize=5)
    figure.suptitle(f"{twin} against the kit's table (%), over the kit's 7 slews and 7 loads", fontsize=7)
    figure.tight_layout()
    _save(figure, path)
    pyplot.close(figure)
    return path


# ---------------------------------------------------------------------------
# the whole study
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    problems: list         # misses that fail the study: (what, reason)
    standing: list         # misses that stand on signoff/pending: (what, reason)
    report: Path | None
    images: list

    @property
    def failed(self) -> bool:
        return bool(self.problems)

    def lines(self) -> list[str]:
        lines = [f"study report: {self.report}" if self.report else "study report: not written"]
        lines += [f"  figure: {path}" for path in self.images]
        lines.append(f"\nmisses that fail the study ({len(self.problems)}):")
        lines += [f"  {what}: {reason}" for what, reason in self.problems] or ["  none"]
        lines.append(f"\nmisses that stand on signoff/pending ({len(self.standing)}):")
        lines += [f"  {what}: {reason}" for what, reason in self.standing] or ["  none"]
        return lines


SIGNOFF_RECORD = "signoff/study-run.txt"      # in the build: what make signoff-study recorded
TIMING_RECORD = "study-timing.json"           # in the build: the last run from an empty cache


def run(kit: kits.Kit, build: Path, corner_name: str, study: dict, failures: dict, report_dir: Path,
        command: str, commit: str, timing: dict) -> Outcome:
    """Read every cell and method of the study build, compare, draw and write the report."""
    build = Path(build)
    header = kits.read_header(kit.liberty(corner_name))
    floor = floors(header)
    problems: list = [(f"{cell} {method}", reason) for (method, cell), reason in sorted(failures.items())]
    standing: list = []
    verdicts: dict = {}

    # every per-cell file, and who is in each method's library
    figures: dict = {method: {} for method in study}
    for method, names in study.items():
        for name in names:
            if (method, name) in failures:
                continue
            try:
                figures[method][name] = read_cell(build, corner_name, method, name, kit, verdicts)
            except StudyError as error:
                problems.append((f"{name} {method}", str(error)))
        library = build / "lib" / corner_name / "library" / f"mlp_{method}_{corner_name}.lib"
        if (method, "library") in failures:
            continue
        try:
            held = set(mapping.library_cells(library))
        except (kits.KitError, mapping.MappingError) as error:
            problems.append((f"{method} library", str(error)))
            continue
        known = cells.left_out(method, corner_name)
        for name in figures[method]:
            if name in held:
                continue
            if name in known:
                standing.append((f"{name} {method}", f"left out of {library.name}: {known[name]}"))
            else:
                problems.append((f"{name} {method}", f"left out of {library.name} (a midpoint-sweep miss at the "
                                                     "grid budget, printed above)"))
    for method in study:
        for name, item in figures[method].items():
            for kind, reason in item.left_out_arcs.items():
                standing.append((f"{name} {method} {kind}", f"left out of every written library: {reason}"))

    # the verdict over the ELT cells that every method holds
    elt_methods = [method for method in ELT_METHODS if method in study]
    names = sorted({name for method in elt_methods for name in study[method]})
    common = [name for name in names if all(name in figures[method] for method in elt_methods)]
    for name in names:
        if name not in common:
            absent = [method for method in elt_methods if name not in figures[method]]
            problems.append((f"{name}", f"absent from {', '.join(absent)}, so left out of the verdict"))
    result = None
    if REFERENCE in elt_methods and common:
        try:
            result = verdict({method: {name: figures[method][name] for name in common} for method in elt_methods},
                             floor, elt_methods)
        except StudyError as error:
            problems.append(("verdict", str(error)))

    # the enclosed-gate cost against both twins, and the twins against the kit
    costs: dict = {}
    for twin_method in TWIN_METHODS:
        for method in elt_methods:
            for name in common:
                elt = figures[method][name]
                twin = figures.get(twin_method, {}).get(elt.twin)
                if twin is None:
                    problems.append((f"{name} cost", f"no {twin_method} twin {elt.twin} to compare with"))
                    continue
                try:
                    costs[(twin_method, method, name)] = cost(elt, twin, floor["delay"])
                except StudyError as error:
                    problems.append((f"{name} {method} cost against {twin_method}", str(error)))
    maps: dict = {}
    kit_caps: dict = {}
    for method in TWIN_METHODS:
        for name, twin in figures.get(method, {}).items():
            try:
                maps[(method, name)] = kit_maps(twin, kit.liberty(corner_name), floor["delay"])
                kit_caps[(method, name)] = kit_pin_capacitance(twin, kit.liberty(corner_name), floor["capacitance"])
            except StudyError as error:
                problems.append((f"{name} {method} against the kit", str(error)))

    # images and the report
    report_dir = Path(report_dir)
    images = []
    try:
        if result is not None:
            for method, errors in result.errors.items():
                images.append(histogram_png(method, errors, report_dir / "study" / f"histogram_{method}.png"))
        for name in sorted({name for _, name in maps}):
            chosen = [item for (method, twin), found in maps.items() if twin == name for item in found]
            images.append(map_png(name, chosen, report_dir / "study" / f"kit_map_{name.split('__')[-1]}.png"))
    except (OSError, ValueError, StudyError) as error:
        problems.append(("figures", f"not drawn: {error!r}"))
    timing = _timing(build, timing, commit)
    record = signoff_record(build, corner_name)
    text = report_text(result, costs, maps, kit_caps, figures, elt_methods, common, problems, standing, header,
                       command, commit, corner_name, timing, record, build)
    report_dir.mkdir(parents=True, exist_ok=True)
    path = report_dir / "study.md"
    path.write_text(text)
    return Outcome(problems, standing, path, images)


def _timing(build: Path, timing: dict, commit: str) -> dict:
    """This run's characterisation figures where it started from an empty cache, else the last such run's."""
    record = build / TIMING_RECORD
    if timing.get("cold") and timing.get("points"):
        kept = {key: timing[key] for key in ("wall", "points", "busy", "workers")} | {"commit": commit}
        record.write_text(json.dumps(kept, indent=1))
        return kept | {"this_run": True}
    if record.is_file():
        try:
            return json.loads(record.read_text()) | {"this_run": False, "now": timing}
        except json.JSONDecodeError as error:
            raise StudyError(f"{record} cannot be read: {error}") from error
    return {"now": timing}


def library_hashes(build: Path, corner_name: str) -> dict[str, str]:
    folder = Path(build) / "lib" / corner_name / "library"
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.glob("*.lib"))}


def signoff_record(build: Path, corner_name: str) -> tuple[list[str], str | None] | None:
    """make signoff-study's record and, where it judged other libraries than the build holds now, why it
    cannot be quoted as this build's sign-off; None where there is no record."""
    path = Path(build) / SIGNOFF_RECORD
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    recorded = {}
    for line in lines:
        found = re.fullmatch(r"([0-9a-f]{64})\s+\S*/([\w.]+\.lib)", line.strip())
        if found:
            recorded[found.group(2)] = found.group(1)
    shown = [line for line in lines if not re.fullmatch(r"[0-9a-f]{64}\s+\S+", line.strip())]
    if not recorded:
        return shown, "the record holds no hash of the libraries it judged"
    now = library_hashes(build, corner_name)
    changed = sorted(name for name in recorded.keys() | now.keys() if recorded.get(name) != now.get(name))
    return shown, (f"the libraries differ from those it judged: {', '.join(changed)}" if changed else None)


# ---------------------------------------------------------------------------
# the report
# ---------------------------------------------------------------------------

def _methods(methods: list[str]) -> str:
    return " = ".join(methods)


def _short(name: str) -> str:
    return name.split("__")[-1]


def report_text(result: Verdict | None, costs: dict, maps: dict, kit_caps: dict, figures: dict, elt_methods: list,
                common: list, problems: list, standing: list, header: kits.Header, command: str, commit: str,
                corner_name: str, timing: dict, record, build: Path) -> str:
    floor = floors(header)
    ff = header.cap_scale / 1e-15
    ps = header.time_scale / 1e-12
    unit = {"capacitance": (ff, "fF"), "receiver": (ff, "fF"), "delay": (ps, "ps"), "slew": (ps, "ps"),
            "fanout": (ps, "ps")}
    others = [method for method in elt_methods if method != REFERENCE]
    out = ["# Enclosed-gate modelling study at " + corner_name, "",
           f"Generated by `{command}` (src/mlp/study.py) at commit {commit}, corner {corner_name}, from the "
           f"project's own ngspice runs. Every figure below is read from the per-cell Liberty files of that run's "
           f"build ({build}), and the Miller parts from its measurement files. Split is the reference, because "
           "its drive is the eq1fit device and its gate charge follows the drawn gate area and edges.", ""]
    if "points" in timing:
        ratio = timing["wall"] / (timing["busy"] / timing["workers"])
        source = ("this run, from an empty cache" if timing.get("this_run")
                  else f"the last run from an empty cache, at commit {timing['commit']}")
        out += [f"Characterisation, {source}: {timing['points']} ngspice points, {timing['busy']:.0f} busy seconds "
                f"(mean {timing['busy'] / timing['points'] * 1e3:.1f} ms a point), wall {timing['wall']:.0f} s on "
                f"{timing['workers']} workers, {ratio:.2f} times points x mean point time over the workers.", ""]
    else:
        out += ["Characterisation: no run from an empty cache is recorded for this build, so no timing is given.",
                ""]

    out += ["## 1 Verdict against split", ""]
    if result is None:
        out += ["No verdict was reached. The misses in section 5 say why.", ""]
    else:
        out += [f"The verdict covers {len(common)} ELT cells ({', '.join(common)}), every pin and every timing group "
                "as written. An error is (method - split) / max(|split|, floor), with a floor of 2 ps on delay and "
                "slew and 0.05 fF on capacitance. Every method is judged on the same grid points, those that split "
                "and every other method hold (at least the kit's 7 x 7), and each point counts once, so cells with "
                "larger grids weigh more. The fanout delay is cell_rise or cell_fall at the reference slew into "
                f"{FANOUT} times the pin's own capacitance of that edge, read from each method's own tables, so that "
                "the method's input capacitance enters the delay. Split's drive is eq1fit's by construction, so the "
                "delay and slew rows measure the distance from eq1fit's W (architecture, section 4.5). The worst "
                "figure is the one furthest past 5 % or the floor, with its difference.", "",
                "The table below gives each method in order of median absolute error within each kind of figure.", "",
                "| figures | method | n | median abs. error | signed median | worst (difference, where) |",
                "|---|---|---:|---:|---:|---|"]
        for kind in CLASSES:
            scale, name = unit[kind]
            for method in sorted(others, key=lambda item: (result.summaries[kind][item].median, item)):
                summary = result.summaries[kind][method]
                worst = summary.worst
                mark = " (nearest)" if method in result.nearest[kind] else ""
                out.append(f"| {kind} | {method}{mark} | {summary.count} | {summary.median:.2%} | "
                           f"{summary.signed:+.2%} | {worst.error:+.2%} ({(worst.value - worst.reference) * scale:+.3g} "
                           f"{name}, {worst.cell} {worst.pin} {worst.where}) |")
        out += ["", "Nearest split by least median absolute error, methods within 0.5 points of each other tied: "
                + "; ".join(f"{kind} {_methods(result.nearest[kind])}" for kind in CLASSES) + ".", ""]
        changes = result.changes()
        out += ["### 1.1 Where the order changes", "",
                f"The table below names, per cell and pin, the nearest method wherever it shares none with the "
                f"nearest over all cells ({len(changes)} of {sum(len(item) for item in result.per_pin.values())} "
                "cell, pin and figure groups). An empty entry agrees with the overall pick.", "",
                "| cell | pin | " + " | ".join(CLASSES) + " |", "|---|---|" + "---|" * len(CLASSES)]
        changed = {(cell, pin, kind): methods for cell, pin, kind, methods in changes}
        for cell, pin in sorted({(cell, pin) for cell, pin, _, _ in changes}):
            out.append(f"| {cell} | {pin} | " + " | ".join(_methods(changed.get((cell, pin, kind), []))
                                                         for kind in CLASSES) + " |")
        if not changes:
            out.append("| none | | " + " | ".join("" for _ in CLASSES) + " |")
        out += ["", "Histograms of each method's errors against split, in 2 % bins from -40 % to +40 % with the "
                "counts outside given in each panel's title: " + ", ".join(
                    f"[{method}](study/histogram_{method}.png)" for method in others) + ".", ""]

        out += ["### 1.2 Pin capacitance at the reference point", "",
                "The table below gives split's settled rise and fall capacitance and its Miller part (fF), and each "
                "method's error against it (rise / fall). The three-state output Z of elt_ebufn is measured with "
                "the driver off, and each method writes the largest of its states.", "",
                "| cell | pin | split rise | split fall | Miller rise | Miller fall | "
                + " | ".join(others) + " |", "|---|---|---:|---:|---:|---:|" + "---:|" * len(others)]
        for cell in common:
            split = figures[REFERENCE][cell]
            for pin in sorted(split.scalars):
                rise, fall = split.scalars[pin]["rise_capacitance"], split.scalars[pin]["fall_capacitance"]
                miller = [f"{split.miller[(pin, edge)] * ff:.3f}" if (pin, edge) in split.miller else "none"
                          for edge in ("rise", "fall")]
                errors = []
                for method in others:
                    theirs = figures[method][cell].scalars[pin]
                    errors.append(f"{relative(theirs['rise_capacitance'], rise, floor['capacitance']):+.1%} / "
                                  f"{relative(theirs['fall_capacitance'], fall, floor['capacitance']):+.1%}")
                out.append(f"| {cell} | {pin} | {rise * ff:.3f} | {fall * ff:.3f} | {miller[0]} | {miller[1]} | "
                           + " | ".join(errors) + " |")
        out += ["", "### 1.3 Delay at the reference point", "",
                "The table below gives split's cell_rise and cell_fall (ps) at the reference slew and load, and each "
                "method's error against it (rise / fall).", "",
                "| cell | pin | timing group | split rise | split fall | " + " | ".join(others) + " |",
                "|---|---|---|---:|---:|" + "---:|" * len(others)]
        for cell in common:
            split = figures[REFERENCE][cell]
            for arc in sorted({key[:3] for key in split.tables if figure_class(key[3]) == "delay"}):
                values = {edge: at_reference(split, arc + (f"cell_{edge}",))
                          for edge in ("rise", "fall") if arc + (f"cell_{edge}",) in split.tables}
                errors = [" / ".join(
                    f"{relative(at_reference(figures[method][cell], arc + (f'cell_{edge}',)), value, floor['delay']):+.1%}"
                    for edge, value in values.items()) for method in others]
                shown = [f"{values[edge] * ps:.1f}" if edge in values else "none" for edge in ("rise", "fall")]
                out.append(f"| {cell} | {arc[0]} | {arc[1]} {arc[2]} | {shown[0]} | {shown[1]} | "
                           + " | ".join(errors) + " |")
        out.append("")

    out += ["## 2 Enclosed-gate cost", "",
            "Each ELT cell's input pins are held against its twin's, both from the kit's SPICE (plain, a schematic "
            "like the ELT netlists) and from the netlist that `signoff extract` writes from the kit's layout "
            "(extracted, with the twin's wiring, which the ELT netlists lack until the cell layouts exist). The "
            "extracted ebufn_1 is left out of its own library (section 5).", "",
            "The table below gives the settled capacitance (fF, rise / fall) of split and both twins, with the "
            "ratios, and the ratio of every method against the plain twin.", "",
            "| cell | pin | split | plain twin | ratio | extracted twin | ratio | every method against plain |",
            "|---|---|---|---|---|---|---|---|"]
    for cell in common:
        for item in costs.get(("plain", REFERENCE, cell), []):
            extracted = next((found for found in costs.get(("extracted", REFERENCE, cell), []) if found.pin == item.pin),
                             None)
            rise, fall = item.capacitance["rise"], item.capacitance["fall"]
            every = ", ".join(
                f"{method} x{found.capacitance['rise'][2]:.2f}/{found.capacitance['fall'][2]:.2f}"
                for method in elt_methods for found in costs.get(("plain", method, cell), []) if found.pin == item.pin)
            twin_extracted = (f"{extracted.capacitance['rise'][1] * ff:.3f} / {extracted.capacitance['fall'][1] * ff:.3f}"
                              f" | x{extracted.capacitance['rise'][2]:.2f} / x{extracted.capacitance['fall'][2]:.2f}"
                              if extracted else "none | none")
            out.append(f"| {cell} | {item.pin} | {rise[0] * ff:.3f} / {fall[0] * ff:.3f} | "
                       f"{rise[1] * ff:.3f} / {fall[1] * ff:.3f} | x{rise[2]:.2f} / x{fall[2]:.2f} | "
                       f"{twin_extracted} | {every} |")
    out += ["", "The table below gives split's delay at the reference point (ps) and its ratio to each twin's, at the "
            f"reference point and as the median over the grid points both hold where both delays lie "
            f"{CLEAR * TIME_FLOOR * 1e12:g} ps or more from zero (points used, points left out).", "",
            "| cell | pin | timing group | edge | split | plain twin | ratio | median ratio | extracted twin | ratio | "
            "median ratio |", "|---|---|---|---|---:|---:|---:|---|---:|---:|---|"]
    for cell in common:
        for item in costs.get(("plain", REFERENCE, cell), []):
            extracted = next((found for found in costs.get(("extracted", REFERENCE, cell), []) if found.pin == item.pin),
                             None)
            for key, (ours, theirs, median, used, left) in item.delay.items():
                other = extracted.delay.get(key) if extracted else None
                tail = (f"{other[1] * ps:.1f} | x{other[0] / other[1]:.2f} | x{other[2]:.2f} ({other[3]}, {other[4]})"
                        if other else "none | none | none")
                out.append(f"| {cell} | {item.pin} | {key[0]} {key[1]} | {group_edge(key[2])} | {ours * ps:.1f} | "
                           f"{theirs * ps:.1f} | x{ours / theirs:.2f} | x{median:.2f} ({used}, {left}) | {tail} |")
    out.append("")

    out += ["## 3 Twins against the kit", "",
            "Each twin's delay and slew tables are held against the kit's sky130_fd_sc_hd tables at the kit's 7 "
            "slews and 7 loads, each error over the larger of the kit's magnitude and 2 ps. These are the project's "
            "own figures, not signoff's kit median. A drive difference holds at every load, while a self-load "
            "difference fades as the load grows, so each edge is split into a drive part (the median error over "
            "slews at the largest load) and a self-load part (at the smallest load, less the drive part). A part "
            "under 5 points is not named.", "",
            "The table below gives, per twin, netlist and output edge, the median absolute error of every delay and "
            "slew entry together, then the median absolute and signed error and the parts of delay and slew apart.",
            "", "| twin | netlist | edge | median abs. | delay abs. (signed) | delay parts | slew abs. (signed) | "
            "slew parts | map |", "|---|---|---|---:|---|---|---|---|---|"]
    for method, name in sorted(maps, key=lambda key: (key[1], TWIN_METHODS.index(key[0]))):
        found = maps[(method, name)]
        for edge in ("rise", "fall"):
            values = [abs(value) for item in found if item.edge == edge for row in item.errors for value in row]
            parts = {figure: edge_summary(found, edge, figure) for figure in ("delay", "slew")}
            out.append(f"| {_short(name)} | {method} | {edge} | {statistics.median(values):.1%} | "
                       + " | ".join(f"{parts[figure]['median_abs']:.1%} ({parts[figure]['median']:+.1%}) | "
                                    f"{parts[figure]['cause']}" for figure in ("delay", "slew"))
                       + f" | [map](study/kit_map_{_short(name)}.png) |")
    out += ["", "The table below gives each twin's settled pin capacitance against the kit's rise_capacitance and "
            "fall_capacitance (fF, ours, kit and error), against the goal of 10 %. The kit gives the three-state "
            "output Z of ebufn_1 one capacitance, which both edges are held to.", "",
            "| twin | netlist | pin | rise | fall |", "|---|---|---|---|---|"]
    for method, name in sorted(kit_caps, key=lambda key: (key[1], TWIN_METHODS.index(key[0]))):
        found = kit_caps[(method, name)]
        for pin in sorted({pin for pin, _ in found}):
            shown = []
            for key in ("rise_capacitance", "fall_capacitance"):
                ours, theirs, difference = found[(pin, key)]
                shown.append(f"{ours * ff:.3f}, {theirs * ff:.3f}, {difference:+.1%}"
                             + (" (past the goal)" if abs(difference) > 0.10 else ""))
            out.append(f"| {_short(name)} | {method} | {pin} | " + " | ".join(shown) + " |")
    if kit_caps:
        spread = {method: statistics.median(abs(value[2]) for (twin_method, _), found in kit_caps.items()
                                            if twin_method == method for value in found.values())
                  for method in TWIN_METHODS if any(key[0] == method for key in kit_caps)}
        kit_skew = statistics.median(found[(pin, "rise_capacitance")][1] / found[(pin, "fall_capacitance")][1] - 1
                                     for found in kit_caps.values() for pin, key in found if key == "rise_capacitance")
        own_skew = statistics.median(abs(found[(pin, "rise_capacitance")][0] / found[(pin, "fall_capacitance")][0] - 1)
                                     for found in kit_caps.values() for pin, key in found if key == "rise_capacitance")
        out += ["", "Median absolute pin-capacitance error against the kit: "
                + ", ".join(f"{method} {value:.1%}" for method, value in spread.items())
                + ". The plain netlists carry no wiring, and the extracted ones carry the layout's, so the gap between "
                f"the two rows is the twin's wiring capacitance as Magic extracts it. The kit's rise_capacitance "
                f"exceeds its fall_capacitance by a median {kit_skew:.1%} on these pins, where the settled rise and fall "
                f"charges here differ by a median {own_skew:.2%}, so part of each gap, and most of the fall side's, "
                "comes from a different measurement in the kit's characterisation, which its Liberty does not state.",
                ""]

    out += ["## 4 Sign-off of this build", ""]
    if record is None:
        out += ["`make signoff-study` has not recorded a run on this build, so this report names no sign-off.", ""]
    else:
        lines, stale = record
        if stale:
            out += [f"The record of `make signoff-study` on this build is not quoted, because {stale}. This report "
                    "names no sign-off.", ""]
        else:
            out += ["The record below gives the last line of each step of `make signoff-study` on this build, which "
                    "judged exactly the libraries that this run holds (their SHA-256 hashes agree).", "",
                    "```", *lines, "```", ""]

    out += ["## 5 Misses", "", f"Misses that fail the study ({len(problems)}):", ""]
    out += [f"- {what}: {reason}" for what, reason in problems] or ["- none"]
    out += ["", f"Misses that stand on signoff/pending ({len(standing)}):", ""]
    out += [f"- {what}: {reason}" for what, reason in standing] or ["- none"]
    out.append("")
    return "\n".join(out)
