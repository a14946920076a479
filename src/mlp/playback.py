# ---------------------------------------------------------------------------
# playback.py : written capacitance against direct runs off the grid
# ---------------------------------------------------------------------------
# Each receiver table and scalar capacitance is read back from the Liberty and
# compared, in its recorded side state, with ngspice runs of the transistor
# netlist at slews and loads that the characterisation never ran.
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import ClassVar
from pathlib import Path

from mlp import cells, char, disable, kit as kits, spice
from mlp.tables import TableError, bilinear, read_scalars, read_table

BOUND = 0.05                 # share of the direct run's figure
FLOOR = 0.05e-15             # farads; the larger of the two bounds applies
PLAYBACK_STEPS_PER_RAMP = char.REFERENCE_STEPS_PER_RAMP


class PlaybackError(TableError):
    """A playback that cannot run; never a pass."""


# ---------------------------------------------------------------------------
# points and interpolation
# ---------------------------------------------------------------------------

def unseen_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """One point inside every interval of both axes, the last interval of each included.

    The k-th point lies at the middle of the k-th interval of each axis; where one
    axis has fewer intervals, its last one takes the rest. The rule depends on the
    index alone.
    """
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2:
            raise PlaybackError(f"{name} has {len(index)} values; a table needs two or more per axis")
        if any(high <= low for low, high in zip(index, index[1:])):
            raise PlaybackError(f"{name} does not rise: {index}")
    count = max(len(index_1), len(index_2)) - 1
    points = []
    for k in range(count):
        i, j = min(k, len(index_1) - 2), min(k, len(index_2) - 2)
        points.append((float(f"{(index_1[i] + index_1[i + 1]) / 2.0:.7g}"),
                       float(f"{(index_2[j] + index_2[j + 1]) / 2.0:.7g}")))
    return points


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
# direct runs
# ---------------------------------------------------------------------------

def playback(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, build: Path, library: Path,
             engine: spice.Engine) -> list[Playback]:
    """Every receiver table and scalar capacitance of one written cell against direct runs."""
    header = kits.read_header(kit.liberty(corner_name))
    netlist = cells.netlist_path(build, method, cell.name).resolve()
    if not netlist.is_file():
        raise PlaybackError(f"no netlist {netlist}")
    if not Path(library).is_file():
        raise PlaybackError(f"no Liberty {library}")
    bench = char.Bench(kit, cell, method, kits.corner(corner_name), header, netlist)
    data = disable.written(kit, build, corner_name, char.read(build, corner_name, method, cell.name))
    requests = spice.Requests(netlist.parent, spice.engine_digest(char.MEASURE_SOURCES, header.key()))
    floor = FLOOR / header.cap_scale
    points = unseen_points(data["index_1"], data["index_2"])

    # receiver tables: every state of the timing group at each point; the largest ramp charge is taken,
    # as the characterisation takes it
    receivers = []
    for pin, timings in data["arcs"].items():
        for timing in timings:
            kind = timing["kind"]
            arc = next((arc for arc in cell.arcs_of(pin) if arc.kind == kind), None)
            if arc is None:
                raise PlaybackError(f"{cell.name}: the measurements name a {kind} arc on {pin} that the cell lacks")
            for edge in timing["edges"]:
                for part in ("1", "2"):
                    group = f"receiver_capacitance{part}_{edge}"
                    index_1, index_2, values = read_table(library, cell.name, pin, group, timing["sense"], kind)
                    keys = []
                    for slew, load in points:
                        runs = {}
                        for label in timing["states"]:
                            state = arc.state(label)
                            name = f"{cell.name}/{method}/{pin}/{kind}/{label}/{edge}/playback"
                            point = bench.arc_point(f"{edge}:{slew}:{load}", arc, state, edge, slew, load,
                                                    PLAYBACK_STEPS_PER_RAMP)
                            runs[label] = requests.ask(name, point, [pin.lower(), cell.output.lower(), "vin#branch"])
                        keys.append((slew, load, runs))
                    receivers.append((pin, f"{timing['sense']}/{kind}/{group}", part,
                                      (index_1, index_2, values), keys))

    # scalars: the recorded state, with the output as it was measured
    written = read_scalars(library, cell.name)
    scalars = []
    for pin in cell.capacitance_pins:
        if pin not in written or pin not in data["pins"]:
            raise PlaybackError(f"{library}: {cell.name} pin {pin} has no written or measured capacitance")
        for edge in char.EDGES:
            key = f"{edge}_capacitance"
            if key not in written[pin]:
                raise PlaybackError(f"{library}: {cell.name} pin {pin} has no {key}")
            label = data["pins"][pin][edge]["state"]
            scalar = cell.scalar_state(pin, label)
            keys = []
            name = f"{cell.name}/{method}/{pin}/scalar/{label}/{edge}/playback"
            for slew, load in points:
                point = bench.scalar_point(f"{edge}:{slew}:{load}", pin, scalar, edge, slew, load,
                                           PLAYBACK_STEPS_PER_RAMP, window="window")
                keys.append((slew, None if scalar.output != "loaded" else load,
                             requests.ask(name, point, [pin.lower(), cell.output.lower(), "vin#branch"])))
            scalars.append((pin, edge, label, written[pin], keys))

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
        if "capacitance" not in written[pin]:
            raise PlaybackError(f"{library}: {cell.name} pin {pin} has no capacitance")
        edges = [item for item in found if item.pin == pin and item.table.endswith("_capacitance")
                 and item.table != "capacitance"]
        for slew, load in sorted({(item.slew, item.load) for item in edges}, key=lambda item: item[0]):
            at = [item for item in edges if (item.slew, item.load) == (slew, load)]
            larger = max(at, key=lambda item: item.ngspice)
            found.append(Playback(cell.name, pin, "capacitance", slew, load, larger.state,
                                  written[pin]["capacitance"], larger.ngspice, floor))
    return found
