# ---------------------------------------------------------------------------
# char.py : testbench points, tables and pin capacitance of a cell
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, kit as kits, scheduler, spice, store
from mlp import tables as liberty_tables
from mlp.cells import Cell
from mlp.measure import CREEP, EDGE_STEPS, WINDOW

# The sources of the cache key besides the deck: the measurement and the worker's run of a point. This
# module writes the deck, the loaded circuit, the alters and the step, which the key holds as text.
MEASURE_SOURCES = [Path(__file__).with_name(name) for name in ("measure.py", "spice.py")]
RAMP_DELAY = 50e-12          # input ramp starts here, after a settled operating point
STOP_MARGIN = 0.5e-9         # first stop time past the ramp, before the load term
STOP_PER_FARAD = 40e3        # load term of the first stop time (ohms)
STEPS_PER_RAMP = 20          # largest step is the ramp over this, or the stop over STEPS_PER_RUN
REFERENCE_STEPS_PER_RAMP = 100   # the scalars' and Miller parts' runs; the capacitance rerun takes 200
STEPS_PER_RUN = 200
HOLD_CURRENT = "vhold#branch"
CIRCUIT_RAMP = 100e-12       # ramp and load of the circuit that a job loads, before each point's alter
CIRCUIT_LOAD = 1e-15


class CharError(RuntimeError):
    """A characterisation that cannot be completed; nothing is written for it."""


# ---------------------------------------------------------------------------
# grid
# ---------------------------------------------------------------------------

def index_value(value: float) -> float:
    """A grid value as the Liberty writes it, so that the run and the written index agree."""
    return float(f"{value:.7g}")


@dataclass(frozen=True)
class Grid:
    slews: list[float]        # Liberty time unit
    loads: list[float]        # Liberty capacitance unit
    middle: tuple[float, float]   # the reference point, the kit index's middle values

    @property
    def reference(self) -> tuple[int, int]:
        return self.slews.index(self.middle[0]), self.loads.index(self.middle[1])

    @property
    def size(self) -> str:
        return f"{len(self.slews)} x {len(self.loads)}"


