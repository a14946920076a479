# ---------------------------------------------------------------------------
# checks.py : second simulations of the capacitance figures
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, char, disable, kit as kits, liberty, spice
from mlp.measure import SETTLED, WINDOW

RERUN_BOUND = 0.005          # capacitance rerun at the characterisation point
MILLER_BOUND = 0.02          # Miller part against its second simulation
MILLER_FLOOR = 0.002e-3      # pF; a smaller difference always passes
RERUN_STEPS_PER_RAMP = 200   # ten times the grid's steps, twice the reference point's
NGSPICE = "ngspice"
RERUN_STRETCHES = 3          # doublings of the run before an unsettled charge fails
MEASURE_LINE = re.compile(r"^\s*(q_ramp|q_first|q_settled|window_end|t_settled|deviation_end)\s*=\s*([-+0-9.eE]+)", re.M)
MEASURED = {"q_ramp", "q_first", "q_settled", "window_end"}
SHORT = "window_end past the run"


class CheckError(RuntimeError):
    """A check that cannot run; never a pass."""


@dataclass
class Comparison:
    name: str
    table: float
    rerun: float
    bound: float
    floor: float = 0.0
    note: str = ""             # a figure reported and not judged, with the reason

    @property
    def error(self) -> float:
        if self.rerun == 0.0:
            raise CheckError(f"{self.name}: rerun gave zero")
        return (self.table - self.rerun) / abs(self.rerun)

    @property
    def passed(self) -> bool:
        # a Miller part can be zero where the output does not reach the pin (mux2's data inputs)
        if abs(self.table - self.rerun) <= self.floor:
            return True
        return abs(self.error) <= self.bound

    def line(self) -> str:
        verdict = "note" if self.note else "pass" if self.passed else "FAIL"
        if abs(self.table - self.rerun) <= self.floor:
            apart = f"{(self.table - self.rerun) * 1e3:+.4f} fF apart (floor {self.floor * 1e3:g} fF)"
        else:
            apart = f"{self.error * 100:+.3f} % (bound {self.bound * 100:g} %)"
        text = f"{verdict} {self.name}: table {self.table * 1e3:.4f} fF, rerun {self.rerun * 1e3:.4f} fF, {apart}"
        return text + (f"; not judged: {self.note}" if self.note else "")


# ---------------------------------------------------------------------------
# standalone ngspice run
# ---------------------------------------------------------------------------

def batch_charge(deck: str, folder: Path) -> dict[str, float]:
    """Run one deck in a separate ngspice process and read its integrals."""
    try:
        stdout = spice.batch(deck, folder, "rerun", NGSPICE)
    except spice.SpiceError as error:
        raise CheckError(f"rerun: {error}") from error
    if SHORT in stdout:
        return {}
    found = {name: float(value) for name, value in MEASURE_LINE.findall(stdout)}
    if set(found) - {"t_settled", "deviation_end"} != MEASURED:
        raise CheckError(f"ngspice rerun printed {sorted(found)}, not {sorted(MEASURED)}: {folder / 'rerun.sp'}")
    return found


@dataclass(frozen=True)
class Run:
    """One second simulation: an input edge on a pin, the other inputs' levels and the output's termination."""
    pin: str
    levels: tuple               # sorted (name, level) pairs
    input_rises: bool
    slew: float                 # Liberty time unit
    load: float | None          # Liberty capacitance unit
    hold: float | None = None   # V
    initial: float | None = None  # V of an enabled output at the operating point
    target: float | None = None   # V of the rail a driven output settles at; None where none is driven

    @property
    def folder_name(self) -> str:
        levels = "_".join(f"{name}{level}" for name, level in self.levels) or "none"
        output = ("held" if self.hold is not None else "enabled" if self.initial is not None
                  else "free" if self.target is not None else "floating")
        edge = "rise" if self.input_rises else "fall"
        return f"{self.pin}/{edge}/{levels}_{output}_{self.slew:.6g}_{self.load}"


def _target(bench: char.Bench, arc: cells.Arc, state: cells.SideState, edge: str) -> float | None:
    if arc.kind == cells.DISABLE:
        return None
    return bench.corner.vdd if char.output_rises(state, char.EDGES[edge]) else 0.0


def arc_run(bench: char.Bench, arc: cells.Arc, state: cells.SideState, edge: str, slew: float,
            load: float) -> Run:
    """The characterisation's loaded run of one arc, as a second simulation."""
    return Run(arc.pin, tuple(sorted(state.levels.items())), char.EDGES[edge], slew, load,
               target=_target(bench, arc, state, edge), **bench.arc_termination(arc, state, edge))


