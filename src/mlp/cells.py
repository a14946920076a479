# ---------------------------------------------------------------------------
# cells.py : cell definitions, arcs and netlists per method
# ---------------------------------------------------------------------------
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mlp import bins, device, extract, geometry, layout, scheduler, spice, store
from mlp.kit import Kit

ROOT = Path(__file__).resolve().parents[2]
CELLS_FILE = ROOT / "cells" / "cells.toml"
UNIT_ELT_FILE = ROOT / "cells" / "unit_elt.toml"
LEFT_OUT_FILE = ROOT / "cells" / "left_out.toml"
STUDY_FILE = ROOT / "cells" / "study.toml"
SAMPLE_FILE = ROOT / "cells" / "ci_sample.toml"

# width rules of the annular device; twins are "plain" (kit SPICE) or "extracted" (kit layout)
METHODS = ("eq1", "eq1fit", "magic", "perimeter", "split")
TWIN_METHODS = ("plain", "extracted")
ALPHA = {"eq1": geometry.ALPHA_STUDY, "eq1fit": geometry.ALPHA_FITTED}
NFET = "sky130_fd_pr__nfet_01v8"
GROUND = "VGND"


class CellError(ValueError):
    """An unknown cell, pin or method, or a definition that cannot be read."""


class BinMiss(CellError):
    """A netlist with a device outside every model bin; it is listed, never clamped."""

    def __init__(self, misses: list):
        self.misses = misses
        super().__init__("devices outside every model bin, not clamped:\n  "
                         + "\n  ".join(miss.line() for miss in misses))


