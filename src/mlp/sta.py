# ---------------------------------------------------------------------------
# sta.py : OpenSTA path timing and its report
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mlp import cells

STA = "sta"
SCRIPT = cells.ROOT / "tcl" / "path.tcl"
LOG = "path"                 # log name of a time_path run
HANG_LIMIT = 600             # seconds before an OpenSTA run counts as hung and fails
LAUNCHES = ("rise", "fall")
EDGES = {"^": "rise", "v": "fall"}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

MARKER = re.compile(r"^mlp (units|worst|launch|net|end)(?: (\S+))?$")
UNIT = re.compile(r"^\s*(\w+)\s+(\d+(?:\.\d*)?)?([fpnumk]?)(s|F|ohm|v|A|W|m)$")
COMPLAINT = re.compile(r"^(?:Warning|Error).*$", re.M)
NUMBER = re.compile(r"-?\d+\.\d+|-?\d+")
ENDS = re.compile(r"^(Startpoint|Endpoint): (\S+)(?: \(.*\))?$")
PIN = re.compile(r"^(\S+)(?: \([^()]*\))?$")
NOTES = ("Path Group: ", "Path Type: ", "(Path is unconstrained)")
RANGE = re.compile(r"^\s*(Pin|Wire|Total) capacitance: (\d+\.\d+)(?:-(\d+\.\d+))?$")


class StaError(RuntimeError):
    """An OpenSTA run or report that failed or cannot be read; never a pass."""


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str                  # rise or fall
    cap: float | None          # F, on driving pins and input ports only
    slew: float                # s
    delay: float               # s, increment over the previous point
    arrival: float             # s


@dataclass
class TimedPath:
    launch: str
    start: str
    end: str
    points: list[Point]

    @property
    def arrival(self) -> float:
        return self.points[-1].arrival

    def pins(self) -> list[str]:
        return [point.pin for point in self.points]


# ---------------------------------------------------------------------------
# running OpenSTA
# ---------------------------------------------------------------------------

def run(folder: Path, name: str, settings: dict[str, str | Path]) -> str:
    """Run tcl/path.tcl in OpenSTA and return its output; an error, a warning or a hang fails."""
    if shutil.which(STA) is None:
        raise StaError(f"{STA} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    environment = os.environ | {
        f"MLP_{key.upper()}": str(Path(value).resolve() if isinstance(value, Path) else value)
        for key, value in settings.items()}
    try:
        done = subprocess.run([STA, "-no_init", "-exit", str(SCRIPT)], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=environment, timeout=HANG_LIMIT)
    except subprocess.TimeoutExpired as error:
        log.write_text(_text(error.stdout))
        raise StaError(f"{STA} did not end within {HANG_LIMIT} s: {log}") from error
    text = done.stdout
    log.write_text(text)

    complaints = COMPLAINT.findall(text)
    if done.returncode != 0:
        first = complaints[0] if complaints else (text.strip().splitlines() or ["no output"])[-1]
        raise StaError(f"{STA} failed ({done.returncode}): {first}; {log}")
    if complaints:
        raise StaError(f"{STA} warned: {complaints[0]}; {log}")
    return text


def _text(output: str | bytes | None) -> str:
    if isinstance(output, bytes):
        return output.decode(errors="replace")
    return output or ""


def time_path(folder: Path, liberty: Path, verilog: Path, top: str, sdc: Path, spef: Path | None = None,
              start: str = "", end: str = "", sdf_out: Path | None = None, sdf_in: Path | None = None,
              sdf_digits: int = 4, nets: tuple[str, ...] | list[str] = ()) -> dict[str, TimedPath]:
    """Both launches of one path, from start to end or, with neither given, of the worst path."""
    inputs = {"liberty": liberty, "verilog": verilog, "sdc": sdc, "spef": spef, "sdf_in": sdf_in}
    for key, path in inputs.items():
        if path is not None and not Path(path).is_file():
            raise StaError(f"no {key} file {path}")
    folder = Path(folder).resolve()
    if sdf_out is not None:
        sdf_out = Path(sdf_out).resolve()
        sdf_out.unlink(missing_ok=True)

    settings = {key: Path(path) if path is not None else "" for key, path in inputs.items()}
    settings |= {"top": top, "from": start, "to": end, "sdf_out": sdf_out or "", "sdf_digits": str(sdf_digits),
                 "nets": " ".join(nets)}
    text = run(folder, LOG, settings)
    if sdf_out is not None and not sdf_out.is_file():
        raise StaError(f"{STA} wrote no SDF {sdf_out}; {folder / LOG}.log")
    return parse(text)


def read_back(first: dict[str, TimedPath], second: dict[str, TimedPath]) -> float:
    """Largest difference in end arrival between two runs of the same path (s)."""
    worst = 0.0
    for launch in LAUNCHES:
        if launch not in first or launch not in second:
            raise StaError(f"no {launch} launch in both runs")
        if first[launch].pins() != second[launch].pins():
            raise StaError(f"{launch} launch: the two runs time different paths")
        worst = max(worst, abs(first[launch].arrival - second[launch].arrival))
    return worst


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def _sections(text: str) -> dict[str, list[str]]:
    """Lines after each marker, keyed "units", "worst", "launch rise", "net n1" and so on."""
    sections: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            key = " ".join(part for part in marker.groups() if part)
            if key in sections:
                raise StaError(f"two sections '{key}' in the report")
            current = sections[key] = []
        elif current is not None:
            current.append(line)
    return sections


