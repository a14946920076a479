# ---------------------------------------------------------------------------
# char.py : testbench points, tables and pin capacitance of a cell
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, kit as kits, spice
from mlp.cells import Cell

MEASURE_SOURCES = [Path(__file__).with_name(name) for name in ("measure.py", "char.py", "spice.py")]
RAMP_DELAY = 50e-12          # input ramp starts here, after a settled operating point
STOP_MARGIN = 0.5e-9         # first stop time past the ramp, before the load term
STOP_PER_FARAD = 40e3        # load term of the first stop time (ohms)
STEPS_PER_RAMP = 20          # largest step is the ramp over this, or the stop over STEPS_PER_RUN
STEPS_PER_RUN = 200


class CharError(RuntimeError):
    """A characterisation that cannot be completed; nothing is written for it."""


# ---------------------------------------------------------------------------
# grid
# ---------------------------------------------------------------------------

def refine_thirds(values: list[float]) -> list[float]:
    """The kit's index with every interval split into thirds (7 values give 19)."""
    refined = []
    for low, high in zip(values, values[1:]):
        step = (high - low) / 3.0
        refined += [low, low + step, low + 2.0 * step]
    refined.append(values[-1])
    return [float(f"{value:.7g}") for value in refined]


@dataclass(frozen=True)
class Grid:
    slews: list[float]        # Liberty time unit
    loads: list[float]        # Liberty capacitance unit

    @property
    def reference(self) -> tuple[int, int]:
        return len(self.slews) // 2, len(self.loads) // 2


def cell_grid(kit: kits.Kit, cell: Cell, corner_name: str) -> Grid:
    slews, loads = kits.cell_index(kit.liberty(corner_name), cell.twin)
    return Grid(refine_thirds(slews), refine_thirds(loads))


# ---------------------------------------------------------------------------
# testbench points
# ---------------------------------------------------------------------------

@dataclass
class Bench:
    kit: kits.Kit
    cell: Cell
    method: str
    corner: kits.Corner
    header: kits.Header
    netlist: Path

    def __post_init__(self):
        self.section = "\n".join(self.kit.section_lines(self.corner.name))

    def settle(self, pin: str, input_rises: bool, output_rises: bool | None, ramp: float) -> dict:
        values = self.header.values
        pct = {edge: {"rise": values[f"{edge}_rise"] / 100.0, "fall": values[f"{edge}_fall"] / 100.0}
               for edge in ("input_threshold_pct", "output_threshold_pct",
                            "slew_lower_threshold_pct", "slew_upper_threshold_pct")}
        return {"vdd": self.corner.vdd, "ramp_start": RAMP_DELAY, "ramp": ramp,
                "input_rises": input_rises, "output_rises": output_rises,
                "input": pin.lower(), "output": self.cell.output.lower(), "current": "vin#branch",
                "input_threshold": pct["input_threshold_pct"], "output_threshold": pct["output_threshold_pct"],
                "slew_lower": pct["slew_lower_threshold_pct"], "slew_upper": pct["slew_upper_threshold_pct"],
                "slew_derate": values["slew_derate_from_library"]}

    def pulse(self, input_rises: bool, ramp: float) -> list[float]:
        vdd = self.corner.vdd
        start, end = (0.0, vdd) if input_rises else (vdd, 0.0)
        return [start, end, RAMP_DELAY, ramp, ramp, 1.0, 2.0]

    def deck(self, pin: str, sides: dict, input_rises: bool, ramp: float, load: float | None,
             hold: float | None, control: str = "") -> str:
        start, end, delay, rise, fall, _, _ = self.pulse(input_rises, ramp)
        side_lines = "\n".join(f"vside_{name.lower()} {name} 0 {self.corner.vdd * level}"
                               for name, level in sorted(sides.items()))
        if hold is None:
            termination, line = "loaded", f"cload {self.cell.output} 0 {load:.6g}"
        else:
            termination, line = "held", f"vhold {self.cell.output} 0 {hold:.6g}"
        return spice.render(
            "arc.sp", cell=self.cell.name, method=self.method, corner=self.corner.name, pin=pin,
            edge="rise" if input_rises else "fall", output=self.cell.output, termination=termination,
            section=self.section, temp=self.corner.temp,
            netlist=self.netlist, vdd=self.corner.vdd, v_start=start, v_end=end, delay=delay,
            ramp=f"{rise:.6g}", sides=side_lines, ports=" ".join(self.cell.ports),
            termination_line=line, control=control, **spice.OPTIONS)

    def point(self, label: str, pin: str, sides: dict, input_rises: bool, output_rises: bool | None,
              slew: float, load: float | None, hold: float | None = None) -> spice.Point:
        ramp = self.header.ramp_time(slew) * self.header.time_scale
        load_farad = None if load is None else load * self.header.cap_scale
        stop = RAMP_DELAY + ramp + STOP_MARGIN + STOP_PER_FARAD * (load_farad or 0.0)
        tmax = min(ramp / STEPS_PER_RAMP, stop / STEPS_PER_RUN)
        pulse = " ".join(f"{value:.6g}" for value in self.pulse(input_rises, ramp))
        alters = [f"alter @vin[pulse] = [ {pulse} ]"]
        if load_farad is not None:
            alters.append(f"alter cload = {load_farad:.6g}")
        deck = self.deck(pin, sides, input_rises, ramp, load_farad, hold)
        return spice.Point(label=label, alters=alters, stop=stop, tmax=tmax,
                           settle=self.settle(pin, input_rises, output_rises, ramp), deck=deck)


