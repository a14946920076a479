# ---------------------------------------------------------------------------
# sweep.py : table midpoints against direct runs, and grid sizing
# ---------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, ClassVar

from mlp import cells, char, kit as kits, playback, spice

BOUND = 0.05                 # share of the direct run's figure
FLOOR = 2e-12                # seconds; the larger of the two bounds applies
BUDGET = 19                  # values per axis of a cell's grid
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class SweepError(RuntimeError):
    """A sweep that cannot run; never a pass."""


@dataclass
class Midpoint(playback.Playback):
    SHARE: ClassVar[float] = BOUND
    UNIT: ClassVar[str] = "ps"

    row: int = 0               # slew interval
    column: int = 0            # load interval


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


Reader = Callable[[str, str, dict], tuple[list[float], list[float], list[list[float]]]]


def measured_reader(data: dict) -> Reader:
    """Tables as measured, before they are written."""
    return lambda pin, group, timing: (data["index_1"], data["index_2"], timing["tables"][group])


def liberty_reader(path: Path, cell: str) -> Reader:
    """Tables as written, with the index of each table or of its template."""
    def read(pin: str, group: str, timing: dict):
        try:
            return playback.read_table(path, cell, pin, group, timing["sense"], timing["kind"])
        except playback.PlaybackError as error:
            raise SweepError(str(error)) from error
    return read


def arc_of(cell: cells.Cell, pin: str, kind: str) -> cells.Arc:
    for arc in cell.arcs_of(pin):
        if arc.kind == kind:
            return arc
    raise SweepError(f"{cell.name}: the measurements name a {kind} arc on {pin} that the cell lacks")


def sweep(bench: char.Bench, data: dict, engine: spice.Engine, reader: Reader) -> list[Midpoint]:
    """Every delay and transition table at the middle of every interval, against the slowest side state
    run there, as the characterisation takes it point by point."""
    cell = bench.cell
    header = bench.header
    base = Path(bench.netlist).parent
    engine_key = spice.engine_digest(char.MEASURE_SOURCES, header.key())
    floor = FLOOR / header.time_scale
    jobs: dict[str, spice.Job] = {}
    asked: set[str] = set()

    def ask(name: str, point: spice.Point, probes: list[str]) -> str:
        point.key = spice.point_key(point.deck, base, engine_key, point.identity)
        if point.key not in asked:
            asked.add(point.key)
            jobs.setdefault(name, spice.Job(name, point.deck, [], "arc", probes)).points.append(point)
        return point.key

    # every table, then each of its midpoints in each candidate run
    wanted = []
    for pin, timings in data["arcs"].items():
        for timing in timings:
            arc = arc_of(cell, pin, timing["kind"])
            states = [arc.state(label) for label in timing["states"]]
            for group in TABLES:
                if group not in timing["tables"]:
                    continue
                index_1, index_2, values = reader(pin, group, timing)
                out_edge = group.split("_")[-1] if group.startswith("cell_") else group.split("_")[0]
                candidates = char.delay_candidates(arc, states, out_edge)
                if not candidates:
                    raise SweepError(f"{cell.name} {pin} {timing['sense']}: no run gives the output's {out_edge}")
                points = []
                for row, column, slew, load in centres(index_1, index_2):
                    runs = {}
                    for state, edge in candidates:
                        kind = "" if arc.kind == cells.COMBINATIONAL else f"{arc.kind}/"
                        name = f"{cell.name}/{bench.method}/{pin}/{kind}{state.label.replace(' ', ',')}/{edge}/sweep"
                        runs[f"{state.label} {edge}"] = ask(
                            name, bench.arc_point(f"{edge}:{slew}:{load}", arc, state, edge, slew, load),
                            [pin.lower(), cell.output.lower(), "vin#branch"])
                    points.append((row, column, slew, load, runs))
                wanted.append((pin, f"{timing['sense']}/{timing['kind']}/{group}", group,
                               (index_1, index_2, values), points))

    results, failed = engine.run(split_jobs(list(jobs.values()), getattr(engine, "jobs", 1)))
    if failed:
        names = "\n  ".join(sorted(failed.values())[:20])
        raise SweepError(f"{cell.name} {bench.method}: {len(failed)} direct runs failed:\n  {names}")

    found = []
    for pin, table, group, (index_1, index_2, values), points in wanted:
        figure = "delay" if group.startswith("cell_") else "transition"
        for row, column, slew, load, runs in points:
            delays = {name: results[key]["delay"] for name, key in runs.items()}
            name = char.slowest(delays)
            direct = results[runs[name]][figure] / header.time_scale
            found.append(Midpoint(cell.name, pin, table, slew, load, name,
                                  playback.bilinear(index_1, index_2, values, slew, load), direct, floor,
                                  row=row, column=column))
    return found


