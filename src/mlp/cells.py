# ---------------------------------------------------------------------------
# cells.py : cell definitions, arcs and netlists per method
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mlp import bins, device, extract, geometry, spice
from mlp.kit import Kit

ROOT = Path(__file__).resolve().parents[2]
CELLS_FILE = ROOT / "cells" / "cells.toml"
UNIT_ELT_FILE = ROOT / "cells" / "unit_elt.toml"

# width rules of the annular device; "plain" is a twin from the kit's SPICE
METHODS = ("eq1", "eq1fit", "magic", "perimeter", "split")
ALPHA = {"eq1": geometry.ALPHA_STUDY, "eq1fit": geometry.ALPHA_FITTED}
NFET = "sky130_fd_pr__nfet_01v8"


class CellError(ValueError):
    """An unknown cell, pin or method, or a definition that cannot be read."""


class BinMiss(CellError):
    """A netlist with a device outside every model bin; it is listed, never clamped."""

    def __init__(self, misses: list):
        self.misses = misses
        super().__init__("devices outside every model bin, not clamped:\n  "
                         + "\n  ".join(miss.line() for miss in misses))


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    sides: dict


@dataclass(frozen=True)
class Cell:
    name: str
    twin: str
    ports: list[str]
    inputs: list[str]
    output: str
    function: str
    arcs: list[Arc]
    devices: list[dict]

    @property
    def is_twin(self) -> bool:
        return self.name == self.twin

    def arc(self, pin: str) -> Arc:
        for arc in self.arcs:
            if arc.pin == pin:
                return arc
        raise CellError(f"cell {self.name} has no input pin {pin!r}; pins: {', '.join(self.inputs)}")


def _arcs(entry: dict) -> list[Arc]:
    return [Arc(arc["pin"], arc["sense"], dict(arc.get("sides", {}))) for arc in entry["arcs"]]


def definitions(path: Path = CELLS_FILE) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cell definitions {path}: {error}") from error


def load(name: str, kit: Kit, path: Path = CELLS_FILE) -> Cell:
    table = definitions(path)
    try:
        if name in table.get("cell", {}):
            entry = table["cell"][name]
            return Cell(name, entry["twin"], list(entry["ports"]), list(entry["inputs"]), entry["output"],
                        entry["function"], _arcs(entry), list(entry["devices"]))
        if name in table.get("twin", {}):
            entry = table["twin"][name]
            ports = subckt_ports(kit, name)
            return Cell(name, name, ports, list(entry["inputs"]), entry["output"], entry["function"],
                        _arcs(entry), [])
    except KeyError as error:
        raise CellError(f"cell {name}: definition lacks {error}") from error
    known = sorted(table.get("cell", {})) + sorted(table.get("twin", {}))
    raise CellError(f"unknown cell {name!r}; known cells: {', '.join(known)}")


def check_method_name(method: str) -> None:
    if method == "plain":
        return
    if method not in METHODS:
        raise CellError(f"unknown method {method!r}; methods: plain, {', '.join(METHODS)}")


def check_method(cell: Cell, method: str) -> None:
    if cell.is_twin:
        if method != "plain":
            raise CellError(f"twin {cell.name} is built as 'plain' only, not {method!r}")
        return
    if method == "plain":
        raise CellError(f"ELT cell {cell.name} has no 'plain' netlist; methods: {', '.join(METHODS)}")
    check_method_name(method)


# ---------------------------------------------------------------------------
# kit subcircuits
# ---------------------------------------------------------------------------

def subckt_text(kit: Kit, name: str) -> str:
    text = kit.cell_spice.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CellError(f"subcircuit {name} not found in {kit.cell_spice}")
    return match.group(0)


def subckt_ports(kit: Kit, name: str) -> list[str]:
    return subckt_text(kit, name).splitlines()[0].split()[2:]


# ---------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------