# ---------------------------------------------------------------------------
# logic functions
# ---------------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def parse_function(text: str, inputs: list[str]):
    """A Liberty function of !, &, | and parentheses as a callable of a state dict."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise CellError(f"function {text!r}: cannot read at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not tokens:
        raise CellError("empty function")
    cursor = [0]

    def peek():
        return tokens[cursor[0]] if cursor[0] < len(tokens) else None

    def take(expected=None):
        token = peek()
        if token is None or (expected and token != expected):
            raise CellError(f"function {text!r}: expected {expected or 'a term'} at the end")
        cursor[0] += 1
        return token

    def joined(operator: str, operand, combine):
        parts = [operand()]
        while peek() == operator:
            take(operator)
            parts.append(operand())
        return lambda state: combine(part(state) for part in parts)

    def expression():
        return joined("|", product, any)

    def product():
        return joined("&", factor, all)

    def factor():
        token = take()
        if token == "!":
            inner = factor()
            return lambda state: not inner(state)
        if token == "(":
            inner = expression()
            take(")")
            return inner
        if token in "&|)":
            raise CellError(f"function {text!r}: unexpected {token!r}")
        if token not in inputs:
            raise CellError(f"function {text!r} names {token!r}, which is not an input ({', '.join(inputs)})")
        return lambda state: bool(state[token])

    result = expression()
    if peek() is not None:
        raise CellError(f"function {text!r}: unexpected {peek()!r}")
    return result


# ---------------------------------------------------------------------------
# arcs and side states
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    levels: dict               # side input name to 0 or 1
    positive: bool             # output follows the pin in this state
    rises: bool | None = None  # three-state arcs: the output's way, fixed by the state (up or down)

    @property
    def label(self) -> str:
        return " ".join(f"{name}={level}" for name, level in sorted(self.levels.items())) or "none"


COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
BOTH_EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    states: list
    kind: str = COMBINATIONAL
    edges: tuple = BOTH_EDGES      # input edges that the arc runs

    def state(self, label: str) -> SideState:
        for state in self.states:
            if state.label == label:
                return state
        raise CellError(f"pin {self.pin} has no side state {label!r}; states: "
                        f"{', '.join(state.label for state in self.states)}")


def side_states(function, inputs: list[str], pin: str) -> list[SideState]:
    """Every state of the other inputs in which the pin makes the output switch."""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        sides = dict(zip(others, levels))
        low = function(sides | {pin: 0})
        high = function(sides | {pin: 1})
        if low != high:
            states.append(SideState(sides, positive=high))
    return states


def arc_sense(states: list[SideState]) -> str:
    senses = {state.positive for state in states}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def names_in(text: str) -> list[str]:
    """Pin names of a Liberty function, in order of first use."""
    words = re.findall(r"[A-Za-z_]\w*", text)
    return list(dict.fromkeys(words))


def _narrowed(states: list[SideState], chosen: dict | None, pin: str, function_text: str) -> list[SideState]:
    if not chosen or pin not in chosen:
        return states
    picked = []
    for levels in chosen[pin]:
        found = [state for state in states if state.levels == dict(levels)]
        if not found:
            raise CellError(f"side state {dict(levels)} of pin {pin} does not make the output of "
                            f"{function_text!r} switch")
        picked += found
    return picked


def enable_states(function, off, inputs: list[str], pin: str) -> tuple[str, list[SideState]]:
    """The edge of an enable pin that turns the driver on, and every state of the other inputs where it does.

    Each state records the output's way on enabling (towards the function's level).
    """
    others = [name for name in inputs if name != pin]
    states, edges = [], set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        sides = dict(zip(others, levels))
        if function(sides | {pin: 0}) != function(sides | {pin: 1}):
            raise CellError(f"pin {pin} is in both the function and three_state; such a cell is not built")
        off_low, off_high = off(sides | {pin: 0}), off(sides | {pin: 1})
        if off_low == off_high:
            continue
        on_level = 0 if off_high else 1
        edges.add("fall" if on_level == 0 else "rise")
        states.append(SideState(sides, positive=on_level == 1, rises=bool(function(sides | {pin: on_level}))))
    if len(edges) > 1:
        raise CellError(f"pin {pin} turns the driver on with both edges; such a cell is not built")
    return (edges.pop() if edges else ""), states


def make_arcs(function_text: str, inputs: list[str], chosen: dict | None = None,
              three_state: str | None = None) -> list[Arc]:
    """Arcs of every input, each with its side states; `chosen` narrows a pin's states.

    With `three_state` (the Liberty expression that turns the output off), a data
    pin's states are those with the driver on, and each pin of the expression has
    a three_state_enable arc on the edge that turns the driver on and a
    three_state_disable arc on the other. An enable state records the output's way
    towards the function's level; a disable state the way out of its driven level.
    """
    function = parse_function(function_text, inputs)
    off = parse_function(three_state, inputs) if three_state else None
    enables = names_in(three_state) if three_state else []
    # enable pins first, so that a pin in both expressions is refused for what it is
    found = {pin: enable_states(function, off, inputs, pin) for pin in enables if pin in inputs}
    arcs = []
    for pin in inputs:
        if pin in enables:
            edge, states = found[pin]
            if not states:
                raise CellError(f"pin {pin} never turns the output of {function_text!r} on or off")
            states = _narrowed(states, chosen, pin, function_text)
            other = "rise" if edge == "fall" else "fall"
            arcs.append(Arc(pin, "negative_unate" if edge == "fall" else "positive_unate", states, ENABLE, (edge,)))
            leaving = [SideState(state.levels, state.positive, rises=not state.rises) for state in states]
            arcs.append(Arc(pin, "positive_unate" if edge == "fall" else "negative_unate", leaving, DISABLE,
                            (other,)))
            continue
        states = side_states(function, inputs, pin)
        if off is not None:
            states = [state for state in states if not off(state.levels | {pin: 0})]
        if not states:
            raise CellError(f"pin {pin} never makes the output of {function_text!r} switch")
        states = _narrowed(states, chosen, pin, function_text)
        arcs.append(Arc(pin, arc_sense(states), states))
    return arcs


# ---------------------------------------------------------------------------
# definitions
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class ScalarState:
    """Where a pin's scalar capacitance is measured: the other inputs' levels and the output's termination.

    output is "loaded" (free into the reference load), "held" (held at the rail
    `level` by a DC source) or "driven" (the pin is the three-state output itself,
    with the driver off).
    """
    levels: dict
    output: str
    level: int | None = None

    @property
    def label(self) -> str:
        return " ".join(f"{name}={value}" for name, value in sorted(self.levels.items())) or "none"

    def describe(self, pin: str, cell_output: str) -> str:
        if self.output == "held":
            return f"{cell_output} held at {self.level} by a DC source"
        if self.output == "driven":
            return f"{pin} driven with the driver off"
        return f"{cell_output} free into the reference load"


@dataclass(frozen=True)
class Cell:
    name: str
    twin: str
    ports: list[str]
    inputs: list[str]
    output: str
    function: str
    arcs: list[Arc]
    three_state: str | None = None     # Liberty expression that turns the output off

    @property
    def is_twin(self) -> bool:
        return self.name == self.twin

    def arcs_of(self, pin: str) -> list[Arc]:
        found = [arc for arc in self.arcs if arc.pin == pin]
        if not found:
            raise CellError(f"cell {self.name} has no input pin {pin!r}; pins: {', '.join(self.inputs)}")
        return found

    def arc(self, pin: str) -> Arc:
        """The pin's first arc (a combinational one, or an enable pin's three_state_enable)."""
        return self.arcs_of(pin)[0]

    @property
    def capacitance_pins(self) -> list[str]:
        """Pins with a scalar capacitance: every input, and a three-state output."""
        return self.inputs + ([self.output] if self.three_state else [])

    def scalar_states(self, pin: str) -> list[ScalarState]:
        """Where each scalar capacitance of the pin is measured (architecture, section 6.1).

        An ordinary cell's pin takes its arc's side states with the output free. On
        a three-state cell a data pin is measured with the driver off, an enable
        pin with the output held at the rail that the data selects, and the output
        itself with the driver off.
        """
        if self.three_state is None:
            return [ScalarState(state.levels, "loaded") for state in self.arc(pin).states]
        off = parse_function(self.three_state, self.inputs)
        function = parse_function(self.function, self.inputs)
        if pin == self.output:
            found = [ScalarState(dict(zip(self.inputs, levels)), "driven")
                     for levels in itertools.product((0, 1), repeat=len(self.inputs))
                     if off(dict(zip(self.inputs, levels)))]
        elif pin in names_in(self.three_state):
            enable = next(arc for arc in self.arcs_of(pin) if arc.kind == ENABLE)
            on_level = 1 if enable.edges == ("rise",) else 0
            found = [ScalarState(state.levels, "held", int(function(state.levels | {pin: on_level})))
                     for state in enable.states]
        else:
            others = [name for name in self.inputs if name != pin]
            found = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                sides = dict(zip(others, levels))
                if off(sides | {pin: 0}):
                    found.append(ScalarState(sides, "loaded"))
        if not found:
            raise CellError(f"cell {self.name}: pin {pin} has no state in which to measure its capacitance")
        return found

    def scalar_state(self, pin: str, label: str) -> ScalarState:
        for state in self.scalar_states(pin):
            if state.label == label:
                return state
        raise CellError(f"pin {pin} of {self.name} has no capacitance state {label!r}")


def definitions(path: Path = CELLS_FILE) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cell definitions {path}: {error}") from error


def load(name: str, kit: Kit, path: Path = CELLS_FILE) -> Cell:
    table = definitions(path)
    twins = table.get("twin", {})
    try:
        if name in table.get("cell", {}):
            entry = table["cell"][name]
            twin = entry["twin"]
            if twin not in twins:
                raise CellError(f"cell {name}: twin {twin} has no [twin.{twin}] entry in {path}")
        elif name in twins:
            entry, twin = twins[name], name
        else:
            known = sorted(table.get("cell", {})) + sorted(twins)
            raise CellError(f"unknown cell {name!r}; known cells: {', '.join(known)}")
        logic = twins[twin]
        inputs, output, function = list(logic["inputs"]), logic["output"], logic["function"]
        three_state = logic.get("three_state")
    except KeyError as error:
        raise CellError(f"cell {name}: definition in {path} lacks {error}") from error
    ports = subckt_ports(kit, twin)
    for pin in inputs + [output]:
        if pin not in ports:
            raise CellError(f"cell {name}: pin {pin} is not a port of {twin} ({' '.join(ports)})")
    arcs = make_arcs(function, inputs, entry.get("sides"), three_state)
    return Cell(name, twin, ports, inputs, output, function, arcs, three_state)


def study(path: Path = STUDY_FILE) -> dict[str, list[str]]:
    """The cells of the study by method: every twin plain and extracted, every ELT cell in every method."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"study cells {path}: {error}") from error
    found = {}
    for kind in ("twins", "elt"):
        names = table.get(kind)
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise CellError(f"study cells {path}: {kind!r} is not a list of cell names")
        if len(set(names)) != len(names):
            raise CellError(f"study cells {path}: {kind!r} names a cell twice")
        found[kind] = list(names)
    return ({method: found["twins"] for method in TWIN_METHODS}
            | {method: found["elt"] for method in METHODS})


