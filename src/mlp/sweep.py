# ---------------------------------------------------------------------------
# sweep.py : table midpoints against direct runs, and grid sizing
# ---------------------------------------------------------------------------
from __future__ import annotations

import random
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, ClassVar

from mlp import cells, char, disable, kit as kits, playback, scheduler, spice, store, tables

BOUND = 0.05                 # share of the direct run's figure
FLOOR = 2e-12                # seconds; the larger of the two bounds applies
BUDGET = 19                  # values per axis of a cell's grid
SEED = 1                     # unseen points of the CI check
UNSEEN = 36                  # unseen points per table, one per cell of the kit's 7 x 7 index
SIZING_MARGIN = 0.8          # share of the bound that a midpoint may use while the grid is sized
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECEIVER_TABLES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                   "receiver_capacitance2_rise", "receiver_capacitance2_fall")


class SweepError(RuntimeError):
    """A sweep that cannot run; never a pass."""


@dataclass
class Midpoint(playback.Playback):
    SHARE: ClassVar[float] = BOUND
    UNIT: ClassVar[str] = "ps"

    row: int = 0               # slew interval
    column: int = 0            # load interval
    smallest: float = 0.0      # least magnitude of the table cell's corners and the direct figure

    @property
    def cell_overshoot(self) -> float:
        """Distance from the sizing bound: SIZING_MARGIN of the bound taken at the cell's smallest value.
        The smallest value holds the bound over the cell where the interpolation error peaks at the middle,
        and the margin leaves room for a cell whose error peaks off the middle (elt_ebufn A's
        receiver_capacitance2_rise rises steeply over the first third of the 23 to 53 ps interval)."""
        return abs(self.written - self.ngspice) / (SIZING_MARGIN * max(self.SHARE * self.smallest, self.floor))

    @property
    def within_cell(self) -> bool:
        return self.cell_overshoot <= 1.0


@dataclass
class ReceiverMidpoint(Midpoint):
    SHARE: ClassVar[float] = playback.BOUND
    UNIT: ClassVar[str] = "fF"


# ---------------------------------------------------------------------------
# midpoints
# ---------------------------------------------------------------------------

def centres(index_1: list[float], index_2: list[float]) -> list[tuple[int, int, float, float]]:
    """The middle of every interval on both axes: (row, column, slew, load) for each cell of the table."""
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2:
            raise SweepError(f"{name} has {len(index)} values; a table needs two or more per axis")
        if any(high <= low for low, high in zip(index, index[1:])):
            raise SweepError(f"{name} does not rise: {index}")
    return [(row, column, char.index_value((index_1[row] + index_1[row + 1]) / 2.0),
             char.index_value((index_2[column] + index_2[column + 1]) / 2.0))
            for row in range(len(index_1) - 1) for column in range(len(index_2) - 1)]


def inside(index_1: list[float], index_2: list[float], count: int = UNSEEN, seed: int = SEED
           ) -> list[tuple[int, int, float, float]]:
    """`count` points, each inside a table cell drawn at random and away from that cell's edges, from a fixed
    seed, so that every table of one index gets the same points."""
    centres(index_1, index_2)
    draw = random.Random(seed)
    found = []
    for _ in range(count):
        row, column = draw.randrange(len(index_1) - 1), draw.randrange(len(index_2) - 1)
        u, v = 0.1 + 0.8 * draw.random(), 0.1 + 0.8 * draw.random()
        found.append((row, column, char.index_value(index_1[row] + u * (index_1[row + 1] - index_1[row])),
                      char.index_value(index_2[column] + v * (index_2[column + 1] - index_2[column]))))
    return found


Reader = Callable[[str, str, dict], tuple[list[float], list[float], list[list[float]]]]


def measured_reader(data: dict) -> Reader:
    """Tables as measured, before they are written."""
    return lambda pin, group, timing: (data["index_1"], data["index_2"], timing["tables"][group])