def units(text: str) -> dict[str, float]:
    """Scale of each quantity in report_units, in SI units."""
    lines = _sections(text).get("units")
    if lines is None:
        raise StaError("the report holds no units")
    scales = {}
    for line in lines:
        found = UNIT.match(line)
        if found:
            quantity, number, prefix, _ = found.groups()
            scales[quantity] = float(number or 1) * PREFIXES[prefix]
        elif line.strip():
            raise StaError(f"unit line not understood: {line!r}")
    for quantity in ("time", "capacitance"):
        if quantity not in scales:
            raise StaError(f"the report gives no {quantity} unit")
    return scales


def _columns(header: str) -> dict[int, str]:
    """Right edge of each number column in the header, keyed by position."""
    columns = {found.end(): found.group() for found in re.finditer(r"\S+", header)}
    names = list(columns.values())
    if names[-1] != "Description" or not {"Cap", "Slew", "Delay", "Time"} <= set(names):
        raise StaError(f"path header without Cap, Slew, Delay and Time: {header!r}")
    return {end: name for end, name in columns.items() if name != "Description"}


def _path(lines: list[str], launch: str, scales: dict[str, float]) -> TimedPath:
    time, capacitance = scales["time"], scales["capacitance"]
    ends: dict[str, str] = {}
    columns: dict[int, str] | None = None
    points: list[Point] = []
    data_arrival = None

    for line in lines:
        stripped = line.strip()
        if stripped == "No paths found.":
            raise StaError(f"{launch} launch: no paths found")
        if not stripped or set(stripped) == {"-"} or stripped.startswith(NOTES):
            continue
        found = ENDS.match(stripped)
        if found:
            ends[found.group(1)] = found.group(2)
            continue
        if stripped.startswith("Cap ") or stripped.startswith("Delay "):
            columns = _columns(line)
            continue
        if columns is None:
            raise StaError(f"{launch} launch: line before the path header: {line!r}")

        # numbers sit right-aligned under their column titles
        values: dict[str, float] = {}
        position = 0
        for number in NUMBER.finditer(line):
            if line[position:number.start()].strip():
                break
            if number.end() not in columns:
                raise StaError(f"{launch} launch: number out of its column: {line!r}")
            values[columns[number.end()]] = float(number.group())
            position = number.end()
        rest = line[position:].strip()

        if rest == "data arrival time" and set(values) == {"Time"}:
            data_arrival = values["Time"] * time
            continue
        mark, _, description = rest.partition(" ")
        if mark not in EDGES or not {"Delay", "Time"} <= set(values):
            raise StaError(f"{launch} launch: line not understood: {line!r}")
        if description == "input external delay" and set(values) == {"Delay", "Time"}:
            continue
        pin = PIN.match(description)
        if not pin or "Slew" not in values:
            raise StaError(f"{launch} launch: line not understood: {line!r}")
        cap = values.get("Cap")
        points.append(Point(pin.group(1), EDGES[mark], None if cap is None else cap * capacitance,
                            values["Slew"] * time, values["Delay"] * time, values["Time"] * time))

    if not points:
        raise StaError(f"{launch} launch: a path without points")
    if set(ends) != {"Startpoint", "Endpoint"}:
        raise StaError(f"{launch} launch: no start or end point")
    if data_arrival is None or abs(data_arrival - points[-1].arrival) > 1e-6 * time:
        raise StaError(f"{launch} launch: data arrival time missing or unlike the last point")
    timed = TimedPath(launch, ends["Startpoint"], ends["Endpoint"], points)
    if timed.pins()[0] != timed.start or timed.pins()[-1] != timed.end:
        raise StaError(f"{launch} launch: points run from {timed.pins()[0]} to {timed.pins()[-1]}, "
                       f"not from {timed.start} to {timed.end}")
    return timed


def parse(text: str) -> dict[str, TimedPath]:
    """The rise and fall launches of a path.tcl report, in seconds and farads."""
    scales = units(text)
    sections = _sections(text)
    if "end" not in sections:
        raise StaError("the report is cut short: no end marker")
    if "worst" in sections:
        _path(sections["worst"], "worst", scales)
    timed = {}
    for launch in LAUNCHES:
        lines = sections.get(f"launch {launch}")
        if lines is None:
            raise StaError(f"the report holds no {launch} launch")
        timed[launch] = _path(lines, launch, scales)
    return timed


def net_report(text: str, net: str) -> dict[str, tuple[float, float] | float]:
    """Pin, wire and total capacitance of one net (F); pin and total as (least, greatest)."""
    lines = _sections(text).get(f"net {net}")
    if lines is None:
        raise StaError(f"the report holds no net {net}")
    capacitance = units(text)["capacitance"]
    if not lines or lines[0].strip() != f"Net {net}":
        raise StaError(f"net {net}: report does not open with its name")
    found = {}
    for line in lines:
        value = RANGE.match(line)
        if value:
            kind, low, high = value.groups()
            found[kind.lower()] = (float(low) * capacitance, float(high or low) * capacitance)
    if set(found) != {"pin", "wire", "total"}:
        raise StaError(f"net {net}: pin, wire or total capacitance missing")
    if found["wire"][0] != found["wire"][1]:
        raise StaError(f"net {net}: wire capacitance given as a range")
    return {"pin": found["pin"], "wire": found["wire"][0], "total": found["total"]}