def sample(corner_name: str, path: Path = SAMPLE_FILE, study_path: Path = STUDY_FILE) -> dict[str, list[str]]:
    """The cells that CI characterises afresh at a corner, by method; each is a cell of the study."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"CI sample {path}: {error}") from error
    if corner_name not in table:
        raise CellError(f"CI sample {path}: no cells at corner {corner_name!r}")
    everything = study(study_path)
    found = {}
    for method, names in table[corner_name].items():
        check_method_name(method)
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise CellError(f"CI sample {path}: {corner_name}.{method} is not a list of cell names")
        if len(set(names)) != len(names):
            raise CellError(f"CI sample {path}: {corner_name}.{method} names a cell twice")
        strangers = [name for name in names if name not in everything.get(method, [])]
        if strangers:
            raise CellError(f"CI sample {path}: {corner_name}.{method} names {', '.join(strangers)}, "
                            f"not a cell of the study in {method}")
        found[method] = list(names)
    return found


def left_out(method: str, corner_name: str, path: Path = LEFT_OUT_FILE) -> dict[str, str]:
    """Cells kept out of the method's library at a corner, each with its measured miss."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"left-out cells {path}: {error}") from error
    found = table.get(method, {}).get(corner_name, {})
    for name, reason in found.items():
        if not isinstance(reason, str) or not reason.strip():
            raise CellError(f"{path}: {method} {corner_name} {name} has no reason")
    return dict(found)