def output_rises(sense: str, input_rises: bool) -> bool:
    if sense == "positive_unate":
        return input_rises
    if sense == "negative_unate":
        return not input_rises
    raise CharError(f"timing sense {sense!r} is not built yet")


def start_level(cell: Cell, sense: str, input_rises: bool, vdd: float) -> float:
    return 0.0 if output_rises(sense, input_rises) else vdd


# ---------------------------------------------------------------------------
# characterisation
# ---------------------------------------------------------------------------

def build_jobs(bench: Bench, grid: Grid, engine_key: str, split: int, pins: list[str] | None = None,
               reference_only: bool = False) -> tuple[list[spice.Job], dict]:
    """Jobs of every arc point and of the held-output reruns; the map from role to point key."""
    jobs: list[spice.Job] = []
    roles: dict = {}
    base = Path(bench.netlist).parent
    middle_slew, middle_load = grid.reference
    for arc in bench.cell.arcs:
        if pins is not None and arc.pin not in pins:
            continue
        for input_rises in (True, False):
            edge = "rise" if input_rises else "fall"
            rises = output_rises(arc.sense, input_rises)
            probes = [arc.pin.lower(), bench.cell.output.lower(), "vin#branch"]

            # loaded output over the grid, split by slew rows across workers
            rows = [middle_slew] if reference_only else list(range(len(grid.slews)))
            columns = [middle_load] if reference_only else list(range(len(grid.loads)))
            for part in range(split):
                points = []
                for row in rows[part::split]:
                    for column in columns:
                        load = grid.loads[column]
                        label = f"{edge}:{row}:{column}"
                        point = bench.point(label, arc.pin, arc.sides, input_rises, rises,
                                            grid.slews[row], load)
                        point.key = spice.point_key(point.deck, base, engine_key)
                        roles[(arc.pin, edge, "grid", row, column)] = point.key
                        points.append(point)
                if points:
                    jobs.append(spice.Job(f"{bench.cell.name}/{bench.method}/{arc.pin}/{edge}/{part}",
                                          points[0].deck, points, "arc", probes))

            # held output at the reference point (Miller part)
            level = start_level(bench.cell, arc.sense, input_rises, bench.corner.vdd)
            held = bench.point(f"{edge}:held", arc.pin, arc.sides, input_rises, None,
                               grid.slews[middle_slew], None, hold=level)
            held.key = spice.point_key(held.deck, base, engine_key)
            roles[(arc.pin, edge, "held")] = held.key
            jobs.append(spice.Job(f"{bench.cell.name}/{bench.method}/{arc.pin}/{edge}/held",
                                  held.deck, [held], "arc", [arc.pin.lower(), "vin#branch"]))
    return jobs, roles


def prepare(kit: kits.Kit, cell: Cell, method: str, corner_name: str, build: Path) -> tuple[Bench, Grid, str]:
    """Testbench with a freshly written netlist, its grid and the engine part of the cache key."""
    header = kits.read_header(kit.liberty(corner_name))
    # the bench reads the corner section before any netlist work
    bench = Bench(kit, cell, method, kits.corner(corner_name), header,
                  cells.netlist_path(build, method, cell.name).resolve())
    cells.write_netlist(cell, method, kit, build, corner_name)
    return bench, cell_grid(kit, cell, corner_name), spice.engine_digest(MEASURE_SOURCES, header.key())


def characterise(kit: kits.Kit, cell: Cell, method: str, corner_name: str, build: Path,
                 engine: spice.Engine, split: int = 4, progress=None) -> dict:
    bench, grid, engine_key = prepare(kit, cell, method, corner_name, build)
    header = bench.header
    jobs, roles = build_jobs(bench, grid, engine_key, split)
    results, failed = engine.run(jobs, progress)
    if failed:
        names = "\n  ".join(sorted(failed.values())[:20])
        raise CharError(f"{cell.name} {method} {corner_name}: {len(failed)} failed runs, nothing written:\n  {names}")
    return tables(cell, method, corner_name, grid, header, roles, results)


