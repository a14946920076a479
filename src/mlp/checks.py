# ---------------------------------------------------------------------------
# checks.py : second simulations of the capacitance figures
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, char, kit as kits, liberty, spice

RERUN_BOUND = 0.005          # capacitance rerun at the characterisation point
MILLER_BOUND = 0.02          # Miller part against its second simulation
MILLER_FLOOR = 0.002e-3      # pF; a smaller difference always passes
RERUN_STEPS_PER_RAMP = 200   # ten times the grid's steps, twice the reference point's
NGSPICE = "ngspice"
RERUN_STRETCHES = 3          # doublings of the run before an unsettled charge fails
PIN_SETTLED = 1e-3           # the pin's charge over the run's last tenth, as in the characterisation
MEASURE_LINE = re.compile(r"^\s*(q_ramp|q_first|q_settled|q_tenth)\s*=\s*([-+0-9.eE]+)", re.M)
MEASURED = {"q_ramp", "q_first", "q_settled", "q_tenth"}


class CheckError(RuntimeError):
    """A check that cannot run; never a pass."""


@dataclass
class Comparison:
    name: str
    table: float
    rerun: float
    bound: float
    floor: float = 0.0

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
        verdict = "pass" if self.passed else "FAIL"
        if abs(self.table - self.rerun) <= self.floor:
            apart = f"{(self.table - self.rerun) * 1e3:+.4f} fF apart (floor {self.floor * 1e3:g} fF)"
        else:
            apart = f"{self.error * 100:+.3f} % (bound {self.bound * 100:g} %)"
        return f"{verdict} {self.name}: table {self.table * 1e3:.4f} fF, rerun {self.rerun * 1e3:.4f} fF, {apart}"


# ---------------------------------------------------------------------------
# standalone ngspice run
# ---------------------------------------------------------------------------

