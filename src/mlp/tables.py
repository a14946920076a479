# ---------------------------------------------------------------------------
# tables.py : Liberty tables read back, and their interpolation
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, kit as kits


class TableError(RuntimeError):
    """A table that cannot be read or interpolated; never a pass."""


# ---------------------------------------------------------------------------
# interpolation
# ---------------------------------------------------------------------------

def _interval(index: list[float], value: float, name: str) -> int:
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{name} {value:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def bilinear(index_1: list[float], index_2: list[float], values: list[list[float]], x: float, y: float) -> float:
    """The table's value at (x, y), bilinear inside the interval that holds the point, as OpenSTA reads it."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"table of {len(values)} rows does not match its index of "
                            f"{len(index_1)} x {len(index_2)}")
    i, j = _interval(index_1, x, "index_1"), _interval(index_2, y, "index_2")
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# ---------------------------------------------------------------------------
# reading Liberty
# ---------------------------------------------------------------------------

def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError as error:
        raise TableError(f"{what}: {error}") from error
    if not math.isfinite(value):
        raise TableError(f"{what}: {text.strip()} is not a finite number")
    return value


def _numbers(text: str, what: str) -> list[float]:
    return [_number(item, what) for item in re.split(r"[,\s]+", text.strip()) if item]


def cell_group(path: Path, cell: str) -> tuple[str, str]:
    """The Liberty's text and the cell's group; an unread file or a missing cell fails the check."""
    try:
        text = kits.read_file(path)
        return text, kits._cell_block(text, cell)
    except kits.KitError as error:
        raise TableError(f"{path}: {error}") from error


def read_table(path: Path, cell: str, related_pin: str, group: str, sense: str,
               kind: str) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and values of one table of the timing group (related_pin, timing_sense,
    timing_type); the index is the table's own or its template's."""
    text, block = cell_group(path, cell)
    found = []
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", block):
        body = kits.braced(block, timing.start())
        related = re.search(r"related_pin\s*:\s*\"([^\"]+)\"\s*;", body)
        found_sense = re.search(r"timing_sense\s*:\s*\"?(\w+)\"?\s*;", body)
        found_kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", body)
        if not related or related.group(1) != related_pin:
            continue
        if not found_sense or found_sense.group(1) != sense:
            continue
        if (found_kind.group(1) if found_kind else cells.COMBINATIONAL) != kind:
            continue
        table = re.search(rf"\b{group}\s*\(\s*\"?([\w.]*)\"?\s*\)\s*\{{", body)
        if table:
            found.append((table.group(1), kits.braced(body, table.start())))
    where = f"{path}: {cell} {group} related to {related_pin}, {sense}, {kind}"
    if len(found) != 1:
        raise TableError(f"{where}: {len(found)} tables, not one")
    template, table = found[0]
    axes = {}
    for axis in ("index_1", "index_2"):
        own = re.search(rf"\b{axis}\s*\(\s*\"([^\"]*)\"\s*\)", table)
        if own:
            axes[axis] = _numbers(own.group(1), f"{where} {axis}")
    if len(axes) < 2:
        start = re.search(rf"lu_table_template\s*\(\s*\"?{re.escape(template)}\"?\s*\)\s*\{{", text)
        if not start:
            raise TableError(f"{where}: no lu_table_template {template!r}")
        body = kits.braced(text, start.start())
        for axis in ("index_1", "index_2"):
            if axis not in axes:
                index = re.search(rf"\b{axis}\s*\(\s*\"([^\"]*)\"\s*\)", body)
                if not index:
                    raise TableError(f"{where}: template {template} has no {axis}")
                axes[axis] = _numbers(index.group(1), f"{where} template {axis}")
    values = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
    if not values:
        raise TableError(f"{where}: no values")
    rows = [_numbers(row, f"{where} values") for row in re.findall(r"\"([^\"]*)\"", values.group(1))]
    return axes["index_1"], axes["index_2"], rows


def read_scalars(path: Path, cell: str) -> dict[str, dict[str, float]]:
    """capacitance, rise_capacitance and fall_capacitance of every pin that has them."""
    found: dict[str, dict[str, float]] = {}
    for name, pin in pins(path, cell).items():
        figures = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            match = re.search(rf"^\s*{key}\s*:\s*([^;]*);", pin.own, re.M)
            if match:
                figures[key] = _number(match.group(1), f"{path}: {cell} pin {name} {key}")
        found[name] = figures
    return found


# ---------------------------------------------------------------------------
# pins, timing groups and the states their comments record
# ---------------------------------------------------------------------------

PIN_GROUP = re.compile(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{')
TIMING_GROUP = re.compile(r"\btiming\s*\(\s*\)\s*\{")
INNER_GROUP = re.compile(r"\b(?:timing|internal_power)\s*\(\s*\)\s*\{")
TABLE_GROUP = re.compile(r'\b(\w+)\s*\(\s*"?([\w.]*)"?\s*\)\s*\{')
COMMENT = re.compile(r"/\*(.*?)\*/", re.S)
PIN_STATE = re.compile(r"\bstate rise (.+?), fall (.+?) \(([^;)]*)")
SIDE_STATES = re.compile(r"\bside states (.+?);")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str | None
    own: str                   # the pin's own attributes and comments, its timing and power groups taken out
    body: str


@dataclass(frozen=True)
class PinState:
    rise: str                  # state of rise_capacitance as written, e.g. "A1=0 S=0" or "none"
    fall: str
    condition: str             # the output's termination, e.g. "X free into the reference load"


@dataclass
class Timing:
    pin: str                   # the pin whose group holds the timing group
    related_pin: str | None
    sense: str | None
    kind: str                  # timing_type, combinational where none is written
    comments: list[str]
    tables: list[tuple[str, str]]   # table group and its template, in the file's order

    @property
    def where(self) -> str:
        return f"timing group of {self.related_pin} ({self.sense}, {self.kind})"


def _braced(text: str, start: int, where: str) -> str:
    try:
        return kits.braced(text, start)
    except kits.KitError as error:
        raise TableError(f"{where}: {error}") from error


def pins(path: Path, cell: str) -> dict[str, Pin]:
    """Every pin group of the cell, in the file's order."""
    _, block = cell_group(path, cell)
    found = {}
    for match in PIN_GROUP.finditer(block):
        where = f"{path}: {cell} pin {match.group(1)}"
        body = _braced(block, match.start(), where)
        own = body
        while (group := INNER_GROUP.search(own)):
            own = own[:group.start()] + own[group.start() + len(_braced(own, group.start(), where)):]
        direction = re.search(r'^\s*direction\s*:\s*"?(\w+)"?\s*;', own, re.M)
        found[match.group(1)] = Pin(match.group(1), direction.group(1) if direction else None, own, body)
    return found


def pin_state(pin: Pin) -> PinState | None:
    """The states of the pin's rise and fall capacitance from the comment beside them; None without one."""
    found = PIN_STATE.search(" ".join(COMMENT.findall(pin.own)))
    if not found:
        return None
    return PinState(found.group(1).strip(), found.group(2).strip(), found.group(3).strip())


def timing_groups(path: Path, cell: str) -> list[Timing]:
    """Every timing group of the cell with its comments and the tables it holds, in the file's order."""
    found = []
    for pin in pins(path, cell).values():
        for match in TIMING_GROUP.finditer(pin.body):
            body = _braced(pin.body, match.start(), f"{path}: {cell} pin {pin.name}")
            inside = body[body.index("{") + 1:]
            related = re.search(r'related_pin\s*:\s*"([^"]+)"\s*;', inside)
            sense = re.search(r'timing_sense\s*:\s*"?(\w+)"?\s*;', inside)
            kind = re.search(r'timing_type\s*:\s*"?(\w+)"?\s*;', inside)
            found.append(Timing(pin.name, related.group(1) if related else None, sense.group(1) if sense else None,
                                kind.group(1) if kind else cells.COMBINATIONAL, COMMENT.findall(inside),
                                [(table.group(1), table.group(2)) for table in TABLE_GROUP.finditer(inside)]))
    return found


def side_states(timing: Timing) -> list[str]:
    """The side states of a timing group, in the order its comment names them."""
    for comment in timing.comments:
        found = SIDE_STATES.search(comment)
        if found:
            return [state_label(levels(item)) for item in found.group(1).split(", ")]
    raise TableError(f"{timing.where} records no side states")


def levels(text: str) -> dict[str, int]:
    """Side levels of a written state: PIN=0 or PIN=1 for each side input, or none."""
    text = text.strip()
    if text == "none":
        return {}
    found = {}
    for item in text.split():
        match = re.fullmatch(r"(\w+)=([01])", item)
        if not match:
            raise TableError(f"state {text!r}: {item!r} is not PIN=0 or PIN=1")
        if match.group(1) in found:
            raise TableError(f"state {text!r}: {match.group(1)} is named twice")
        found[match.group(1)] = int(match.group(2))
    if not found:
        raise TableError("an empty state, neither PIN=0 or PIN=1 nor none")
    return found


def state_label(found: dict[str, int]) -> str:
    """The state as the cell definitions name it, side inputs in order of name."""
    return " ".join(f"{name}={level}" for name, level in sorted(found.items())) or "none"