def pin_capacitance(kit: kits.Kit, cell: Cell, arc, method: str, corner_name: str, build: Path,
                    engine: spice.Engine) -> dict:
    """Ramp, held-output, Miller and settled capacitance of one pin at the reference point."""
    bench, grid, engine_key = prepare(kit, cell, method, corner_name, build)
    header = bench.header
    jobs, roles = build_jobs(bench, grid, engine_key, 1, pins=[arc.pin], reference_only=True)
    results, failed = engine.run(jobs)
    if failed:
        raise CharError(f"{cell.name} {arc.pin} {method}: failed runs: {'; '.join(failed.values())}")
    decks = Path(build) / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    runs = []
    for job in jobs:
        for point in job.points:
            path = decks / f"{point.key[:16]}.sp"
            path.write_text(point.deck)
            runs.append(str(path))
    row, column = grid.reference
    figures = {"reference": (grid.slews[row], grid.loads[column]), "run": ", ".join(runs)}
    for edge in ("rise", "fall"):
        free = results[roles[(arc.pin, edge, "grid", row, column)]]
        held = results[roles[(arc.pin, edge, "held")]]
        figures[edge] = {"capacitance": free["ramp_capacitance"] / header.cap_scale,
                         "held": held["ramp_capacitance"] / header.cap_scale,
                         "miller": (free["ramp_capacitance"] - held["ramp_capacitance"]) / header.cap_scale,
                         "settled": free["settled_capacitance"] / header.cap_scale}
    return figures


def tables(cell: Cell, method: str, corner_name: str, grid: Grid, header: kits.Header,
           roles: dict, results: dict) -> dict:
    """Measured figures in Liberty units, the input of the Liberty writer."""
    time_unit = header.time_scale
    cap_unit = header.cap_scale
    row_ref, column_ref = grid.reference
    data = {"cell": cell.name, "twin": cell.twin, "method": method, "corner": corner_name,
            "output": cell.output, "function": cell.function,
            "index_1": grid.slews, "index_2": grid.loads,
            "reference": {"input_net_transition": grid.slews[row_ref],
                          "total_output_net_capacitance": grid.loads[column_ref]},
            "arcs": {}, "pins": {}}
    for arc in cell.arcs:
        entry = {"sense": arc.sense, "sides": arc.sides}
        pin = {}
        for edge in ("rise", "fall"):
            figures = {name: [[0.0] * len(grid.loads) for _ in grid.slews]
                       for name in ("delay", "transition", "receiver_capacitance1", "receiver_capacitance2")}
            for row in range(len(grid.slews)):
                for column in range(len(grid.loads)):
                    result = results[roles[(arc.pin, edge, "grid", row, column)]]
                    figures["delay"][row][column] = result["delay"] / time_unit
                    figures["transition"][row][column] = result["transition"] / time_unit
                    for name in ("receiver_capacitance1", "receiver_capacitance2"):
                        figures[name][row][column] = result[name] / cap_unit
            entry[edge] = figures
            reference = results[roles[(arc.pin, edge, "grid", row_ref, column_ref)]]
            held = results[roles[(arc.pin, edge, "held")]]
            pin[edge] = {"capacitance": reference["ramp_capacitance"] / cap_unit,
                         "miller": (reference["ramp_capacitance"] - held["ramp_capacitance"]) / cap_unit,
                         "held": held["ramp_capacitance"] / cap_unit,
                         "settled": reference["settled_capacitance"] / cap_unit}
        data["arcs"][arc.pin] = entry
        data["pins"][arc.pin] = pin
    return data


def measurement_path(build: Path, corner_name: str, method: str, cell: str) -> Path:
    return Path(build) / "meas" / corner_name / method / f"{cell}.json"


def save(data: dict, build: Path) -> Path:
    path = measurement_path(build, data["corner"], data["method"], data["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def read(build: Path, corner_name: str, method: str, cell: str) -> dict:
    path = measurement_path(build, corner_name, method, cell)
    if not path.is_file():
        raise CharError(f"no measurements at {path}; run `mlp char --cell {cell} --method {method}` first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharError(f"measurements at {path} cannot be read: {error}") from error
    for key in ("cell", "twin", "method", "corner", "output", "function", "index_1", "index_2",
                "reference", "arcs", "pins"):
        if key not in data:
            raise CharError(f"measurements at {path} lack {key!r}")
    return data
