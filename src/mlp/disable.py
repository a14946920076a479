# ---------------------------------------------------------------------------
# disable.py : twin disable arcs against the kit's, and the arcs left out
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, char, kit as kits, spice, tables
from mlp.measure import DISABLE_SHARE

BOUND = 0.25                 # median error of one table against the kit's
FLOOR = 20e-12               # s; an entry's error is taken over the larger of the kit's magnitude and this
RERUN_BOUND = 0.005          # one disable point against a second simulation
RERUN_STEPS_PER_RAMP = 200
RERUN_STRETCHES = 3          # doublings of the second simulation before a driver that never lets go fails
TWIN_METHOD = "plain"
TABLES = {"cell_fall": "1 to Z", "cell_rise": "0 to Z"}
PENDING_KEY = "study:arc:{cell}/three_state_disable"
SECOND_LINE = re.compile(r"^\s*(i_before|t_in|t_off)\s*=\s*([-+0-9.eE]+)", re.M)


class DisableError(RuntimeError):
    """A disable check that cannot run; never a pass."""


# ---------------------------------------------------------------------------
# one table against the kit's
# ---------------------------------------------------------------------------

@dataclass
class TableCheck:
    cell: str
    pin: str
    group: str
    slews: list[float]          # the kit's index, Liberty time unit
    loads: list[float]
    ours: list[list[float]]     # our entries at the kit's index points
    kit: list[list[float]]
    floor: float                # FLOOR in the Liberty time unit

    @property
    def errors(self) -> list[list[float]]:
        return [[(ours - kit) / max(abs(kit), self.floor) for ours, kit in zip(row_ours, row_kit)]
                for row_ours, row_kit in zip(self.ours, self.kit)]

    @property
    def median(self) -> float:
        return statistics.median(abs(error) for row in self.errors for error in row)

    @property
    def passed(self) -> bool:
        return self.median <= BOUND

    def by_slew(self) -> list[tuple[float, float, float, float]]:
        """(slew, our median, the kit's median, the median signed error) of each index_1 row."""
        return [(slew, statistics.median(ours), statistics.median(kit), statistics.median(errors))
                for slew, ours, kit, errors in zip(self.slews, self.ours, self.kit, self.errors)]

    def summary(self) -> str:
        return (f"{self.group} ({TABLES[self.group]}) median error {self.median:.1%} "
                f"({'pass' if self.passed else 'FAIL'}, bound {BOUND:.0%})")

    def lines(self) -> list[str]:
        rows = [f"{self.cell} {self.pin} three_state_disable {self.summary()}",
                f"  {'slew':>10} {'ours':>10} {'kit':>10} {'error':>8}"]
        rows += [f"  {slew:>10.6g} {ours:>10.5f} {kit:>10.5f} {error:>+8.1%}"
                 for slew, ours, kit, error in self.by_slew()]
        return rows


def _finite(values: list[list[float]], where: str) -> None:
    for row in values:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DisableError(f"{where}: entry {value!r} is not a number")


def compare_table(cell: str, pin: str, group: str, kit_table: tuple, ours_table: tuple,
                  floor: float) -> TableCheck:
    """Our table at each point of the kit's index, which ours keeps, against the kit's entries."""
    kit_slews, kit_loads, kit_values = kit_table
    our_slews, our_loads, our_values = ours_table
    where = f"{cell} {pin} {group}"
    _finite(kit_values, f"{where} of the kit")
    _finite(our_values, f"{where} as measured")
    if len(kit_values) != len(kit_slews) or any(len(row) != len(kit_loads) for row in kit_values):
        raise DisableError(f"{where} of the kit: {len(kit_values)} rows for {len(kit_slews)} x {len(kit_loads)}")
    if len(our_values) != len(our_slews) or any(len(row) != len(our_loads) for row in our_values):
        raise DisableError(f"{where} as measured: {len(our_values)} rows for {len(our_slews)} x {len(our_loads)}")
    missing = [value for value in kit_slews if value not in our_slews] + [
        value for value in kit_loads if value not in our_loads]
    if missing:
        raise DisableError(f"{where}: our index lacks the kit's {missing}")
    ours = [[our_values[our_slews.index(slew)][our_loads.index(load)] for load in kit_loads] for slew in kit_slews]
    return TableCheck(cell, pin, group, list(kit_slews), list(kit_loads), ours, [list(row) for row in kit_values],
                      floor)


# ---------------------------------------------------------------------------
# the twin's check and the arcs it leaves out
# ---------------------------------------------------------------------------

def disable_timings(data: dict) -> list[tuple[str, dict]]:
    return [(pin, timing) for pin, timings in data["arcs"].items() for timing in timings
            if timing["kind"] == cells.DISABLE]