def liberty_reader(path: Path, cell: str) -> Reader:
    """Tables as written, with the index of each table or of its template."""
    def read(pin: str, group: str, timing: dict):
        try:
            return tables.read_table(path, cell, pin, group, timing["sense"], timing["kind"])
        except tables.TableError as error:
            raise SweepError(str(error)) from error
    return read


def arc_of(cell: cells.Cell, pin: str, kind: str) -> cells.Arc:
    for arc in cell.arcs_of(pin):
        if arc.kind == kind:
            return arc
    raise SweepError(f"{cell.name}: the measurements name a {kind} arc on {pin} that the cell lacks")


def sweep(bench: char.Bench, data: dict, engine: scheduler.Engine, reader: Reader, where=centres) -> list[Midpoint]:
    """sweep_steps run on an engine."""
    return scheduler.drive(engine, sweep_steps(bench, data, reader, where, getattr(engine, "jobs", 1)))


def sweep_steps(bench: char.Bench, data: dict, reader: Reader, where=centres, workers: int = 1):
    """Steps of a sweep: every delay, transition and receiver table against direct runs at the points `where` gives for its
    index, by default the middle of every interval. A delay or transition takes the slowest side state run
    there, a receiver table the state of the largest ramp charge, as the characterisation takes them point
    by point."""
    cell = bench.cell
    header = bench.header
    requests = store.Requests(Path(bench.netlist).parent, store.engine_digest(char.MEASURE_SOURCES, header.key()))
    time_floor = FLOOR / header.time_scale
    cap_floor = playback.FLOOR / header.cap_scale

    # every table, then each of its points in each candidate run
    wanted = []
    for pin, timings in data["arcs"].items():
        for timing in timings:
            arc = arc_of(cell, pin, timing["kind"])
            states = [arc.state(label) for label in timing["states"]]
            for group in DELAY_TABLES + RECEIVER_TABLES:
                if group not in timing["tables"]:
                    continue
                index_1, index_2, values = reader(pin, group, timing)
                if group in RECEIVER_TABLES:
                    candidates = [(state, group.rsplit("_", 1)[1]) for state in states]
                else:
                    out_edge = group.split("_")[-1] if group.startswith("cell_") else group.split("_")[0]
                    candidates = char.delay_candidates(arc, states, out_edge)
                if not candidates:
                    raise SweepError(f"{cell.name} {pin} {timing['sense']} {group}: no run gives it")
                points = []
                for row, column, slew, load in where(index_1, index_2):
                    runs = {}
                    for state, edge in candidates:
                        kind = "" if arc.kind == cells.COMBINATIONAL else f"{arc.kind}/"
                        name = f"{cell.name}/{bench.method}/{pin}/{kind}{state.label.replace(' ', ',')}/{edge}/sweep"
                        if arc.kind == cells.DISABLE and group in DELAY_TABLES:
                            # a disable's delay is free of load, one run per slew
                            point = bench.disable_point(f"{edge}:{slew}:disable", arc, state, edge, slew)
                            probes = [pin.lower(), "vin#branch", char.HOLD_CURRENT]
                            name += "/disable"
                        else:
                            point = bench.arc_point(f"{edge}:{slew}:{load}", arc, state, edge, slew, load)
                            probes = [pin.lower(), cell.output.lower(), "vin#branch"]
                        runs[f"{state.label} {edge}"] = requests.ask(name, point, probes)
                    points.append((row, column, slew, load, runs))
                wanted.append((pin, f"{timing['sense']}/{timing['kind']}/{group}", group,
                               (index_1, index_2, values), points))

    results, failed = yield split_jobs(list(requests.jobs.values()), workers)
    if failed:
        names = "\n  ".join(sorted(failed.values())[:20])
        raise SweepError(f"{cell.name} {bench.method}: {len(failed)} direct runs failed:\n  {names}")

    found = []
    for pin, table, group, (index_1, index_2, values), points in wanted:
        for row, column, slew, load, runs in points:
            if group in RECEIVER_TABLES:
                name = char.largest({name: results[key]["ramp_capacitance"] for name, key in runs.items()})
                part = group[len("receiver_capacitance")]
                direct = results[runs[name]][f"receiver_capacitance{part}"] / header.cap_scale
                kind, floor = ReceiverMidpoint, cap_floor
            else:
                figure = "delay" if group.startswith("cell_") else "transition"
                name = char.slowest({name: results[key][figure] for name, key in runs.items()})
                direct = results[runs[name]][figure] / header.time_scale
                kind, floor = Midpoint, time_floor
            corners = [values[row][column], values[row + 1][column], values[row][column + 1],
                       values[row + 1][column + 1]]
            found.append(kind(cell.name, pin, table, slew, load, name,
                              tables.bilinear(index_1, index_2, values, slew, load), direct, floor,
                              row=row, column=column, smallest=min(abs(value) for value in corners + [direct])))
    return found