def split_jobs(jobs: list[spice.Job], workers: int, least: int = 24) -> list[spice.Job]:
    """Each job cut into parts of `least` points or more, at most one part per worker."""
    parts = []
    for job in jobs:
        count = max(1, min(workers, len(job.points) // least))
        for part in range(count):
            points = job.points[part::count]
            parts.append(spice.Job(f"{job.name}/{part}", points[0].deck, points, job.measure, job.probes))
    return parts


def worst_per_table(found: list[Midpoint]) -> dict:
    return playback.worst(found, group=lambda item: (item.cell, item.pin, item.table))


# ---------------------------------------------------------------------------
# grid sizing
# ---------------------------------------------------------------------------

def refine(grid: char.Grid, misses: list[Midpoint], budget: int = BUDGET) -> char.Grid | None:
    """The grid with the middle of each missed interval added on both axes, the worst misses first
    while an axis has room in the budget; None when no value can be added."""
    slews, loads = list(grid.slews), list(grid.loads)
    added_slews: set[float] = set()
    added_loads: set[float] = set()
    for item in sorted(misses, key=lambda item: -item.overshoot):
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
    """How one cell's grid was sized: the size and misses of each round."""
    rounds: list[dict] = field(default_factory=list)
    misses: list[Midpoint] = field(default_factory=list)

    def record(self, grid: char.Grid, found: list[Midpoint]) -> None:
        if not found:
            raise SweepError(f"grid {grid.size}: the sweep compared no midpoint")
        missed = [item for item in found if not item.passed]
        per_table: dict[str, int] = {}
        for item in missed:
            per_table[f"{item.pin}/{item.table}"] = per_table.get(f"{item.pin}/{item.table}", 0) + 1
        worst = max(found, key=lambda item: item.overshoot)
        self.rounds.append({"size": [len(grid.slews), len(grid.loads)], "midpoints": len(found),
                            "misses": len(missed), "missed_tables": per_table, "worst": worst.line()})
        self.misses = missed


def left_out(datasets: list[dict]) -> dict[str, str]:
    """Cells whose tables still miss at the budget, with their error: they stay out of the method's library."""
    found = {}
    for data in datasets:
        misses = data["sizing"]["misses"]
        if misses:
            last = data["sizing"]["rounds"][-1]
            found[data["cell"]] = (f"{len(misses)} midpoints outside {BOUND:.0%} or {FLOOR * 1e12:g} ps at the "
                                   f"{last['size'][0]} x {last['size'][1]} budget; worst {last['worst']}")
    return found


def characterise(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path,
                 engine: spice.Engine, budget: int = BUDGET, progress=None) -> dict:
    """Characterise on the kit index, then add the middle of every interval whose midpoint misses
    until every midpoint passes or the budget is spent."""
    bench, grid, engine_key = char.prepare(kit, cell, method, corner_name, build)
    sizing = Sizing()
    while True:
        data = char.measure(bench, grid, engine_key, engine, progress=progress)
        found = sweep(bench, data, engine, measured_reader(data))
        sizing.record(grid, found)
        if progress:
            progress(f"grid {grid.size}: {sizing.rounds[-1]['misses']} of {len(found)} midpoints outside the "
                     f"bound; worst {sizing.rounds[-1]['worst']}")
        if not sizing.misses:
            break
        larger = refine(grid, sizing.misses, budget)
        if larger is None:
            break
        grid = larger
    data["sizing"] = {"rounds": sizing.rounds,
                      "misses": [item.line() for item in sizing.misses]}
    return data