def cell_grid(kit: kits.Kit, cell: Cell, corner_name: str) -> Grid:
    """The twin's own kit index, where every table starts."""
    slews, loads = kits.cell_index(kit.liberty(corner_name), cell.twin)
    return Grid(slews, loads, (slews[len(slews) // 2], loads[len(loads) // 2]))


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
        self._ports: list[str] | None = None
        self._circuits: dict[tuple, str] = {}

    @property
    def ports(self) -> list[str]:
        """The cell's ports in the order of the netlist's own .subckt line."""
        if self._ports is None:
            self._ports = cells.netlist_ports(self.netlist, self.cell.name)
        return self._ports

    def expected_edge(self, pin: str, output_rises: bool, slew: float, load: float) -> float:
        """The output edge (s, between the slew thresholds) that the twin's kit tables give at this slew and
        load: the least over the twin's {rise,fall}_transition tables related to the pin, its disable groups
        left out. The first step of a loaded run comes from it (first_step)."""
        edge = "rise" if output_rises else "fall"
        found = twin_transitions(self.kit.liberty(self.corner.name), self.cell.twin, pin, edge, self.cell.name)
        try:
            value = min(liberty_tables.bilinear(index_1, index_2, values, slew, load)
                        for index_1, index_2, values in found)
        except liberty_tables.TableError as error:
            raise CharError(f"{self.cell.name} {pin}: the twin's {edge}_transition at slew {slew:g}, "
                            f"load {load:g}: {error}") from error
        if not value > 0.0:
            raise CharError(f"{self.cell.name} {pin}: the twin's {edge}_transition is {value:g} at slew {slew:g}, "
                            f"load {load:g}")
        return value * self.header.time_scale * self.header.values["slew_derate_from_library"]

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
                "slew_derate": values["slew_derate_from_library"], "window": None}

    def pulse(self, input_rises: bool, ramp: float) -> list[float]:
        vdd = self.corner.vdd
        start, end = (0.0, vdd) if input_rises else (vdd, 0.0)
        return [start, end, RAMP_DELAY, ramp, ramp, 1.0, 2.0]

    def deck(self, pin: str, sides: dict, input_rises: bool, ramp: float, load: float | None,
             hold: float | None, control: str = "", initial: float | None = None) -> str:
        """One input edge into the cell. The output is loaded (`load` F), held at `hold` V, or, with
        neither, it is the driven pin itself; `initial` sets the output's level at the operating point,
        released in the transient."""
        start, end, delay, rise, fall, _, _ = self.pulse(input_rises, ramp)
        side_lines = "\n".join(f"vside_{name.lower()} {name} 0 {self.corner.vdd * level}"
                               for name, level in sorted(sides.items()))
        output = self.cell.output
        if hold is not None:
            termination, lines = "held", [f"vhold {output} 0 {hold:.6g}"]
        elif load is not None:
            termination, lines = "loaded", [f"cload {output} 0 {load:.6g}"]
        elif pin == output:
            termination, lines = "driven", [f"* {output} is the driven pin, with its driver off"]
        else:
            raise CharError(f"{self.cell.name} {pin}: an output neither loaded nor held")
        if initial is not None:
            termination += f" from {initial:g} V"
            lines.append(f".ic v({output})={initial:.6g}")
        return spice.render(
            "arc.sp", cell=self.cell.name, method=self.method, corner=self.corner.name, pin=pin,
            edge="rise" if input_rises else "fall", output=output, termination=termination,
            section=self.section, temp=self.corner.temp,
            netlist=self.netlist, vdd=self.corner.vdd, v_start=start, v_end=end, delay=delay,
            ramp=f"{rise:.6g}", sides=side_lines, ports=" ".join(self.ports),
            termination_line="\n".join(lines), control=control, **spice.OPTIONS)

    def point(self, label: str, pin: str, sides: dict, input_rises: bool, output_rises: bool | None,
              slew: float, load: float | None, hold: float | None = None,
              steps_per_ramp: float | None = None, initial: float | None = None,
              window: str | None = None, disable: bool = False) -> spice.Point:
        ramp = self.header.ramp_time(slew) * self.header.time_scale
        load_farad = None if load is None else load * self.header.cap_scale
        stop = first_stop(ramp, load_farad, window)
        tmax = min(ramp / (steps_per_ramp or STEPS_PER_RAMP), stop / STEPS_PER_RUN)
        # the grid's and the sweep's loaded runs; the window runs take a finer step already, and over the
        # creep's 50 ns a step fit for the edge cost three times the run (probe of 2026-12-25)
        if output_rises is not None and load is not None and window is None:
            tmax = first_step(tmax, self.expected_edge(pin, output_rises, slew, load))
        pulse = " ".join(f"{value:.6g}" for value in self.pulse(input_rises, ramp))
        alters = [f"alter @vin[pulse] = [ {pulse} ]"]
        if load_farad is not None:
            alters.append(f"alter cload = {load_farad:.6g}")
        deck = self.deck(pin, sides, input_rises, ramp, load_farad, hold, initial=initial)
        # every point sets its ramp and load by alter, so one circuit serves every point of an edge
        shape = (pin, tuple(sorted(sides.items())), input_rises, load_farad is None, hold, initial)
        if shape not in self._circuits:
            self._circuits[shape] = self.deck(pin, sides, input_rises, CIRCUIT_RAMP,
                                              None if load_farad is None else CIRCUIT_LOAD, hold, initial=initial)
        circuit = self._circuits[shape]
        settle = self.settle(pin, input_rises, output_rises, ramp) | {"window": window}
        if disable:
            settle |= {"disable": True, "hold_current": HOLD_CURRENT}
        return spice.Point(label=label, alters=alters, stop=stop, tmax=tmax, settle=settle, deck=deck,
                           circuit=circuit)

    def arc_termination(self, arc: cells.Arc, state: cells.SideState, edge: str) -> dict:
        """Initial level of one arc's loaded run: an enabled output starts at the other rail. A disabled
        output keeps the level it was driven to and floats on its load."""
        if arc.kind == cells.ENABLE:
            return {"initial": start_level(state, EDGES[edge], self.corner.vdd)}
        return {}

    def arc_point(self, label: str, arc: cells.Arc, state: cells.SideState, edge: str, slew: float,
                  load: float, steps_per_ramp: float | None = None, window: str | None = None) -> spice.Point:
        """A loaded run of one arc; a disabled output drives nothing, so the run gives only the pin's charge."""
        input_rises = EDGES[edge]
        way = None if arc.kind == cells.DISABLE else output_rises(state, input_rises)
        return self.point(label, arc.pin, state.levels, input_rises, way, slew, load,
                          steps_per_ramp=steps_per_ramp, window=window, **self.arc_termination(arc, state, edge))

    def disable_point(self, label: str, arc: cells.Arc, state: cells.SideState, edge: str, slew: float,
                      steps_per_ramp: float | None = None) -> spice.Point:
        """The disable delay's run: the output held at VDD/2, free of load, until the driver lets go."""
        if arc.kind != cells.DISABLE:
            raise CharError(f"{self.cell.name} {arc.pin}: a {arc.kind} arc has no disable run")
        return self.point(label, arc.pin, state.levels, EDGES[edge], None, slew, None, hold=0.5 * self.corner.vdd,
                          steps_per_ramp=steps_per_ramp, disable=True)

    def held_point(self, label: str, arc: cells.Arc, state: cells.SideState, edge: str,
                   slew: float) -> spice.Point:
        """The arc's input edge with the output held at its starting level (the Miller part's other run)."""
        input_rises = EDGES[edge]
        return self.point(label, arc.pin, state.levels, input_rises, None, slew, None,
                          hold=start_level(state, input_rises, self.corner.vdd),
                          steps_per_ramp=REFERENCE_STEPS_PER_RAMP, window="window")

    def scalar_termination(self, scalar: cells.ScalarState, load: float) -> dict:
        """Load and hold of the run of one capacitance state (three-state cells)."""
        if scalar.output == "held":
            return {"load": None, "hold": self.corner.vdd * scalar.level}
        if scalar.output == "driven":
            return {"load": None}
        return {"load": load}

    def scalar_point(self, label: str, pin: str, scalar: cells.ScalarState, edge: str, slew: float,
                     load: float, steps_per_ramp: float | None = REFERENCE_STEPS_PER_RAMP,
                     window: str = "window") -> spice.Point:
        """The run of one capacitance state of the pin. On an ordinary cell it is the loaded run of the
        pin's arc in that side state."""
        if self.cell.three_state is None:
            arc = self.cell.arc(pin)
            return self.arc_point(label, arc, arc.state(scalar.label), edge, slew, load, steps_per_ramp, window)
        return self.point(label, pin, scalar.levels, EDGES[edge], None, slew, steps_per_ramp=steps_per_ramp,
                          window=window, **self.scalar_termination(scalar, load))


def first_stop(ramp: float, load_farad: float | None, window: str | None = None) -> float:
    """The first stop time of a run; the measurement asks for longer runs from there."""
    stop = RAMP_DELAY + ramp + STOP_MARGIN + STOP_PER_FARAD * (load_farad or 0.0)
    return stop + {None: 0.0, "window": WINDOW, "creep": CREEP}[window]


_transitions: dict[tuple, list] = {}


def twin_transitions(path: Path, twin: str, pin: str, edge: str, cell: str) -> list[tuple]:
    """index_1, index_2 and values of each of the twin's {edge}_transition tables related to the pin, its
    disable groups left out; read once while the Liberty file stays the same."""
    try:
        stat = Path(path).stat()
    except OSError as error:
        raise CharError(f"{cell} {pin}: the twin's kit Liberty {path}: {error}") from error
    memo = (str(path), stat.st_mtime_ns, stat.st_size, twin, pin, edge)
    if memo not in _transitions:
        found = []
        try:
            for timing in liberty_tables.timing_groups(path, twin):
                # a disable group's tables describe an output let go, not an edge into a load
                if (timing.related_pin == pin and timing.kind != cells.DISABLE
                        and any(group == f"{edge}_transition" for group, _ in timing.tables)):
                    found.append(liberty_tables.read_table(path, twin, pin, f"{edge}_transition", timing.sense,
                                                           timing.kind))
        except liberty_tables.TableError as error:
            raise CharError(f"{cell} {pin}: the twin's {edge}_transition: {error}") from error
        if not found:
            raise CharError(f"{cell} {pin}: the twin {twin} has no {edge}_transition table related to {pin} "
                            f"in {path}")
        _transitions[memo] = found
    return _transitions[memo]


def first_step(tmax: float, expected_edge: float) -> float:
    """The first run's largest step: the ramp's and the run's bound, or finer where the expected output
    edge (s) would span fewer than 1.5 x EDGE_STEPS steps. The measurement asks for the same step, from the
    edge it measured, when an edge still falls short (measure.arc), and spice.MAX_REFINEMENTS such reruns
    are allowed. The edge's step is rounded to four figures, as those reruns' are."""
    if not (tmax > 0.0 and expected_edge > 0.0):
        raise CharError(f"a first step from a step of {tmax:g} s and an expected edge of {expected_edge:g} s")
    finer = float(f"{expected_edge / (1.5 * EDGE_STEPS):.4g}")
    return finer if finer < tmax else tmax


def output_rises(state: cells.SideState, input_rises: bool) -> bool:
    """The output's way: a three-state arc's state fixes it, else the input edge and the sense."""
    if state.rises is not None:
        return state.rises
    return input_rises if state.positive else not input_rises


def start_level(state: cells.SideState, input_rises: bool, vdd: float) -> float:
    """Output level before the input edge, where a held-output run holds it."""
    return 0.0 if output_rises(state, input_rises) else vdd


EDGES = {"rise": True, "fall": False}


# ---------------------------------------------------------------------------
# characterisation
# ---------------------------------------------------------------------------

def build_jobs(bench: Bench, grid: Grid, engine_key: str, split: int, pins: list[str] | None = None,
               reference_only: bool = False) -> tuple[list[spice.Job], dict]:
    """Jobs of every arc point in every side state, the held-output runs and the scalars' runs.

    Roles map to point keys: (pin, state, edge, "grid", row, column), (pin, state,
    edge, "disable", row) for a disable arc's delay, (pin, state, edge, "free") and
    (pin, state, edge, "held") for the Miller part, and (pin, capacitance state,
    edge, "scalar") and (..., "creep"). A run that two roles share is simulated once.
    """
    jobs: list[spice.Job] = []
    roles: dict = {}
    known: set[str] = set()
    base = Path(bench.netlist).parent
    middle_slew, middle_load = grid.reference
    cell = bench.cell
    batch: dict = {}

    def keyed(point: spice.Point) -> spice.Point:
        point.key = store.point_key(point.deck, base, engine_key, point.identity, batch)
        return point

    def single(name: str, role: tuple, point: spice.Point, probes: list[str]) -> None:
        roles[role] = keyed(point).key
        if point.key not in known:
            known.add(point.key)
            jobs.append(spice.Job(name, point.circuit, [point], "arc", probes))

    for arc in cell.arcs:
        if pins is not None and arc.pin not in pins:
            continue
        for state in arc.states:
            for edge in arc.edges:
                probes = [arc.pin.lower(), cell.output.lower(), "vin#branch"]
                kind = "" if arc.kind == cells.COMBINATIONAL else f"{arc.kind}/"
                name = f"{cell.name}/{bench.method}/{arc.pin}/{kind}{state.label.replace(' ', ',')}/{edge}"

                # loaded output over the grid, split by slew rows across workers
                rows = [middle_slew] if reference_only else list(range(len(grid.slews)))
                columns = [middle_load] if reference_only else list(range(len(grid.loads)))
                for part in range(split):
                    points = []
                    for row in rows[part::split]:
                        for column in columns:
                            # the rerun holds the receiver tables to 0.5 % at the reference point
                            fine = REFERENCE_STEPS_PER_RAMP if (row, column) == grid.reference else None
                            point = keyed(bench.arc_point(f"{edge}:{row}:{column}", arc, state, edge,
                                                          grid.slews[row], grid.loads[column], fine))
                            roles[(arc.pin, state.label, edge, "grid", row, column)] = point.key
                            points.append(point)
                    if points:
                        known.update(point.key for point in points)
                        jobs.append(spice.Job(f"{name}/{part}", points[0].circuit, points, "arc", probes))

                # a disable's delay, free of load: one run per slew
                if arc.kind == cells.DISABLE:
                    for part in range(split):
                        points = []
                        for row in rows[part::split]:
                            fine = REFERENCE_STEPS_PER_RAMP if row == middle_slew else None
                            point = keyed(bench.disable_point(f"{edge}:{row}:disable", arc, state, edge,
                                                              grid.slews[row], fine))
                            roles[(arc.pin, state.label, edge, "disable", row)] = point.key
                            points.append(point)
                        if points:
                            known.update(point.key for point in points)
                            jobs.append(spice.Job(f"{name}/disable/{part}", points[0].circuit, points, "arc",
                                                  [arc.pin.lower(), "vin#branch", HOLD_CURRENT]))

                # free and held output at the reference point, with the scalar's window (Miller part).
                # The Miller part is the difference of two charges a few thousandths apart on a mux2
                # select pin, so both runs take a step five times finer than the grid's.
                free = bench.arc_point(f"{edge}:free", arc, state, edge, grid.slews[middle_slew],
                                       grid.loads[middle_load], REFERENCE_STEPS_PER_RAMP, window="window")
                single(f"{name}/free", (arc.pin, state.label, edge, "free"), free, probes)
                held = bench.held_point(f"{edge}:held", arc, state, edge, grid.slews[middle_slew])
                single(f"{name}/held", (arc.pin, state.label, edge, "held"), held, [arc.pin.lower(), "vin#branch"])

    # scalar capacitance; on an ordinary cell the free run above is the scalar's run. The creep takes its
    # own run at the grid's step, because the reference step over 50 ns passes the limit of time points.
    for pin in cell.capacitance_pins:
        if pins is not None and pin not in pins:
            continue
        for scalar in cell.scalar_states(pin):
            for edge in EDGES:
                name = f"{cell.name}/{bench.method}/{pin}/scalar/{scalar.label.replace(' ', ',')}/{edge}"
                probes = list(dict.fromkeys([pin.lower(), cell.output.lower(), "vin#branch"]))
                for role, steps, window in (("scalar", REFERENCE_STEPS_PER_RAMP, "window"),
                                            ("creep", None, "creep")):
                    point = bench.scalar_point(f"{edge}:{role}", pin, scalar, edge, grid.slews[middle_slew],
                                               grid.loads[middle_load], steps, window)
                    single(f"{name}/{role}" if role == "creep" else name, (pin, scalar.label, edge, role), point,
                           probes)
    return jobs, roles


def prepare(kit: kits.Kit, cell: Cell, method: str, corner_name: str, build: Path) -> tuple[Bench, Grid, str]:
    """Testbench with a freshly written netlist, its grid and the engine part of the cache key."""
    header = kits.read_header(kit.liberty(corner_name))
    # the bench reads the corner section before any netlist work
    bench = Bench(kit, cell, method, kits.corner(corner_name), header,
                  cells.netlist_path(build, method, cell.name).resolve())
    cells.write_netlist(cell, method, kit, build, corner_name)
    return bench, cell_grid(kit, cell, corner_name), store.engine_digest(MEASURE_SOURCES, header.key())


def request(jobs: list[spice.Job], what: str):
    """Steps of one request: the jobs go to the engine, and any failed run fails the request."""
    results, failed = yield jobs
    if failed:
        names = "\n  ".join(sorted(failed.values())[:20])
        raise CharError(f"{what}: {len(failed)} failed runs, nothing written:\n  {names}")
    return results


def _run(engine: scheduler.Engine, jobs: list[spice.Job], what: str) -> dict:
    return scheduler.drive(engine, request(jobs, what))


def measure_steps(bench: Bench, grid: Grid, engine_key: str, split: int = 4):
    """Steps of the measured tables of a prepared testbench on one grid."""
    jobs, roles = build_jobs(bench, grid, engine_key, split)
    results = yield from request(jobs, f"{bench.cell.name} {bench.method} {bench.corner.name}")
    return tables(bench.cell, bench.method, bench.corner.name, grid, bench.header, roles, results)


def measure(bench: Bench, grid: Grid, engine_key: str, engine: scheduler.Engine, split: int = 4) -> dict:
    """Measured tables of a prepared testbench on one grid."""
    return scheduler.drive(engine, measure_steps(bench, grid, engine_key, split))


def pin_capacitance(kit: kits.Kit, cell: Cell, pin: str, method: str, corner_name: str, build: Path,
                    engine: scheduler.Engine) -> dict:
    """Settled and ramp-window capacitance of one pin in every state, at the reference point."""
    if pin not in cell.capacitance_pins:
        raise cells.CellError(f"cell {cell.name} has no input pin {pin!r} (pins with a capacitance: "
                              f"{', '.join(cell.capacitance_pins)})")
    bench, grid, engine_key = prepare(kit, cell, method, corner_name, build)
    jobs, roles = build_jobs(bench, grid, engine_key, 1, pins=[pin], reference_only=True)
    results = _run(engine, jobs, f"{cell.name} {pin} {method} {corner_name}")
    decks = Path(build) / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    runs = {}
    for job in jobs:
        for point in job.points:
            path = decks / f"{point.key[:16]}.sp"
            path.write_text(point.deck)
            runs[job.name] = str(path)
    row, column = grid.reference
    figures = {"reference": (grid.slews[row], grid.loads[column]), "runs": runs}
    for edge in EDGES:
        figures[edge] = pin_figures(cell, pin, edge, roles, results, grid, bench.header.cap_scale)
    return figures


# ---------------------------------------------------------------------------
# side states
# ---------------------------------------------------------------------------

def slowest(candidates: dict[str, float]) -> str:
    """The candidate of the largest delay; the first named wins a tie."""
    return max(candidates, key=lambda name: (candidates[name], -list(candidates).index(name)))


def largest(candidates: dict[str, float]) -> str:
    """The state of the largest capacitance; the first named wins a tie."""
    return max(candidates, key=lambda name: (abs(candidates[name]), -list(candidates).index(name)))


def spread(values: list[float]) -> float:
    """Spread across side states as a share of the largest."""
    magnitudes = [abs(value) for value in values]
    if not magnitudes or max(magnitudes) == 0.0:
        raise CharError("no figure to take a spread of")
    return (max(magnitudes) - min(magnitudes)) / max(magnitudes)


def describe(cell: Cell, pin: str, label: str) -> str:
    """How one capacitance state of the pin is measured, for reports and Liberty comments."""
    return cell.scalar_state(pin, label).describe(pin, cell.output)


def miller_arc(cell: Cell, pin: str, edge: str) -> cells.Arc | None:
    """The arc whose free and held runs give the pin's Miller part on this input edge."""
    for arc in cell.arcs_of(pin) if pin in cell.inputs else []:
        if edge in arc.edges:
            return arc
    return None


def pin_figures(cell: Cell, pin: str, edge: str, roles: dict, results: dict, grid: Grid, cap_unit: float) -> dict:
    """Settled and ramp-window capacitance of one input edge, per state, the state taken and the Miller parts.

    The scalar is the settled charge of the largest of the pin's capacitance
    states. The Miller part is the loaded arc run at the reference point less the
    same edge with the output held at its starting level, per side state of the
    arc that runs this edge; a three-state output has none.
    """
    per_state = {}
    for scalar in cell.scalar_states(pin):
        run = results[roles[(pin, scalar.label, edge, "scalar")]]
        creep = results[roles[(pin, scalar.label, edge, "creep")]]["creep_capacitance"]
        per_state[scalar.label] = {"settled": run["settled_capacitance"] / cap_unit,
                                   "ramp": run["ramp_capacitance"] / cap_unit, "creep": creep / cap_unit}
    chosen = largest({label: figures["settled"] for label, figures in per_state.items()})
    figures = per_state[chosen] | {"capacitance": per_state[chosen]["settled"], "state": chosen,
                                   "measured": describe(cell, pin, chosen),
                                   "spread": spread([item["settled"] for item in per_state.values()]),
                                   "states": per_state, "miller": {}}
    arc = miller_arc(cell, pin, edge)
    if arc is None:
        return figures
    for state in arc.states:
        free = results[roles[(pin, state.label, edge, "free")]]
        kept = results[roles[(pin, state.label, edge, "held")]]
        figures["miller"][state.label] = {
            "kind": arc.kind,
            "held_settled": kept["settled_capacitance"] / cap_unit,
            "held_ramp": kept["ramp_capacitance"] / cap_unit,
            "miller_settled": (free["settled_capacitance"] - kept["settled_capacitance"]) / cap_unit,
            "miller_ramp": (free["ramp_capacitance"] - kept["ramp_capacitance"]) / cap_unit}
    # the Miller part reported beside the scalar: the scalar's own state where the arc has it,
    # else the arc state of the largest free charge (elt_ebufn A is measured with the driver off)
    if chosen in figures["miller"]:
        label = chosen
    else:
        label = largest({state.label: results[roles[(pin, state.label, edge, "free")]]["settled_capacitance"]
                         for state in arc.states})
    figures |= {"miller_state": label, "miller_settled": figures["miller"][label]["miller_settled"],
                "miller_ramp": figures["miller"][label]["miller_ramp"]}
    return figures


def sense_groups(arc: cells.Arc) -> list[tuple[str, list]]:
    """Timing groups of one arc: a non_unate pin gets one per sense, as the kit writes mux2_1's S."""
    if arc.sense != "non_unate":
        return [(arc.sense, list(arc.states))]
    return [("positive_unate", [state for state in arc.states if state.positive]),
            ("negative_unate", [state for state in arc.states if not state.positive])]


def delay_candidates(arc: cells.Arc, states: list, out_edge: str) -> list[tuple[cells.SideState, str]]:
    """The (side state, input edge) runs of a timing group that give this output edge."""
    return [(state, edge) for state in states for edge in arc.edges
            if output_rises(state, EDGES[edge]) == (out_edge == "rise")]


def tables(cell: Cell, method: str, corner_name: str, grid: Grid, header: kits.Header,
           roles: dict, results: dict) -> dict:
    """Measured figures in Liberty units, the input of the Liberty writer.

    Each sense of an arc is one timing group. Its delay and transition tables each
    take, point by point, the slowest of its side states (a three_state_disable group
    has no transition). Its receiver tables take, point by
    point, the state of the largest ramp-window charge, on each input edge that the
    arc runs. The scalars of an input edge come from the largest settled charge over
    the pin's capacitance states.
    """
    time_unit = header.time_scale
    cap_unit = header.cap_scale
    row_ref, column_ref = grid.reference
    size = range(len(grid.slews)), range(len(grid.loads))
    data = {"cell": cell.name, "twin": cell.twin, "method": method, "corner": corner_name,
            "output": cell.output, "function": cell.function, "three_state": cell.three_state,
            "index_1": grid.slews, "index_2": grid.loads,
            "reference": {"input_net_transition": grid.slews[row_ref],
                          "total_output_net_capacitance": grid.loads[column_ref]},
            "arcs": {}, "pins": {}}
    for arc in cell.arcs:
        def run(state, edge, row, column):
            return results[roles[(arc.pin, state.label, edge, "grid", row, column)]]

        def timed(state, edge, row, column):
            if arc.kind == cells.DISABLE:
                return results[roles[(arc.pin, state.label, edge, "disable", row)]]
            return run(state, edge, row, column)

        timings = []
        for sense, states in sense_groups(arc):
            entry = {"sense": sense, "kind": arc.kind, "edges": list(arc.edges),
                     "states": [state.label for state in states], "tables": {}, "chosen": {}, "spread": {}}

            # delay and transition per output edge
            for out_edge in EDGES:
                candidates = delay_candidates(arc, states, out_edge)
                if not candidates:
                    continue
                # The transition is the slowest of the states too, not the slowest delay's own: where two
                # states' delays cross, the latter jumps (mux2_1 A0 rise_transition by 9.8 %), and no grid
                # can interpolate a jump to 5 %.
                figures = ("delay",) if arc.kind == cells.DISABLE else ("delay", "transition")
                for figure in figures:
                    table = [[0.0 for _ in size[1]] for _ in size[0]]
                    counts: dict[str, int] = {}
                    for row in size[0]:
                        for column in size[1]:
                            values = {f"{state.label} {edge}": timed(state, edge, row, column)[figure]
                                      for state, edge in candidates}
                            name = slowest(values)
                            table[row][column] = values[name] / time_unit
                            counts[name] = counts.get(name, 0) + 1
                    at_reference = {f"{state.label} {edge}": timed(state, edge, row_ref, column_ref)[figure]
                                    for state, edge in candidates}
                    group = f"cell_{out_edge}" if figure == "delay" else f"{out_edge}_transition"
                    entry["tables"][group] = table
                    entry["chosen"][group] = {"reference": slowest(at_reference), "points": counts}
                    entry["spread"][group] = spread(list(at_reference.values()))

            # receiver tables per input edge, both parts from the state of the largest ramp charge
            for edge in arc.edges:
                parts = {"1": [[0.0 for _ in size[1]] for _ in size[0]],
                         "2": [[0.0 for _ in size[1]] for _ in size[0]]}
                counts = {}
                for row in size[0]:
                    for column in size[1]:
                        ramps = {state.label: run(state, edge, row, column)["ramp_capacitance"] for state in states}
                        label = largest(ramps)
                        found = run(arc.state(label), edge, row, column)
                        for part, table in parts.items():
                            table[row][column] = found[f"receiver_capacitance{part}"] / cap_unit
                        counts[label] = counts.get(label, 0) + 1
                at_reference = {state.label: run(state, edge, row_ref, column_ref)["ramp_capacitance"]
                                for state in states}
                for part, table in parts.items():
                    entry["tables"][f"receiver_capacitance{part}_{edge}"] = table
                entry["chosen"][f"receiver_capacitance_{edge}"] = {"reference": largest(at_reference),
                                                                   "points": counts}
            timings.append(entry)
        data["arcs"].setdefault(arc.pin, []).extend(timings)

    # pin charge per input edge, over the pin's capacitance states
    for pin in cell.capacitance_pins:
        data["pins"][pin] = {edge: pin_figures(cell, pin, edge, roles, results, grid, cap_unit) for edge in EDGES}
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
                "reference", "arcs", "pins", "sizing"):
        if key not in data:
            raise CharError(f"measurements at {path} lack {key!r}")
    return data