def check_tables(data: dict, kit_liberty: Path, floor: float) -> list[TableCheck]:
    """Each disable table of a twin's measurement against the kit's Liberty, entry by entry."""
    twin = data["twin"]
    timings = disable_timings(data)
    if not timings:
        raise DisableError(f"the {data['method']} measurements of {twin} hold no three_state_disable arc")
    found = []
    for pin, timing in timings:
        for group in TABLES:
            if group not in timing["tables"]:
                raise DisableError(f"the {data['method']} measurements of {twin} have no {group} on {pin}")
            try:
                kit_table = tables.read_table(kit_liberty, twin, pin, group, timing["sense"], cells.DISABLE)
            except tables.TableError as error:
                raise DisableError(f"no kit table to compare: {error}") from error
            ours = (data["index_1"], data["index_2"], timing["tables"][group])
            found.append(compare_table(twin, pin, group, kit_table, ours, floor))
    return found


def twin_check(kit: kits.Kit, build: Path, corner_name: str, twin: str, data: dict | None = None
               ) -> list[TableCheck]:
    """The twin's plain disable tables against the kit's; `data` is the twin's plain measurement where it
    is at hand, else it is read from the build."""
    if data is None:
        try:
            data = char.read(build, corner_name, TWIN_METHOD, twin)
        except char.CharError as error:
            raise DisableError(f"the disable check of {twin} needs its {TWIN_METHOD} measurements: "
                               f"{error}") from error
    header = kits.read_header(kit.liberty(corner_name))
    return check_tables(data, kit.liberty(corner_name), FLOOR / header.time_scale)


def left_out(checks: list[TableCheck]) -> str | None:
    """The reason a failed check gives for leaving the disable arcs out, or None where every table passes."""
    if all(check.passed for check in checks):
        return None
    twin = checks[0].cell
    return (f"the twin {twin}'s disable tables against the kit's, median error over the larger of the kit's "
            f"magnitude and {FLOOR * 1e12:g} ps: "
            + ", ".join(check.summary() for check in checks))


def left_kinds(kit: kits.Kit, build: Path, corner_name: str, data: dict, verdicts: dict | None = None) -> dict:
    """{three_state_disable: reason} where the cell's twin fails the check, else nothing. `verdicts` keeps
    each twin's reason across cells."""
    if not disable_timings(data):
        return {}
    verdicts = {} if verdicts is None else verdicts
    twin = data["twin"]
    if twin not in verdicts:
        own = data if data["cell"] == twin and data["method"] == TWIN_METHOD else None
        verdicts[twin] = left_out(twin_check(kit, build, corner_name, twin, own))
    return {} if verdicts[twin] is None else {cells.DISABLE: verdicts[twin]}


def without(data: dict, kinds: dict) -> dict:
    """The measurements with the timing groups of `kinds` left out, and the reasons recorded."""
    if not kinds:
        return data
    kept = {pin: [timing for timing in timings if timing["kind"] not in kinds]
            for pin, timings in data["arcs"].items()}
    return data | {"arcs": kept, "left_out_arcs": dict(kinds)}


def marked(kit: kits.Kit, build: Path, corner_name: str, data: dict, verdicts: dict | None = None) -> dict:
    """The measurements with the kinds that the Liberty writer leaves out recorded, every timing group kept."""
    kinds = left_kinds(kit, build, corner_name, data, verdicts)
    return data | {"left_out_arcs": kinds} if kinds else data


def written(kit: kits.Kit, build: Path, corner_name: str, data: dict, verdicts: dict | None = None) -> dict:
    """The measurements as the Liberty holds them: disable arcs that their twin's check fails are left out."""
    return without(data, left_kinds(kit, build, corner_name, data, verdicts))


# ---------------------------------------------------------------------------
# one disable point in a separate ngspice process
# ---------------------------------------------------------------------------

SECOND_CONTROL = """.control
set num_threads=1
tran {step} {stop} 0 {tmax}
meas tran i_before find i(vhold) at={start}
let share = i(vhold) / i_before
meas tran t_in when v({pin})={level} {sense}=1
meas tran t_off when share={share} fall=1 td={start}
.endc
"""