def check_method_name(method: str) -> None:
    if method not in METHODS + TWIN_METHODS:
        raise CellError(f"unknown method {method!r}; methods: {', '.join(TWIN_METHODS + METHODS)}")


def check_method(cell: Cell, method: str) -> None:
    check_method_name(method)
    if cell.is_twin and method not in TWIN_METHODS:
        raise CellError(f"twin {cell.name} is built as {' or '.join(TWIN_METHODS)} only, not {method!r}")
    if not cell.is_twin and method in TWIN_METHODS:
        raise CellError(f"ELT cell {cell.name} has no {method!r} netlist; methods: {', '.join(METHODS)}")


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


@dataclass(frozen=True)
class KitDevice:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    line: str


def kit_devices(kit: Kit, name: str) -> list[KitDevice]:
    """Transistors of a kit subcircuit, in its own order."""
    found = []
    for line in subckt_text(kit, name).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise CellError(f"{name}: line not read as a transistor: {line}")
        found.append(KitDevice(words[0], words[1], words[2], words[3], words[4], words[5], line.strip()))
    if not found:
        raise CellError(f"{name}: no transistors in the kit's subcircuit")
    return found


def ground_distances(devices: list[KitDevice]) -> dict[str, int]:
    """Channel steps from VGND to every node over the NMOS devices."""
    distance = {GROUND: 0}
    frontier = [GROUND]
    while frontier:
        following = []
        for node in frontier:
            for item in devices:
                if item.model != NFET:
                    continue
                for here, there in ((item.drain, item.source), (item.source, item.drain)):
                    if here == node and there not in distance:
                        distance[there] = distance[node] + 1
                        following.append(there)
        frontier = following
    return distance


# ---------------------------------------------------------------------------
# annular device per method
# ---------------------------------------------------------------------------

