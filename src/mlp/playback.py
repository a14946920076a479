# ---------------------------------------------------------------------------
# playback.py : written capacitance against direct runs off the grid
# ---------------------------------------------------------------------------
# Each receiver table and scalar capacitance is read back from the Liberty and
# compared, in the side state that the Liberty records, with ngspice runs of the
# transistor netlist at slews and loads that the characterisation never ran.
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import ClassVar
from pathlib import Path

from mlp import cells, char, kit as kits, scheduler, spice, store, tables
from mlp.tables import TableError, bilinear, read_scalars, read_table

BOUND = 0.05                 # share of the direct run's figure
FLOOR = 0.05e-15             # farads; the larger of the two bounds applies
PLAYBACK_STEPS_PER_RAMP = char.REFERENCE_STEPS_PER_RAMP

# Eight points per table let every committed file (41 at tt) play back in CI within a few minutes on 2 cores
# while still reaching interval middles of both axes, the first and last intervals included.
PLAYBACK_POINTS = 8

RECEIVER_PARTS = ("1", "2")


class PlaybackError(TableError):
    """A playback that cannot run; never a pass."""


# ---------------------------------------------------------------------------
# points and interpolation
# ---------------------------------------------------------------------------

def _spread(intervals: int, count: int) -> list[int]:
    """The interval of each of `count` points on an axis of `intervals` intervals, first and last included."""
    if intervals < count:
        return [min(k, intervals - 1) for k in range(count)]
    if count == 1:
        return [0]
    return [math.floor(k * (intervals - 1) / (count - 1) + 0.5) for k in range(count)]


def unseen_points(index_1: list[float], index_2: list[float],
                  count: int = PLAYBACK_POINTS) -> list[tuple[float, float]]:
    """`count` interval middles spread over both axes, each axis's first and last interval included.

    An axis with at least `count` intervals gives each point its own interval, evenly spread. An axis
    with fewer takes one interval per point in order, and its last interval takes the rest. A table with
    fewer intervals than `count` on both axes gets one point per interval of its longer axis. The rule
    depends on the index alone.
    """
    if count < 1:
        raise PlaybackError(f"{count} points per table; the playback needs one or more")
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2:
            raise PlaybackError(f"{name} has {len(index)} values; a table needs two or more per axis")
        if any(high <= low for low, high in zip(index, index[1:])):
            raise PlaybackError(f"{name} does not rise: {index}")
    count = min(count, max(len(index_1), len(index_2)) - 1)
    rows, columns = _spread(len(index_1) - 1, count), _spread(len(index_2) - 1, count)
    return [(float(f"{(index_1[i] + index_1[i + 1]) / 2.0:.7g}"),
             float(f"{(index_2[j] + index_2[j + 1]) / 2.0:.7g}")) for i, j in zip(rows, columns)]


# ---------------------------------------------------------------------------
# comparisons
# ---------------------------------------------------------------------------

@dataclass
class Playback:
    SHARE: ClassVar[float] = BOUND
    UNIT: ClassVar[str] = "fF"     # a thousandth of the Liberty unit (pF here, ns for the sweep's ps)

    cell: str
    pin: str
    table: str                 # Liberty group or attribute, with its timing group
    slew: float                # Liberty time unit
    load: float | None         # Liberty capacitance unit; None where the output is held or driven
    state: str
    written: float             # Liberty capacitance unit
    ngspice: float
    floor: float               # FLOOR in Liberty units

    @property
    def allowed(self) -> float:
        return max(self.SHARE * abs(self.ngspice), self.floor)

    @property
    def passed(self) -> bool:
        return abs(self.written - self.ngspice) <= self.allowed

    @property
    def error(self) -> float:
        if self.ngspice == 0.0:
            raise PlaybackError(f"{self.cell} {self.pin} {self.table}: the direct run gave zero")
        return (self.written - self.ngspice) / abs(self.ngspice)

    @property
    def overshoot(self) -> float:
        """How far the point is from its bound: 1 at the bound, above 1 outside it."""
        return abs(self.written - self.ngspice) / self.allowed

    def line(self) -> str:
        where = f"slew {self.slew:.7g}" + (f", load {self.load:.7g}" if self.load is not None else "")
        return (f"{'pass' if self.passed else 'FAIL'} {self.cell}/{self.pin}/{self.table} at {where} "
                f"[{self.state}]: Liberty {self.written * 1e3:.4f} {self.UNIT}, ngspice {self.ngspice * 1e3:.4f} "
                f"{self.UNIT}, {self.error * 100:+.2f} % (allowed {self.allowed * 1e3:.4f} {self.UNIT})")