def second_delay(bench: char.Bench, arc: cells.Arc, state: cells.SideState, slew: float, folder: Path) -> float:
    """The disable delay of one point (s), with Z held at VDD/2, measured by ngspice's own meas on the
    holding source's current in a separate process."""
    (edge,) = arc.edges
    input_rises = char.EDGES[edge]
    header = bench.header
    ramp = header.ramp_time(slew) * header.time_scale
    level = header.values[f"input_threshold_pct_{edge}"] / 100.0 * bench.corner.vdd
    for stretch in range(RERUN_STRETCHES + 1):
        stop = char.first_stop(ramp, None) * 2 ** stretch
        control = SECOND_CONTROL.format(step=f"{stop / 1000:.6g}", stop=f"{stop:.6g}",
                                        tmax=f"{ramp / RERUN_STEPS_PER_RAMP:.6g}", start=f"{char.RAMP_DELAY:.6g}",
                                        pin=arc.pin.lower(), level=f"{level:.6g}", sense=edge,
                                        share=f"{DISABLE_SHARE:g}")
        deck = bench.deck(arc.pin, state.levels, input_rises, ramp, None, 0.5 * bench.corner.vdd, control=control)
        try:
            stdout = spice.batch(deck, folder, "disable")
        except spice.SpiceError as error:
            raise DisableError(f"disable second simulation: {error}") from error
        found = {name: float(value) for name, value in SECOND_LINE.findall(stdout)}
        if "i_before" not in found or "t_in" not in found:
            raise DisableError(f"ngspice disable run printed {sorted(found)}: {folder}")
        if found["i_before"] == 0.0:
            raise DisableError(f"the holding source carries no current before the edge: {folder}")
        if "t_off" in found:
            return found["t_off"] - found["t_in"]
    raise DisableError(f"{folder}: the holding source's current has not fallen to {DISABLE_SHARE:.0%} after "
                       f"{RERUN_STRETCHES} doublings of the run")


@dataclass
class PointCheck:
    cell: str
    group: str
    state: str
    slew: float
    ours: float                 # s
    second: float               # s

    @property
    def error(self) -> float:
        return (self.ours - self.second) / abs(self.second)

    @property
    def passed(self) -> bool:
        return abs(self.error) <= RERUN_BOUND

    def line(self) -> str:
        return (f"{'pass' if self.passed else 'FAIL'} {self.cell} {self.group} ({TABLES[self.group]}, {self.state}) "
                f"at {self.slew:.6g} ns: table {self.ours * 1e12:.3f} ps, second simulation "
                f"{self.second * 1e12:.3f} ps, {self.error:+.3%} (bound {RERUN_BOUND:.1%})")


def rerun_reference(kit: kits.Kit, cell: cells.Cell, build: Path, corner_name: str, folder: Path) -> list[PointCheck]:
    """Each disable table of the twin's plain measurement at the reference point against a second simulation."""
    data = char.read(build, corner_name, TWIN_METHOD, cell.name)
    netlist = cells.netlist_path(build, TWIN_METHOD, cell.name).resolve()
    if not netlist.is_file():
        raise DisableError(f"no netlist {netlist}")
    header = kits.read_header(kit.liberty(corner_name))
    bench = char.Bench(kit, cell, TWIN_METHOD, kits.corner(corner_name), header, netlist)
    slew = data["reference"]["input_net_transition"]
    row = data["index_1"].index(slew)
    column = data["index_2"].index(data["reference"]["total_output_net_capacitance"])
    found = []
    for pin, timing in disable_timings(data):
        arc = next(arc for arc in cell.arcs_of(pin) if arc.kind == cells.DISABLE)
        for group in TABLES:
            label = timing["chosen"][group]["reference"].rsplit(" ", 1)[0]
            second = second_delay(bench, arc, arc.state(label), slew, folder / pin / group)
            found.append(PointCheck(cell.name, group, label, slew,
                                    timing["tables"][group][row][column] * header.time_scale, second))
    return found


# ---------------------------------------------------------------------------
# what the written libraries and the pending list hold
# ---------------------------------------------------------------------------

def has_disable(path: Path, cell: str) -> bool:
    _, block = tables.cell_group(path, cell)
    return re.search(r"timing_type\s*:\s*\"?three_state_disable\"?\s*;", block) is not None


def consistency(libraries: list[Path], names: list[str], reason: str | None, pending: Path) -> list[str]:
    """Faults in what was written: arcs kept that the check leaves out, or left out that it passes, and
    pending rows missing or standing where nothing is left out."""
    faults = []
    for path in libraries:
        text = path.read_text()
        for name in names:
            if f'cell ("{name}")' not in text:
                continue
            kept = has_disable(path, name)
            if reason and kept:
                faults.append(f"{path}: {name} keeps its three_state_disable arcs, which the check leaves out")
            if not reason and not kept:
                faults.append(f"{path}: {name} lacks its three_state_disable arcs, which the check passes")
    if not pending.is_file():
        return faults + [f"no pending list {pending}"]
    keys = {line.split()[0] for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")}
    for name in names:
        key = PENDING_KEY.format(cell=name)
        if reason and key not in keys:
            faults.append(f"{pending} has no row {key}")
        if not reason and key in keys:
            faults.append(f"{pending} holds {key}, though the check passes")
    return faults
