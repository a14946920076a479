# ---------------------------------------------------------------------------
# kit.py : PDK files, corner sections and Liberty header
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A",)
CORNERS = {"tt": ("tt", "tt_025C_1v80", 1.8, 25.0)}


class KitError(RuntimeError):
    """A kit, corner or kit file that cannot serve."""


def read_file(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror or error}") from error


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    liberty_name: str
    vdd: float
    temp: float


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"corner {name!r} is not built; known corners: {', '.join(CORNERS)}")
    section, liberty_name, vdd, temp = CORNERS[name]
    return Corner(name, section, liberty_name, vdd, temp)


@dataclass
class Kit:
    name: str
    root: Path

    @classmethod
    def open(cls, name: str = "sky130A", root: Path | None = None) -> "Kit":
        if name not in KITS:
            raise KitError(f"kit {name!r} is not on this machine; known kits: {', '.join(KITS)}")
        path = Path(root) if root else pdk_root() / name
        kit = cls(name, path)
        for needed in (kit.model_library, kit.cell_spice, kit.liberty("tt")):
            if not needed.is_file():
                raise KitError(f"kit file missing: {needed}")
        return kit

    # files
    @property
    def model_library(self) -> Path:
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def cell_spice(self) -> Path:
        return self.root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    def liberty(self, corner_name: str) -> Path:
        return self.root / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner(corner_name).liberty_name}.lib"

    # -----------------------------------------------------------------------
    # corner section lines
    # -----------------------------------------------------------------------
    def section_lines(self, corner_name: str) -> list[str]:
        """The corner section's .param and .include lines, includes made absolute.

        Decks carry these lines instead of `.lib`, because each further `.lib` load
        in one libngspice process takes about 15 s longer than the last.
        """
        section = corner(corner_name).section
        base = self.model_library.parent
        lines: list[str] = []
        inside = False
        found = False
        for raw in self.model_library.read_text().splitlines():
            text = raw.strip()
            if not text or text.startswith("*"):
                continue
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2 and words[1] == section:
                inside = found = True
                continue
            if not inside:
                continue
            if keyword == ".endl":
                break
            if keyword == ".param":
                lines.append(text)
            elif keyword == ".include":
                target = base / words[1].strip("'\"")
                if not target.is_file():
                    raise KitError(f"section {section} includes a missing file: {target}")
                lines.append(f".include {target}")
            else:
                raise KitError(f"unparsed line in section {section} of {self.model_library}: {text}")
        if not found:
            raise KitError(f"section {section} not found in {self.model_library}")
        return lines

    # -----------------------------------------------------------------------
    # LINT of nfet_01v8
    # -----------------------------------------------------------------------
    def nfet_lint(self, corner_name: str) -> float:
        """LINT of sky130_fd_pr__nfet_01v8 in micrometres at the corner's parameters."""
        section = corner(corner_name).section
        models = self.model_library.parent / "continuous/models_fet.spice"
        text = read_file(models)
        start = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
        if not start:
            raise KitError(f"sky130_fd_pr__nfet_01v8 not found in {models}")
        end = text.index(".ends", start.end())
        body = text[start.end():end]
        expressions = set(re.findall(r"\blint\s*=\s*\{([^}]*)\}", body))
        if len(expressions) != 1:
            raise KitError(f"nfet_01v8 bins disagree on lint: {sorted(expressions)}")
        match = re.fullmatch(r"\s*([0-9.Ee+-]+)\s*-\s*sw_polycd\s*", expressions.pop())
        if not match:
            raise KitError("nfet_01v8 lint expression not of the form N - sw_polycd")
        parameters = read_file(self.model_library.parent / f"continuous/parameters_fet_{section}.spice")
        polycd = re.search(r"^\.param\s+sw_polycd\s*=\s*\{0\.0\+corner_factor\*([0-9.Ee+-]+)\}", parameters, re.M)
        if not polycd:
            raise KitError(f"sw_polycd not found in parameters_fet_{section}.spice")
        return (float(match.group(1)) - float(polycd.group(1))) * 1e6


# ---------------------------------------------------------------------------
# Liberty header of the kit
# ---------------------------------------------------------------------------

HEADER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)