def held_run(bench: char.Bench, arc: cells.Arc, state: cells.SideState, edge: str, slew: float) -> Run:
    level = char.start_level(state, char.EDGES[edge], bench.corner.vdd)
    return Run(arc.pin, tuple(sorted(state.levels.items())), char.EDGES[edge], slew, None, hold=level)


def scalar_run(bench: char.Bench, pin: str, scalar: cells.ScalarState, edge: str, slew: float,
               load: float) -> Run:
    """The run of one capacitance state; on an ordinary cell that is the arc's loaded run."""
    if bench.cell.three_state is None:
        arc = bench.cell.arc(pin)
        return arc_run(bench, arc, arc.state(scalar.label), edge, slew, load)
    return Run(pin, tuple(sorted(scalar.levels.items())), char.EDGES[edge], slew,
               **bench.scalar_termination(scalar, load))


def rerun_deck(bench: char.Bench, run: Run, stretch: int = 0, window: float = WINDOW) -> str:
    """The run as a separate ngspice deck whose own meas takes the scalar's window: from the ramp's start
    until `window` after the later of the ramp's end and the output's last entry within SETTLED of its rail."""
    header = bench.header
    ramp = header.ramp_time(run.slew) * header.time_scale
    load_farad = None if run.load is None else run.load * header.cap_scale
    stop = (char.first_stop(ramp, load_farad) + window) * 2 ** stretch
    ramp_end = char.RAMP_DELAY + ramp
    if run.target is None:
        switched = f"let switched = {ramp_end:.6g}"
    else:
        band = SETTLED * bench.corner.vdd
        switched = "\n".join([
            f"let deviation = abs(v({bench.cell.output.lower()}) - {run.target:g})",
            f"meas tran t_settled when deviation={band:.6g} cross=last",
            "let deviation_end = deviation[length(deviation) - 1]",
            "print deviation_end",
            f"let switched = {ramp_end:.6g}",
            f"if t_settled > {ramp_end:.6g}",
            "  let switched = t_settled",
            "end"])
    control = spice.render("control.sp", step=f"{stop / 1000:.6g}", stop=f"{stop:.6g}",
                           tmax=f"{ramp / RERUN_STEPS_PER_RAMP:.6g}", delay=f"{char.RAMP_DELAY:.6g}",
                           ramp_end=f"{ramp_end:.6g}", ramp_mid=f"{char.RAMP_DELAY + ramp / 2.0:.6g}",
                           switched=switched, window=f"{window:.6g}")
    return bench.deck(run.pin, dict(run.levels), run.input_rises, ramp, load_farad, run.hold, control=control,
                      initial=run.initial)


def settled_charge(bench: char.Bench, run: Run, folder: Path, window: float = WINDOW) -> dict[str, float]:
    """Integrals of one second simulation, run long enough to hold the scalar's window."""
    for stretch in range(RERUN_STRETCHES + 1):
        found = batch_charge(rerun_deck(bench, run, stretch, window), folder)
        # an output that ends outside SETTLED of its rail has not settled and asks for a longer run
        if found and (run.target is None or ("t_settled" in found and "deviation_end" in found
                                             and found["deviation_end"] <= SETTLED * bench.corner.vdd)):
            return found
    raise CheckError(f"{folder}: the window ends past the run, or the output has not settled, after "
                     f"{RERUN_STRETCHES} doublings")


# ---------------------------------------------------------------------------
# capacitance rerun and Miller part
# ---------------------------------------------------------------------------