def worst(found: list[Playback], group=lambda item: (item.cell, item.pin)) -> dict:
    """The comparison furthest from its bound per group (cell and pin by default); the first found wins a tie."""
    picked: dict = {}
    for item in found:
        key = group(item)
        if key not in picked or item.overshoot > picked[key].overshoot:
            picked[key] = item
    return picked


# ---------------------------------------------------------------------------
# what the Liberty records
# ---------------------------------------------------------------------------

Table = tuple[list[float], list[float], list[list[float]]]


@dataclass
class Group:
    pin: str                   # related_pin
    sense: str
    kind: str
    arc: cells.Arc
    states: list[str]          # side states in the order the comment names them
    edges: list[str]           # input edges with receiver tables
    tables: dict[str, Table] = field(default_factory=dict)     # receiver table group to index and values

    @property
    def name(self) -> str:
        return f"{self.sense}/{self.kind}"


@dataclass
class Written:
    index_1: list[float]
    index_2: list[float]
    groups: list[Group]
    states: dict[str, dict[str, str]]        # pin, edge, state of its rise or fall capacitance
    scalars: dict[str, dict[str, float]]     # pin, capacitance, rise_capacitance and fall_capacitance


def _group(cell: cells.Cell, timing: tables.Timing, where: str) -> Group:
    """One timing group checked against the cell's arc of the same pin, timing_type and sense."""
    if timing.related_pin is None or timing.sense is None:
        raise PlaybackError(f"{where}: a timing group without related_pin or timing_sense")
    where = f"{where} {timing.where}"
    if timing.pin != cell.output:
        raise PlaybackError(f"{where}: held by pin {timing.pin}, not by the output {cell.output}")
    arc = next((arc for arc in cell.arcs if arc.pin == timing.related_pin and arc.kind == timing.kind), None)
    if arc is None:
        raise PlaybackError(f"{where}: the cell has no such arc")
    senses = dict(char.sense_groups(arc))
    if timing.sense not in senses:
        raise PlaybackError(f"{where}: the arc's timing groups are {', '.join(senses)}")

    # side states from the comment, the cell's own in that sense
    try:
        states = tables.side_states(timing)
    except TableError as error:
        raise PlaybackError(f"{where}: {error}") from error
    own = [state.label for state in senses[timing.sense]]
    if len(set(states)) != len(states) or sorted(states) != sorted(own):
        raise PlaybackError(f"{where}: records side states {', '.join(states)}; the arc has {', '.join(own)}")

    # receiver tables, both parts on each edge that the arc runs
    names = [name for name, _ in timing.tables if name.startswith("receiver_capacitance")]
    edges = [edge for edge in char.EDGES
             if all(f"receiver_capacitance{part}_{edge}" in names for part in RECEIVER_PARTS)]
    paired = [f"receiver_capacitance{part}_{edge}" for edge in edges for part in RECEIVER_PARTS]
    if sorted(names) != sorted(paired) or sorted(edges) != sorted(arc.edges):
        raise PlaybackError(f"{where}: holds {len(names)} receiver tables ({', '.join(names) or 'none'}) where "
                            f"the arc runs {' and '.join(arc.edges)}, two tables an edge")
    return Group(timing.related_pin, timing.sense, timing.kind, arc, states, edges)