def split_jobs(jobs: list[spice.Job], workers: int, least: int = 24) -> list[spice.Job]:
    """Each job cut into parts of `least` points or more, at most one part per worker."""
    parts = []
    for job in jobs:
        count = max(1, min(workers, len(job.points) // least))
        for part in range(count):
            points = job.points[part::count]
            parts.append(spice.Job(f"{job.name}/{part}", job.circuit, points, job.measure, job.probes))
    return parts


def worst_per_table(found: list[Midpoint]) -> dict:
    return playback.worst(found, group=lambda item: (item.cell, item.pin, item.table))


# ---------------------------------------------------------------------------
# grid sizing
# ---------------------------------------------------------------------------

def refine(grid: char.Grid, misses: list[Midpoint], budget: int = BUDGET) -> char.Grid | None:
    """The grid with the middle of each missed interval added on both axes, the worst misses (at their
    cell's smallest value) first while an axis has room in the budget; None when no value can be added."""
    slews, loads = list(grid.slews), list(grid.loads)
    added_slews: set[float] = set()
    added_loads: set[float] = set()
    for item in sorted(misses, key=lambda item: -item.cell_overshoot):
        slew = char.index_value((grid.slews[item.row] + grid.slews[item.row + 1]) / 2.0)
        load = char.index_value((grid.loads[item.column] + grid.loads[item.column + 1]) / 2.0)
        if slew not in added_slews and len(slews) + len(added_slews) < budget:
            added_slews.add(slew)
        if load not in added_loads and len(loads) + len(added_loads) < budget:
            added_loads.add(load)
    if not added_slews and not added_loads:
        return None
    return char.Grid(sorted(slews + list(added_slews)), sorted(loads + list(added_loads)), grid.middle)


@dataclass
class Sizing:
    """How one cell's grid was sized: the size, misses and refinements of each round."""
    rounds: list[dict] = field(default_factory=list)
    refine: list[Midpoint] = field(default_factory=list)

    def record(self, grid: char.Grid, found: list[Midpoint]) -> None:
        if not found:
            raise SweepError(f"grid {grid.size}: the sweep compared no midpoint")
        missed = [item for item in found if not item.passed]
        per_table: dict[str, int] = {}
        for item in missed:
            per_table[f"{item.pin}/{item.table}"] = per_table.get(f"{item.pin}/{item.table}", 0) + 1
        self.refine = [item for item in found if not item.within_cell]
        worst = max(found, key=lambda item: item.overshoot)
        self.rounds.append({"size": [len(grid.slews), len(grid.loads)], "midpoints": len(found),
                            "misses": len(missed), "missed_tables": per_table, "refine": len(self.refine),
                            "worst": worst.line()})


def left_out(datasets: list[dict]) -> dict[str, str]:
    """Cells whose tables still miss at the budget, with their error: they stay out of the method's library."""
    found = {}
    for data in datasets:
        last = data["sizing"]["rounds"][-1]
        if last["misses"]:
            found[data["cell"]] = (f"{last['misses']} midpoints outside {BOUND:.0%} or {FLOOR * 1e12:g} ps "
                                   f"(0.05 fF on receiver tables) at the {last['size'][0]} x {last['size'][1]} "
                                   f"budget; worst {last['worst']}")
    return found


@dataclass(frozen=True)
class Index:
    """A committed file's index, on which a sample cell is characterised without sizing rounds."""
    slews: list[float]
    loads: list[float]
    source: str

    def grid(self, kit_grid: char.Grid) -> char.Grid:
        """The committed index with the kit's reference point, which every sized index keeps."""
        for name, values in (("slew", self.slews), ("load", self.loads)):
            if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
                raise SweepError(f"{self.source}: the {name} index does not rise over two or more values: {values}")
        slew, load = kit_grid.middle
        if slew not in self.slews or load not in self.loads:
            raise SweepError(f"{self.source}: the index lacks the kit's reference point ({slew:g}, {load:g})")
        return char.Grid(list(self.slews), list(self.loads), kit_grid.middle)


def committed_index(path: Path, cell: str) -> Index:
    """The index of the cell's tables in a written per-cell file, which every table must share."""
    found = set()
    try:
        for timing in tables.timing_groups(path, cell):
            for group, template in timing.tables:
                if group in DELAY_TABLES + RECEIVER_TABLES and template != "scalar":
                    index_1, index_2, _ = tables.read_table(path, cell, timing.related_pin, group, timing.sense,
                                                            timing.kind)
                    found.add((tuple(index_1), tuple(index_2)))
    except tables.TableError as error:
        raise SweepError(str(error)) from error
    if len(found) != 1:
        raise SweepError(f"{path}: {cell}'s tables have {len(found)} indexes, not one")
    slews, loads = found.pop()
    shown = Path(path).resolve()
    return Index(list(slews), list(loads),
                 str(shown.relative_to(cells.ROOT) if shown.is_relative_to(cells.ROOT) else path))


def characterise_steps(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path,
                       workers: int = 1, budget: int = BUDGET, progress=None, index: Index | None = None):
    """Steps of a cell's characterisation. It starts on the kit index, then adds the middle of every
    interval whose midpoint misses the bound at the cell's smallest value, until every midpoint meets it
    or the budget is spent. Arcs left out of the written libraries are measured on the same grid and do
    not size it. Given an index, the cell is measured and swept on that index alone, with no sizing round."""
    bench, grid, engine_key = char.prepare(kit, cell, method, corner_name, build)
    if index is not None:
        grid = index.grid(grid)
    sizing = Sizing()
    left = None
    while True:
        data = yield from char.measure_steps(bench, grid, engine_key)
        # arcs that the written libraries leave out do not size the grid; the kit's index decides
        if left is None:
            left = disable.left_kinds(kit, build, corner_name, data)
        swept = disable.without(data, left)
        found = yield from sweep_steps(bench, swept, measured_reader(swept), workers=workers)
        sizing.record(grid, found)
        last = sizing.rounds[-1]
        if progress:
            progress(f"grid {grid.size}: {last['misses']} of {len(found)} midpoints outside the bound, "
                     f"{last['refine']} outside it at their cell's smallest value; worst {last['worst']}")
        if not sizing.refine or index is not None:
            break
        larger = refine(grid, sizing.refine, budget)
        if larger is None:
            break
        grid = larger
    data["sizing"] = {"rounds": sizing.rounds}
    if index is not None:
        data["sizing"]["index"] = index.source
    return data


def characterise(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path,
                 engine: scheduler.Engine, budget: int = BUDGET, progress=None, index: Index | None = None) -> dict:
    """One cell's characterisation on an engine (characterise_steps)."""
    return scheduler.drive(engine, characterise_steps(kit, cell, method, corner_name, build,
                                                  getattr(engine, "jobs", 1), budget, progress, index))