def batch_charge(deck: str, folder: Path) -> dict[str, float]:
    """Run one deck in a separate ngspice process and read its integrals."""
    if shutil.which(NGSPICE) is None:
        raise CheckError(f"{NGSPICE} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rerun.sp"
    path.write_text(deck)
    try:
        run = subprocess.run([NGSPICE, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"ngspice rerun timed out: {path}") from error
    (folder / "rerun.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CheckError(f"ngspice rerun failed ({run.returncode}): {path}")
    found = {name: float(value) for name, value in MEASURE_LINE.findall(run.stdout)}
    if set(found) != MEASURED:
        raise CheckError(f"ngspice rerun printed {sorted(found)}, not {sorted(MEASURED)}: {path}")
    return found


def rerun_deck(bench: char.Bench, pin: str, state: cells.SideState, input_rises: bool, slew: float,
               load: float | None, hold: float | None, stretch: int = 0) -> str:
    header = bench.header
    ramp = header.ramp_time(slew) * header.time_scale
    load_farad = None if load is None else load * header.cap_scale
    # The first stop is the characterisation's: a stack's middle node creeps, so the settled charge
    # of a window twice as long differs (design review F2).
    stop = (char.RAMP_DELAY + ramp + char.STOP_MARGIN + char.STOP_PER_FARAD * (load_farad or 0.0)) * 2 ** stretch
    control = spice.render("control.sp", step=f"{stop / 1000:.6g}", stop=f"{stop:.6g}",
                           tmax=f"{ramp / RERUN_STEPS_PER_RAMP:.6g}", delay=f"{char.RAMP_DELAY:.6g}",
                           ramp_end=f"{char.RAMP_DELAY + ramp:.6g}",
                           ramp_mid=f"{char.RAMP_DELAY + ramp / 2.0:.6g}",
                           tenth=f"{stop - 0.1 * stop:.6g}")
    return bench.deck(pin, state.levels, input_rises, ramp, load_farad, hold, control=control)


def settled_charge(bench: char.Bench, pin: str, state: cells.SideState, input_rises: bool, slew: float,
                   load: float | None, hold: float | None, folder: Path) -> dict[str, float]:
    """Integrals of one second simulation whose run is long enough for the pin's charge to settle."""
    for stretch in range(RERUN_STRETCHES + 1):
        found = batch_charge(rerun_deck(bench, pin, state, input_rises, slew, load, hold, stretch), folder)
        if abs(found["q_settled"] - found["q_tenth"]) < PIN_SETTLED * abs(found["q_settled"]):
            return found
    raise CheckError(f"{folder}: the pin's charge has not settled after {RERUN_STRETCHES} doublings of the run")


# ---------------------------------------------------------------------------
# capacitance rerun and Miller part
# ---------------------------------------------------------------------------

def capacitance_rerun(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path,
                      library: Path, jobs: int | None = None) -> list[Comparison]:
    """Liberty capacitance figures, Miller parts and side states against separate ngspice runs.

    The pin scalars are held to the settled charge at the reference point and at
    the fastest and the slowest slew; the receiver tables, both Miller parts and
    every side state's settled charge are held at the reference point. Every run
    takes the side state that the measurement file records.
    """
    corner = kits.corner(corner_name)
    header = kits.read_header(kit.liberty(corner_name))
    netlist = cells.netlist_path(build, method, cell.name).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    bench = char.Bench(kit, cell, method, corner, header, netlist)
    data = char.read(build, corner_name, method, cell.name)
    written = kits.cell_pin_capacitance(library, cell.name)
    slews = data["index_1"]
    slew = data["reference"]["input_net_transition"]
    load = data["reference"]["total_output_net_capacitance"]
    row = slews.index(slew)
    column = data["index_2"].index(load)

    # second simulations, each in its own folder
    runs = {}
    for arc in cell.arcs:
        if arc.pin not in written:
            raise CheckError(f"{library}: cell {cell.name} has no capacitance on pin {arc.pin}")
        for edge, input_rises in char.EDGES.items():
            if f"{edge}_capacitance" not in written[arc.pin]:
                raise CheckError(f"{library}: pin {arc.pin} of {cell.name} has no {edge}_capacitance")
            state = arc.state(data["pins"][arc.pin][edge]["state"])
            folder = Path(build) / "run" / "rerun" / method / cell.name / arc.pin / edge
            for other in arc.states:
                runs[(arc.pin, edge, "state", other.label)] = (
                    arc.pin, other, input_rises, slew, load, None,
                    folder / other.label.replace(" ", "_").replace("=", ""))
            for where, point in (("fastest", slews[0]), ("slowest", slews[-1])):
                runs[(arc.pin, edge, where)] = (arc.pin, state, input_rises, point, load, None, folder / where)
            level = char.start_level(state, input_rises, corner.vdd)
            runs[(arc.pin, edge, "held")] = (arc.pin, state, input_rises, slew, None, level, folder / "held")
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0)) or 1) as pool:
        futures = {key: pool.submit(settled_charge, bench, *task) for key, task in runs.items()}
        found = {key: future.result() for key, future in futures.items()}

    comparisons = []
    for arc in cell.arcs:
        for edge, input_rises in char.EDGES.items():
            figures = data["pins"][arc.pin][edge]
            swing = corner.vdd if input_rises else -corner.vdd
            name = f"{cell.name}/{method}/{arc.pin}"

            def capacitance(charge: float, span: float = swing) -> float:
                # i(vin) flows from + through the source, so the pin's charge is its negative
                return -charge / span / header.cap_scale

            # scalar at the reference point, the fastest and the slowest slew
            key = f"{edge}_capacitance"
            free = found[(arc.pin, edge, "state", figures["state"])]
            for where, run in (("reference", free), ("fastest", found[(arc.pin, edge, "fastest")]),
                               ("slowest", found[(arc.pin, edge, "slowest")])):
                comparisons.append(Comparison(f"{name}/{key}@{where}", written[arc.pin][key],
                                              capacitance(run["q_settled"]), RERUN_BOUND))

            # receiver tables at the reference point, in the state each timing group records there
            for timing in data["arcs"][arc.pin]:
                label = timing["chosen"][f"receiver_capacitance_{edge}"]["reference"]
                chosen = found[(arc.pin, edge, "state", label)]
                first = capacitance(chosen["q_first"], swing / 2.0)
                second = capacitance(chosen["q_ramp"] - chosen["q_first"], swing / 2.0)
                for part, rerun in (("1", first), ("2", second)):
                    group = f"receiver_capacitance{part}_{edge}"
                    table = liberty.read_table(library, cell.name, arc.pin, group, timing["sense"])
                    comparisons.append(Comparison(f"{name}/{timing['sense']}/{group}", table[row][column],
                                                  rerun, RERUN_BOUND))

            # Miller parts, ramp window and settled
            held = found[(arc.pin, edge, "held")]
            comparisons.append(Comparison(f"{name}/{edge}_miller_ramp", figures["miller_ramp"],
                                          capacitance(free["q_ramp"] - held["q_ramp"]), MILLER_BOUND, MILLER_FLOOR))
            comparisons.append(Comparison(f"{name}/{edge}_miller_settled", figures["miller_settled"],
                                          capacitance(free["q_settled"] - held["q_settled"]),
                                          MILLER_BOUND, MILLER_FLOOR))

            # every other side state's settled charge, the inputs of the spread
            for other in arc.states:
                if other.label != figures["state"]:
                    comparisons.append(Comparison(f"{name}/{edge}_settled[{other.label}]",
                                                  figures["states"][other.label]["settled"],
                                                  capacitance(found[(arc.pin, edge, "state", other.label)]["q_settled"]),
                                                  RERUN_BOUND))
    return comparisons