def written(library: Path, cell: cells.Cell) -> Written:
    """The grid, timing groups, side states and scalar states that the Liberty records for the cell."""
    where = f"{library}: {cell.name}"
    try:
        pins = tables.pins(library, cell.name)
        timings = tables.timing_groups(library, cell.name)
        scalars = read_scalars(library, cell.name)
    except TableError as error:
        raise PlaybackError(str(error)) from error

    # timing groups, every arc of the cell less the kinds that the Liberty says it left out
    left_out = set()
    if cell.output in pins:
        left_out = {match.group(1) for comment in tables.COMMENT.findall(pins[cell.output].own)
                    if (match := re.match(r"\s*(\w+) arcs left out:", comment))}
    groups = [_group(cell, timing, where) for timing in timings]
    found = [(group.pin, group.sense, group.kind) for group in groups]
    expected = [(arc.pin, sense, arc.kind) for arc in cell.arcs if arc.kind not in left_out
                for sense, _ in char.sense_groups(arc)]
    doubled = sorted({key for key in found if found.count(key) > 1})
    if doubled:
        raise PlaybackError(f"{where}: more than one timing group of {doubled}")
    if sorted(found) != sorted(expected):
        missing, extra = sorted(set(expected) - set(found)), sorted(set(found) - set(expected))
        raise PlaybackError(f"{where}: {len(found)} timing groups where the cell has {len(expected)}"
                            + (f"; missing {missing}" if missing else "")
                            + (f"; not of the cell {extra}" if extra else ""))

    # receiver tables, one index for the whole cell
    grid = None
    for group in groups:
        for edge in group.edges:
            for part in RECEIVER_PARTS:
                name = f"receiver_capacitance{part}_{edge}"
                try:
                    index_1, index_2, values = read_table(library, cell.name, group.pin, name, group.sense,
                                                          group.kind)
                except TableError as error:
                    raise PlaybackError(str(error)) from error
                if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                    raise PlaybackError(f"{where} {group.pin} {group.name}/{name}: {len(values)} rows of "
                                        f"{sorted({len(row) for row in values})} values against an index of "
                                        f"{len(index_1)} x {len(index_2)}")
                if grid is None:
                    grid = (index_1, index_2)
                elif (index_1, index_2) != grid:
                    raise PlaybackError(f"{where} {group.pin} {group.name}/{name}: its index is not the one of "
                                        f"the cell's other tables")
                group.tables[name] = (index_1, index_2, values)
    if grid is None:
        raise PlaybackError(f"{where}: no receiver table")

    # scalar states from each pin's comment
    states = {}
    for pin in cell.capacitance_pins:
        if pin not in pins:
            raise PlaybackError(f"{where}: no pin {pin}")
        state = tables.pin_state(pins[pin])
        if state is None:
            raise PlaybackError(f"{where} pin {pin} records no capacitance state")
        try:
            states[pin] = {"rise": tables.state_label(tables.levels(state.rise)),
                           "fall": tables.state_label(tables.levels(state.fall))}
            measured = cell.scalar_state(pin, states[pin]["rise"]).describe(pin, cell.output)
            cell.scalar_state(pin, states[pin]["fall"])
        except (TableError, cells.CellError) as error:
            raise PlaybackError(f"{where} pin {pin}: {error}") from error
        if state.condition != measured:
            raise PlaybackError(f"{where} pin {pin}: records {state.condition!r} where its rise state is "
                                f"measured with {measured!r}")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key not in scalars.get(pin, {}):
                raise PlaybackError(f"{where} pin {pin} has no {key}")
    return Written(grid[0], grid[1], groups, states, {pin: scalars[pin] for pin in cell.capacitance_pins})


# ---------------------------------------------------------------------------
# direct runs
# ---------------------------------------------------------------------------