@dataclass
class Header:
    values: dict[str, float]
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    operating_conditions: str
    driver_waveform: dict[float, float] = field(default_factory=dict)

    def __getitem__(self, key: str) -> float:
        return self.values[key]

    @property
    def time_scale(self) -> float:
        return unit_scale(self.time_unit, "s")

    @property
    def cap_scale(self) -> float:
        number, unit = self.capacitive_load_unit
        return number * unit_scale("1" + unit, "f")

    def ramp_time(self, slew: float) -> float:
        """0 to 100 % time of the kit's ramp for a table slew, in the same unit."""
        lower = self.values["slew_lower_threshold_pct_rise"] / 100.0
        upper = self.values["slew_upper_threshold_pct_rise"] / 100.0
        return slew / ((upper - lower) / self.values["slew_derate_from_library"])

    def key(self) -> str:
        parts = [f"{k}={self.values[k]!r}" for k in HEADER_KEYS]
        parts += [self.time_unit, repr(self.capacitive_load_unit), self.voltage_unit]
        return ";".join(parts)


PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"?\s*", text.replace('"', ""))
    if not match:
        raise KitError(f"unit {text!r} not understood")
    return float(match.group(1)) * PREFIX[match.group(2)]


def _library_head(text: str) -> str:
    cell = re.search(r"^\s*cell\s*\(", text, re.M)
    return text[:cell.start()] if cell else text


def read_header(path: Path) -> Header:
    head = _library_head(read_file(path))
    values: dict[str, float] = {}
    for key in HEADER_KEYS:
        match = re.search(rf"^\s*{key}\s*:\s*([0-9.Ee+-]+)\s*;", head, re.M)
        if not match:
            raise KitError(f"{path}: header has no {key}")
        values[key] = float(match.group(1))

    def attribute(name: str) -> str:
        match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", head, re.M)
        if not match:
            raise KitError(f"{path}: header has no {name}")
        return match.group(1).strip()

    load = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", head)
    if not load:
        raise KitError(f"{path}: header has no capacitive_load_unit")
    unit = load.group(2).lower()
    if unit not in ("pf", "ff"):
        raise KitError(f"{path}: capacitive_load_unit {unit!r} not understood")
    header = Header(values=values, time_unit=attribute("time_unit"),
                    capacitive_load_unit=(float(load.group(1)), unit[0]),
                    voltage_unit=attribute("voltage_unit"), current_unit=attribute("current_unit"),
                    leakage_power_unit=attribute("leakage_power_unit"),
                    pulling_resistance_unit=attribute("pulling_resistance_unit"),
                    operating_conditions=attribute("default_operating_conditions"))
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"):
        partner = key.replace("_rise", "_fall")
        if values[key] != values[partner]:
            raise KitError(f"{path}: {key} and {partner} differ; the ramp assumes one pair")
    return header


# ---------------------------------------------------------------------------
# a kit cell's index and pin capacitance
# ---------------------------------------------------------------------------

def braced(text: str, start: int) -> str:
    """Text from `start` to the brace that closes the first opening brace at or after it."""
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError("unbalanced braces in Liberty")


def _cell_block(text: str, cell: str) -> str:
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not start:
        raise KitError(f"cell {cell} not found in the Liberty")
    return braced(text, start.start())


def _numbers(text: str) -> list[float]:
    return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]


def cell_index(path: Path, cell: str) -> tuple[list[float], list[float]]:
    """index_1 (slew) and index_2 (load) of the cell's first cell_rise table."""
    block = _cell_block(read_file(path), cell)
    table = re.search(r"cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*\"([^\"]+)\"\s*\)\s*;\s*index_2\s*\(\s*\"([^\"]+)\"\s*\)", block)
    if not table:
        raise KitError(f"cell {cell}: no cell_rise index in the kit Liberty")
    return _numbers(table.group(1)), _numbers(table.group(2))


def cell_pin_capacitance(path: Path, cell: str) -> dict[str, dict[str, float]]:
    block = _cell_block(read_file(path), cell)
    pins: dict[str, dict[str, float]] = {}
    for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', block):
        body = braced(block, match.start())
        body = body[body.index("{") + 1:]
        # the pin's own attributes: nested groups (timing, internal_power) may come before a figure
        while (group := re.search(r"\b\w+\s*\([^()]*\)\s*\{", body)):
            body = body[:group.start()] + body[group.start() + len(braced(body, group.start())):]
        figures = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            found = re.search(rf"^\s*{key}\s*:\s*([0-9.Ee+-]+)\s*;", body, re.M)
            if found:
                figures[key] = float(found.group(1))
        if figures:
            pins[match.group(1)] = figures
    return pins