def elt_device(unit: geometry.UnitElt, method: str, ld: float, drawn: dict | None = None) -> dict:
    """Width rule of one method for the unit ELT, with the drawn junctions.

    `drawn` carries what the drawn layout gives: Magic's W and L for magic, the
    measured area capacitance (F/um2) for split.
    """
    junctions = {"l": unit.lm, "ad": unit.drain_area, "as": unit.source_area,
                 "pd": unit.drain_perimeter, "ps": unit.source_perimeter}
    if method in ALPHA:
        figures = unit.aspect(ALPHA[method], ld)
        return junctions | {"w": figures.width, "note": f"(W/L)eff {figures.aspect:.4f}, LD {ld:.6f} um"}
    if method == "perimeter":
        return junctions | {"w": unit.perimeter_width,
                         "note": f"centre-line perimeter {unit.centre_perimeter:.4f} um less strip {unit.strip} um"}
    if method == "magic":
        if not drawn or "magic" not in drawn:
            raise CellError("method magic needs the Magic extraction of the unit ELT")
        extraction = drawn["magic"]
        return junctions | {"w": extraction.w, "l": extraction.l,
                         "note": f"Magic {extraction.magic} W {extraction.w} um L {extraction.l} um"}
    if method == "split":
        if not drawn or "area_capacitance" not in drawn:
            raise CellError("method split needs the measured gate capacitance per area")
        base = elt_device(unit, "eq1fit", ld)
        rest = unit.gate_area - base["w"] * unit.lm
        if rest < 0.0:
            raise CellError(f"split: eq1fit W x Lm exceeds the drawn gate area {unit.gate_area:.5f} um2")
        capacitance = rest * drawn["area_capacitance"]
        return base | {"rest": capacitance,
                       "note": f"eq1fit W, rest {rest:.5f} um2 at {drawn['area_capacitance'] * 1e15:.4f} fF/um2 "
                               f"= {capacitance * 1e15:.5f} fF gate to source"}
    raise CellError(f"method {method!r} has no device rule")


def drawn_figures(method: str, kit: Kit, build: Path | None, corner_name: str, unit_path: Path) -> dict:
    """Figures of the drawn unit ELT that a method needs, made in `build`."""
    if method not in ("magic", "split"):
        return {}
    if build is None:
        raise CellError(f"method {method} needs a build folder for its runs")
    if method == "magic":
        return {"magic": extract.unit_elt(kit, unit_path, build)}
    engine = spice.Engine(Path(build) / "run", spice.Cache(Path(build) / "cache"))
    return {"area_capacitance": device.area_capacitance(kit, corner_name, build, engine)["capacitance"]}


def unit_elt_lines(method: str, kit: Kit, build: Path, corner_name: str = "tt",
                   unit_path: Path = UNIT_ELT_FILE) -> tuple[str, dict]:
    """The unit ELT of one method on nodes d g s b, and its device figures."""
    unit = geometry.UnitElt.load(unit_path)
    elt = elt_device(unit, method, kit.nfet_lint(corner_name),
                     drawn_figures(method, kit, build, corner_name, unit_path))
    return "\n".join(elt_lines("M0", "d", "g", "s", "b", elt)), elt


def elt_lines(name: str, drain: str, gate: str, source: str, body: str, elt: dict) -> list[str]:
    """The annular device of one method, and the split model's capacitor."""
    lines = [f"X{name} {drain} {gate} {source} {body} {NFET} w={elt['w']:.6f} l={elt['l']:.6f} "
             f"ad={elt['ad']:.6f} as={elt['as']:.6f} pd={elt['pd']:.6f} ps={elt['ps']:.6f}"]
    if "rest" in elt:
        lines.append(f"C{name} {gate} {source} {elt['rest']:.6e}")
    return lines


def netlist_text(cell: Cell, method: str, kit: Kit, corner_name: str = "tt",
                 unit_path: Path = UNIT_ELT_FILE, build: Path | None = None) -> str:
    check_method(cell, method)
    if cell.is_twin:
        return f"* {cell.name} from the kit's SPICE ({kit.cell_spice.name})\n{subckt_text(kit, cell.name)}\n"

    unit = geometry.UnitElt.load(unit_path)
    ld = kit.nfet_lint(corner_name)
    elt = elt_device(unit, method, ld, drawn_figures(method, kit, build, corner_name, unit_path))
    lines = [f"* {cell.name} method {method}: unit ELT {unit.status}, {elt['note']}",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for entry in cell.devices:
        if entry["kind"] == "elt":
            lines += elt_lines(entry["name"], entry["drain"], entry["gate"], entry["source"], entry["body"], elt)
        else:
            lines.append(f"X{entry['name']} {entry['drain']} {entry['gate']} {entry['source']} {entry['body']} "
                         f"{entry['model']} w={entry['w']} l={entry['l']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def netlist_path(build: Path, method: str, cell: str) -> Path:
    return Path(build) / "netlist" / method / f"{cell}.sp"


def write_netlist(cell: Cell, method: str, kit: Kit, build: Path, corner_name: str = "tt",
                  unit_path: Path = UNIT_ELT_FILE) -> Path:
    """The netlist of one cell and method, refused when a device lies outside every model bin."""
    text = netlist_text(cell, method, kit, corner_name, unit_path, build)
    misses = bins.check_netlist(kit, text, cell.name, method)
    if misses:
        raise BinMiss(misses)
    path = netlist_path(build, method, cell.name).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
