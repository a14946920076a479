# ---------------------------------------------------------------------------
# checks.py : second simulations of the capacitance figures
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, char, kit as kits, liberty, spice

RERUN_BOUND = 0.005          # capacitance rerun at the characterisation point
MILLER_BOUND = 0.02          # Miller part against its second simulation
MILLER_FLOOR = 0.002e-3      # pF; a smaller difference always passes
RERUN_STEPS_PER_RAMP = 200   # ten times finer than the characterisation
NGSPICE = "ngspice"
MEASURE_LINE = re.compile(r"^\s*(q_ramp|q_first|q_settled)\s*=\s*([-+0-9.eE]+)", re.M)
MEASURED = {"q_ramp", "q_first", "q_settled"}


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
        if self.rerun == 0.0:
            raise CheckError(f"{self.name}: rerun gave zero")
        return abs(self.table - self.rerun) <= self.floor or abs(self.error) <= self.bound

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.name}: table {self.table * 1e3:.4f} fF, rerun {self.rerun * 1e3:.4f} fF, "
                f"{self.error * 100:+.3f} % (bound {self.bound * 100:g} %)")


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


def rerun_deck(bench: char.Bench, arc: cells.Arc, input_rises: bool, slew: float, load: float | None,
               hold: float | None) -> str:
    header = bench.header
    ramp = header.ramp_time(slew) * header.time_scale
    load_farad = None if load is None else load * header.cap_scale
    stop = char.RAMP_DELAY + ramp + char.STOP_MARGIN + char.STOP_PER_FARAD * (load_farad or 0.0)
    control = spice.render("control.sp", step=f"{stop / 1000:.6g}", stop=f"{stop:.6g}",
                           tmax=f"{ramp / RERUN_STEPS_PER_RAMP:.6g}", delay=f"{char.RAMP_DELAY:.6g}",
                           ramp_end=f"{char.RAMP_DELAY + ramp:.6g}",
                           ramp_mid=f"{char.RAMP_DELAY + ramp / 2.0:.6g}")
    return bench.deck(arc.pin, arc.sides, input_rises, ramp, load_farad, hold, control=control)


# ---------------------------------------------------------------------------
# capacitance rerun and Miller part
# ---------------------------------------------------------------------------

def capacitance_rerun(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path,
                      library: Path) -> list[Comparison]:
    """Liberty capacitance figures, Miller and settled parts against separate ngspice runs.

    Every figure is taken at the reference point: the pin scalars and the receiver
    tables from the written Liberty, the Miller and settled parts from the saved
    measurements.
    """
    corner = kits.corner(corner_name)
    header = kits.read_header(kit.liberty(corner_name))
    netlist = cells.netlist_path(build, method, cell.name).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    bench = char.Bench(kit, cell, method, corner, header, netlist)
    data = char.read(build, corner_name, method, cell.name)
    written = kits.cell_pin_capacitance(library, cell.name)
    slew = data["reference"]["input_net_transition"]
    load = data["reference"]["total_output_net_capacitance"]
    row = data["index_1"].index(slew)
    column = data["index_2"].index(load)
    comparisons = []
    for arc in cell.arcs:
        if arc.pin not in written:
            raise CheckError(f"{library}: cell {cell.name} has no capacitance on pin {arc.pin}")
        for input_rises in (True, False):
            edge = "rise" if input_rises else "fall"
            swing = corner.vdd if input_rises else -corner.vdd
            folder = Path(build) / "run" / "rerun" / method / cell.name / arc.pin / edge
            free = batch_charge(rerun_deck(bench, arc, input_rises, slew, load, None), folder / "free")
            level = char.start_level(cell, arc.sense, input_rises, corner.vdd)
            held = batch_charge(rerun_deck(bench, arc, input_rises, slew, None, level), folder / "held")
            # i(vin) flows from + through the source, so the pin's charge is its negative
            free_cap = -free["q_ramp"] / swing / header.cap_scale
            held_cap = -held["q_ramp"] / swing / header.cap_scale
            first = -free["q_first"] / (swing / 2.0) / header.cap_scale
            second = -(free["q_ramp"] - free["q_first"]) / (swing / 2.0) / header.cap_scale
            settled = -free["q_settled"] / swing / header.cap_scale
            key = f"{edge}_capacitance"
            if key not in written[arc.pin]:
                raise CheckError(f"{library}: pin {arc.pin} of {cell.name} has no {key}")
            comparisons.append(Comparison(f"{cell.name}/{method}/{arc.pin}/{key}", written[arc.pin][key],
                                          free_cap, RERUN_BOUND))
            for part, rerun in (("1", first), ("2", second)):
                group = f"receiver_capacitance{part}_{edge}"
                table = liberty.read_table(library, cell.name, arc.pin, group)
                comparisons.append(Comparison(f"{cell.name}/{method}/{arc.pin}/{group}", table[row][column],
                                              rerun, RERUN_BOUND))
            comparisons.append(Comparison(f"{cell.name}/{method}/{arc.pin}/{edge}_miller",
                                          data["pins"][arc.pin][edge]["miller"], free_cap - held_cap,
                                          MILLER_BOUND, MILLER_FLOOR))
            comparisons.append(Comparison(f"{cell.name}/{method}/{arc.pin}/{edge}_settled",
                                          data["pins"][arc.pin][edge]["settled"], settled, RERUN_BOUND))
    return comparisons