def playback(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path, library: Path,
             engine: scheduler.Engine) -> list[Playback]:
    """Every receiver table and scalar capacitance of one written cell against direct runs, in the states
    and on the grid that the Liberty records."""
    header = kits.read_header(kit.liberty(corner_name))
    netlist = cells.netlist_path(build, method, cell.name).resolve()
    if not netlist.is_file():
        raise PlaybackError(f"no netlist {netlist}")
    if not Path(library).is_file():
        raise PlaybackError(f"no Liberty {library}")
    bench = char.Bench(kit, cell, method, kits.corner(corner_name), header, netlist)
    data = written(library, cell)
    requests = store.Requests(netlist.parent, store.engine_digest(char.MEASURE_SOURCES, header.key()))
    floor = FLOOR / header.cap_scale
    points = unseen_points(data.index_1, data.index_2)

    # receiver tables: every state of the timing group at each point; the largest ramp charge is taken,
    # as the characterisation takes it
    receivers = []
    for group in data.groups:
        for edge in group.edges:
            keys = []
            for slew, load in points:
                runs = {}
                for label in group.states:
                    name = f"{cell.name}/{method}/{group.pin}/{group.kind}/{label}/{edge}/playback"
                    point = bench.arc_point(f"{edge}:{slew}:{load}", group.arc, group.arc.state(label), edge, slew,
                                            load, PLAYBACK_STEPS_PER_RAMP)
                    runs[label] = requests.ask(name, point, [group.pin.lower(), cell.output.lower(), "vin#branch"])
                keys.append((slew, load, runs))
            for part in RECEIVER_PARTS:
                table = f"receiver_capacitance{part}_{edge}"
                receivers.append((group.pin, f"{group.name}/{table}", part, group.tables[table], keys))

    # scalars: the recorded state, with the output as it was measured
    scalars = []
    for pin in cell.capacitance_pins:
        for edge in char.EDGES:
            label = data.states[pin][edge]
            scalar = cell.scalar_state(pin, label)
            keys = []
            name = f"{cell.name}/{method}/{pin}/scalar/{label}/{edge}/playback"
            for slew, load in points:
                point = bench.scalar_point(f"{edge}:{slew}:{load}", pin, scalar, edge, slew, load,
                                           PLAYBACK_STEPS_PER_RAMP, window="window")
                keys.append((slew, None if scalar.output != "loaded" else load,
                             requests.ask(name, point, [pin.lower(), cell.output.lower(), "vin#branch"])))
            scalars.append((pin, edge, label, data.scalars[pin], keys))

    results, failed = engine.run(list(requests.jobs.values()))
    if failed:
        names = "\n  ".join(sorted(failed.values())[:20])
        raise PlaybackError(f"{cell.name} {method}: {len(failed)} direct runs failed:\n  {names}")

    found = []
    for pin, table, part, (index_1, index_2, values), keys in receivers:
        for slew, load, runs in keys:
            ramps = {label: results[key]["ramp_capacitance"] for label, key in runs.items()}
            label = char.largest(ramps)
            direct = results[runs[label]][f"receiver_capacitance{part}"] / header.cap_scale
            found.append(Playback(cell.name, pin, table, slew, load, label,
                                  bilinear(index_1, index_2, values, slew, load), direct, floor))
    for pin, edge, label, figures, keys in scalars:
        for slew, load, key in keys:
            direct = results[key]["settled_capacitance"] / header.cap_scale
            found.append(Playback(cell.name, pin, f"{edge}_capacitance", slew, load, label,
                                  figures[f"{edge}_capacitance"], direct, floor))

    # capacitance is the larger of the two edges, played back against the larger direct figure
    for pin in cell.capacitance_pins:
        edges = [item for item in found if item.pin == pin and item.table.endswith("_capacitance")
                 and item.table != "capacitance"]
        for slew, load in sorted({(item.slew, item.load) for item in edges}, key=lambda item: item[0]):
            at = [item for item in edges if (item.slew, item.load) == (slew, load)]
            larger = max(at, key=lambda item: item.ngspice)
            found.append(Playback(cell.name, pin, "capacitance", slew, load, larger.state,
                                  data.scalars[pin]["capacitance"], larger.ngspice, floor))
    return found