def elt_device(unit: geometry.UnitElt, method: str, ld: float, drawn: dict | None = None) -> dict:
    """Width rule of one method for the unit ELT, with the drawn junctions.

    `drawn` carries what the drawn layout gives: Magic's W and L for magic; for split the
    figures read from the GDS, the measured area capacitance (F/um2) and the device's overlap
    per length (F/um) on each terminal.
    """
    junctions = {"l": unit.lm, "ad": unit.drain_area, "as": unit.source_area,
                 "pd": unit.drain_perimeter, "ps": unit.source_perimeter}
    if method in ALPHA:
        figures = unit.aspect(ALPHA[method], ld)
        return junctions | {"w": figures.width, "note": f"(W/L)eff {figures.aspect:.4f}, LD {ld:.6f} um"}
    if method == "perimeter":
        return junctions | {"w": unit.perimeter_width,
                            "note": f"centre-line perimeter {unit.centre_perimeter:.4f} um, strip left out"}
    if method == "magic":
        if not drawn or "magic" not in drawn:
            raise CellError("method magic needs the Magic extraction of the unit ELT")
        extraction = drawn["magic"]
        return junctions | {"w": extraction.w, "l": extraction.l,
                            "note": f"Magic {extraction.magic} W {extraction.w} um L {extraction.l} um"}
    if method == "split":
        return split_device(elt_device(unit, "eq1fit", ld), drawn)
    raise CellError(f"method {method!r} has no device rule")


def split_device(base: dict, drawn: dict | None) -> dict:
    """The eq1fit device, the rest of the drawn gate area to the source, and the overlap on the drawn edges."""
    if not drawn or "area_capacitance" not in drawn:
        raise CellError("method split needs the measured gate capacitance per area")
    if "overlap" not in drawn or "layout" not in drawn:
        raise CellError("method split needs the overlap per length and the figures of the drawn layout")
    figures, overlap = drawn["layout"], drawn["overlap"]
    rest_area = figures["gate_area"] - base["w"] * base["l"]
    if rest_area < 0.0:
        raise CellError(f"split: eq1fit W x Lm exceeds the drawn gate area {figures['gate_area']:.5f} um2")
    rest = rest_area * drawn["area_capacitance"]
    corrections = {terminal: (figures[f"{terminal}_edge"] - base["w"]) * overlap[terminal]
                   for terminal in ("drain", "source")}
    note = (f"eq1fit W, rest {rest_area:.5f} um2 at {drawn['area_capacitance'] * 1e15:.4f} fF/um2 "
            f"= {rest * 1e15:.5f} fF gate to source, drain edge {figures['drain_edge']:.4f} um and source edge "
            f"{figures['source_edge']:.4f} um at {overlap['drain'] * 1e15:.4f} and "
            f"{overlap['source'] * 1e15:.4f} fF/um")
    return base | {"rest": rest, "corrections": corrections,
                   "overlap": {terminal: overlap[terminal] for terminal in ("drain", "source")},
                   "edges": {terminal: figures[f"{terminal}_edge"] for terminal in ("drain", "source")},
                   "gate_area": figures["gate_area"], "note": note}


def drawn_figures(method: str, kit: Kit, build: Path | None, corner_name: str, unit_path: Path) -> dict:
    """Figures of the drawn unit ELT that a method needs, made in `build`."""
    if method not in ("magic", "split"):
        return {}
    if build is None:
        raise CellError(f"method {method} needs a build folder for its runs")
    if method == "magic":
        return {"magic": extract.unit_elt(kit, unit_path, build)}
    gds = layout.write_gds(unit_path, Path(build) / "gds" / f"{layout.CELL}.gds")
    base = elt_device(geometry.UnitElt.load(unit_path), "eq1fit", kit.nfet_lint(corner_name))
    with scheduler.Engine(Path(build) / "run", store.Cache(Path(build) / "cache")) as engine:
        overlap = device.overlap_per_length(kit, corner_name, elt_lines("X0", "d", "g", "s", "b", base), build,
                                            engine)
        area = device.area_capacitance(kit, corner_name, build, engine)["capacitance"]
    return {"layout": layout.drawn_figures(gds), "overlap": overlap, "area_capacitance": area}


def unit_elt_lines(method: str, kit: Kit, build: Path, corner_name: str = "tt",
                   unit_path: Path = UNIT_ELT_FILE) -> tuple[str, dict]:
    """The unit ELT of one method on nodes d g s b, and its device figures."""
    unit = geometry.UnitElt.load(unit_path)
    elt = elt_device(unit, method, kit.nfet_lint(corner_name),
                     drawn_figures(method, kit, build, corner_name, unit_path))
    return "\n".join(elt_lines("XM0", "d", "g", "s", "b", elt)), elt