def capacitance_rerun(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path,
                      library: Path, jobs: int | None = None) -> list[Comparison]:
    """Liberty capacitance figures, Miller parts and side states against separate ngspice runs.

    The pin scalars are held to the settled charge at the reference point and at
    the fastest and the slowest slew, in the state that the measurement file
    records and with the output as it was measured (free, held, or the driven
    pin); the receiver tables, both Miller parts and every other state's settled
    charge are held at the reference point.
    """
    corner = kits.corner(corner_name)
    header = kits.read_header(kit.liberty(corner_name))
    netlist = cells.netlist_path(build, method, cell.name).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    bench = char.Bench(kit, cell, method, corner, header, netlist)
    data = disable.written(kit, build, corner_name, char.read(build, corner_name, method, cell.name))
    written = kits.cell_pin_capacitance(library, cell.name)
    slews = data["index_1"]
    slew = data["reference"]["input_net_transition"]
    load = data["reference"]["total_output_net_capacitance"]
    row = slews.index(slew)
    column = data["index_2"].index(load)

    # what each comparison needs, then every distinct run once, each in its own folder
    wanted: list[tuple] = []      # (name, table value, run, part, bound, floor, minus run, note)
    for pin in cell.capacitance_pins:
        if pin not in written:
            raise CheckError(f"{library}: cell {cell.name} has no capacitance on pin {pin}")
        if pin not in data["pins"]:
            raise CheckError(f"measurements of {cell.name} {method} have no pin {pin}")
        for edge in char.EDGES:
            key = f"{edge}_capacitance"
            if key not in written[pin]:
                raise CheckError(f"{library}: pin {pin} of {cell.name} has no {key}")
            figures = data["pins"][pin][edge]
            name = f"{cell.name}/{method}/{pin}"
            scalar = cell.scalar_state(pin, figures["state"])

            # scalar at the reference point, the fastest and the slowest slew; a three-state output's charge
            # still creeps through its window, so it moves with slew and only the playback judges it there
            for where, point in (("reference", slew), ("fastest", slews[0]), ("slowest", slews[-1])):
                note = ("a three-state output's charge still creeps through its window and moves with slew; the "
                        "playback holds it at 5 % or 0.05 fF" if scalar.output == "driven" and where != "reference"
                        else "")
                wanted.append((f"{name}/{key}@{where}", written[pin][key],
                               scalar_run(bench, pin, scalar, edge, point, load), "settled", RERUN_BOUND, 0.0, None,
                               note))

            # every other state's settled charge, the inputs of the spread
            for other in cell.scalar_states(pin):
                if other.label != figures["state"]:
                    wanted.append((f"{name}/{edge}_settled[{other.label}]", figures["states"][other.label]["settled"],
                                   scalar_run(bench, pin, other, edge, slew, load), "settled", RERUN_BOUND, 0.0, None,
                                   ""))

            # receiver tables at the reference point, in the state each timing group records there
            for timing in data["arcs"].get(pin, []):
                if edge not in timing["edges"]:
                    continue
                arc = next(arc for arc in cell.arcs_of(pin) if arc.kind == timing["kind"])
                label = timing["chosen"][f"receiver_capacitance_{edge}"]["reference"]
                run = arc_run(bench, arc, arc.state(label), edge, slew, load)
                for part in ("1", "2"):
                    group = f"receiver_capacitance{part}_{edge}"
                    table = liberty.read_table(library, cell.name, pin, group, timing["sense"], arc.kind)
                    wanted.append((f"{name}/{timing['sense']}/{group}", table[row][column], run, part,
                                   RERUN_BOUND, 0.0, None, ""))

            # Miller parts, ramp window and settled
            arc = char.miller_arc(cell, pin, edge)
            if arc is not None:
                state = arc.state(figures["miller_state"])
                free = arc_run(bench, arc, state, edge, slew, load)
                held = held_run(bench, arc, state, edge, slew)
                wanted.append((f"{name}/{edge}_miller_ramp", figures["miller_ramp"], free, "ramp",
                               MILLER_BOUND, MILLER_FLOOR, held, ""))
                wanted.append((f"{name}/{edge}_miller_settled", figures["miller_settled"], free, "settled",
                               MILLER_BOUND, MILLER_FLOOR, held, ""))

    runs = list(dict.fromkeys([item[2] for item in wanted] + [item[6] for item in wanted if item[6]]))
    base = Path(build) / "run" / "rerun" / method / cell.name
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0)) or 1) as pool:
        futures = {run: pool.submit(settled_charge, bench, run, base / run.folder_name) for run in runs}
        found = {run: future.result() for run, future in futures.items()}

    def capacitance(run: Run, part: str) -> float:
        # i(vin) flows from + through the source, so the pin's charge is its negative
        swing = corner.vdd if run.input_rises else -corner.vdd
        charges = found[run]
        charge, span = {"settled": (charges["q_settled"], swing), "ramp": (charges["q_ramp"], swing),
                        "1": (charges["q_first"], swing / 2.0),
                        "2": (charges["q_ramp"] - charges["q_first"], swing / 2.0)}[part]
        return -charge / span / header.cap_scale

    comparisons = []
    for name, table, run, part, bound, floor, minus, note in wanted:
        rerun = capacitance(run, part) - (capacitance(minus, part) if minus else 0.0)
        comparisons.append(Comparison(name, table, rerun, bound, floor, note))
    return comparisons