def elt_lines(instance: str, drain: str, gate: str, source: str, body: str, elt: dict) -> list[str]:
    """The annular device of one method, and the split model's capacitors.

    A correction may be negative, and is refused where it would leave the gate's overlap to that
    terminal (W times the overlap per length, plus the correction) at or below zero.
    """
    lines = [f"{instance} {drain} {gate} {source} {body} {NFET} w={elt['w']:.6f} l={elt['l']:.6f} "
             f"ad={elt['ad']:.6f} as={elt['as']:.6f} pd={elt['pd']:.6f} ps={elt['ps']:.6f}"]
    if "rest" in elt:
        lines.append(f"C{instance} {gate} {source} {elt['rest']:.6e}")
    for terminal, node in (("drain", drain), ("source", source)):
        if terminal not in elt.get("corrections", {}):
            continue
        correction = elt["corrections"][terminal]
        total = elt["w"] * elt["overlap"][terminal] + correction
        if not total > 0.0:
            raise CellError(f"{instance}: the {terminal} correction of {correction * 1e15:.4f} fF leaves the "
                            f"gate-to-{terminal} overlap at {total * 1e15:.4f} fF, not positive")
        lines.append(f"C{instance}_{terminal[0]} {gate} {node} {correction:.6e}")
    return lines


# ---------------------------------------------------------------------------
# cell netlists
# ---------------------------------------------------------------------------

def elt_terminals(item: KitDevice, distances: dict[str, int], twin: str) -> tuple[str, str]:
    """Inner (drain) and outer (source) node of one NMOS finger: the outer one is nearer VGND."""
    steps = {node: distances.get(node) for node in (item.drain, item.source)}
    if None in steps.values():
        raise CellError(f"{twin} {item.name}: no NMOS path from {item.drain} or {item.source} to {GROUND}")
    if steps[item.drain] == steps[item.source]:
        raise CellError(f"{twin} {item.name}: {item.drain} and {item.source} lie equally near {GROUND}")
    outer, inner = sorted((item.drain, item.source), key=lambda node: steps[node])
    return inner, outer


def elt_netlist_lines(cell: Cell, kit: Kit, elt: dict) -> list[str]:
    """The twin's subcircuit with every NMOS finger turned into one unit ELT."""
    devices = kit_devices(kit, cell.twin)
    distances = ground_distances(devices)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for item in devices:
        if item.model == NFET:
            inner, outer = elt_terminals(item, distances, cell.twin)
            lines += elt_lines(item.name, inner, item.gate, outer, item.body, elt)
        else:
            lines.append(item.line)
    lines.append(".ends")
    return lines


def netlist_text(cell: Cell, method: str, kit: Kit, corner_name: str = "tt",
                 unit_path: Path = UNIT_ELT_FILE, build: Path | None = None) -> str:
    check_method(cell, method)
    if method == "plain":
        return f"* {cell.name} from the kit's SPICE ({kit.cell_spice.name})\n{subckt_text(kit, cell.name)}\n"
    if method == "extracted":
        from mlp import extracted

        if build is None:
            raise CellError("method extracted needs the build folder that holds build/extracted")
        return extracted.read(build, cell.name, cell.ports, len(kit_devices(kit, cell.name)))

    unit = geometry.UnitElt.load(unit_path)
    ld = kit.nfet_lint(corner_name)
    elt = elt_device(unit, method, ld, drawn_figures(method, kit, build, corner_name, unit_path))
    header = f"* {cell.name} method {method} from {cell.twin}: unit ELT {unit.status}, {elt['note']}"
    return "\n".join([header] + elt_netlist_lines(cell, kit, elt)) + "\n"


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


def netlist_ports(path: Path, cell: str) -> list[str]:
    """Ports of the cell's .subckt line in a written netlist, in its own order."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", Path(path).read_text(), re.M | re.I)
    if not match:
        raise CellError(f"{path}: no .subckt {cell}")
    return match.group(1).split()
