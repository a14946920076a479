# ---------------------------------------------------------------------------
# wires.py : met1 star wires as SPEF and SPICE
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

PICOFARAD = 1e-12
FEMTOFARAD = 1e-15
UNITS = (("CAPACITANCE", "PICOFARADS"), ("RESISTANCE", "OHMS"), ("DATABASE", "MICRONS"))
DIRECTIONS = ("I", "O")
NAME = re.compile(r"[A-Za-z_][\w\[\]/]*")


class WireError(RuntimeError):
    """A wire figure, net or layer that cannot serve."""


# ---------------------------------------------------------------------------
# metal figures of the tech LEF
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Metal:
    layer: str
    width: float         # um
    r_per_um: float      # ohm/um
    c_per_um: float      # F/um
    source: Path


def tech_lef(kit) -> Path:
    path = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not path.is_file():
        raise WireError(f"tech LEF missing: {path}")
    return path


def _block(text: str, opening: str, name: str, lef: Path, item: str) -> list[list[str]]:
    """Statements of the block from `opening name` to `END name`, each split into words."""
    start = re.search(rf"^\s*{opening}\s*$", text, re.M)
    if not start:
        raise WireError(f"{lef}: no {item}")
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.M).search(text, start.end())
    if not end:
        raise WireError(f"{lef}: {item} has no END {name}")
    body = text[start.end():end.start()]
    return [statement.split() for statement in body.split(";") if statement.strip()]


def _figure(statements: list[list[str]], keywords: tuple[str, ...], lef: Path, item: str) -> float:
    found = [words for words in statements if tuple(words[:len(keywords)]) == keywords]
    label = f"{item} {' '.join(keywords)}"
    if not found:
        raise WireError(f"{lef}: {label} missing")
    if len(found) > 1:
        raise WireError(f"{lef}: {label} given {len(found)} times")
    rest = found[0][len(keywords):]
    try:
        if len(rest) != 1:
            raise ValueError
        value = float(rest[0])
    except ValueError:
        raise WireError(f"{lef}: {label} garbled: {' '.join(found[0])}") from None
    if not (math.isfinite(value) and value > 0.0):
        raise WireError(f"{lef}: {label} not a positive number: {rest[0]}")
    return value


def metal(lef: Path, layer: str = "met1") -> Metal:
    lef = Path(lef)
    try:
        raw = lef.read_text()
    except OSError as error:
        raise WireError(f"cannot read tech LEF {lef}: {error.strerror or error}") from error
    text = "\n".join(line.split("#", 1)[0] for line in raw.splitlines())

    # units
    units = _block(text, "UNITS", "UNITS", lef, "UNITS")
    for keywords in UNITS:
        _figure(units, keywords, lef, "UNITS")

    # layer figures
    statements = _block(text, rf"LAYER\s+{re.escape(layer)}", layer, lef, f"layer {layer}")
    item = f"layer {layer}"
    width = _figure(statements, ("WIDTH",), lef, item)
    sheet = _figure(statements, ("RESISTANCE", "RPERSQ"), lef, item)
    area = _figure(statements, ("CAPACITANCE", "CPERSQDIST"), lef, item)
    edge = _figure(statements, ("EDGECAPACITANCE",), lef, item)

    # both edges of a minimum-width wire
    return Metal(layer=layer, width=width, r_per_um=sheet / width,
                 c_per_um=(area * width + 2.0 * edge) * PICOFARAD, source=lef)


# ---------------------------------------------------------------------------
# nets and their branches
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Net:
    name: str
    driver: str
    sinks: tuple[str, ...]


@dataclass(frozen=True)
class Branch:
    net: str
    driver: str
    sink: str
    r: float             # ohm
    c: float             # F


def _check_pin(net: str, pin: str) -> None:
    if not NAME.fullmatch(pin) or pin.endswith("/") or "//" in pin:
        raise WireError(f"net {net}: pin name {pin!r} not usable in SPEF")


def branches(net: Net, metal: Metal, length: float) -> list[Branch]:
    if not (math.isfinite(length) and length > 0.0):
        raise WireError(f"net {net.name}: wire length {length} um is not positive")
    if not net.sinks:
        raise WireError(f"net {net.name}: no sink")
    if len(set(net.sinks)) != len(net.sinks):
        raise WireError(f"net {net.name}: repeated sink in {', '.join(net.sinks)}")
    if net.driver in net.sinks:
        raise WireError(f"net {net.name}: driver {net.driver} is also a sink")
    if not NAME.fullmatch(net.name):
        raise WireError(f"net name {net.name!r} not usable in SPEF")
    for pin in (net.driver, *net.sinks):
        _check_pin(net.name, pin)
    r = metal.r_per_um * length
    c = metal.c_per_um * length
    return [Branch(net.name, net.driver, sink, r, c) for sink in net.sinks]


def net_capacitance(net: Net, metal: Metal, length: float) -> float:
    return sum(branch.c for branch in branches(net, metal, length))


# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------

def _spef_pin(pin: str) -> str:
    if "/" not in pin:
        return pin
    instance, name = pin.rsplit("/", 1)
    return f"{instance}:{name}"


def _connection(pin: str, role: str, ports: dict[str, str], net: str) -> str:
    if "/" in pin:
        return f"*I {_spef_pin(pin)} {'O' if role == 'driver' else 'I'}"
    if pin not in ports:
        raise WireError(f"net {net}: port {pin} not in the port list")
    # a top-level input port drives its net, an output port loads it
    wanted = "I" if role == "driver" else "O"
    if ports[pin] != wanted:
        raise WireError(f"net {net}: port {pin} is {role} but has direction {ports[pin]}")
    return f"*P {pin} {wanted}"


def spef_text(design: str, nets: list[Net], metal: Metal, length: float, ports: dict[str, str]) -> str:
    for port, direction in ports.items():
        if direction not in DIRECTIONS or not NAME.fullmatch(port) or "/" in port:
            raise WireError(f"port {port!r} direction {direction!r} not usable in SPEF")
    if len({net.name for net in nets}) != len(nets):
        raise WireError("repeated net name")

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE "not dated"',
        '*VENDOR "mlp"',
        '*PROGRAM "mlp"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{port} {direction}" for port, direction in ports.items()]

    for net in nets:
        parts = branches(net, metal, length)
        total = sum(branch.c for branch in parts)
        lines += ["", f"*D_NET {net.name} {total / FEMTOFARAD:.10g}", "*CONN",
                  _connection(net.driver, "driver", ports, net.name)]
        lines += [_connection(sink, "sink", ports, net.name) for sink in net.sinks]

        lines.append("*CAP")
        lines.append(f"1 {_spef_pin(net.driver)} {total / 2.0 / FEMTOFARAD:.10g}")
        for index, branch in enumerate(parts, start=2):
            lines.append(f"{index} {_spef_pin(branch.sink)} {branch.c / 2.0 / FEMTOFARAD:.10g}")

        lines.append("*RES")
        for index, branch in enumerate(parts, start=1):
            lines.append(f"{index} {_spef_pin(branch.driver)} {_spef_pin(branch.sink)} {branch.r:.10g}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

def spice_lines(nets: list[Net], metal: Metal, length: float, node) -> list[str]:
    lines: list[str] = []
    index = 0
    for net in nets:
        for branch in branches(net, metal, length):
            index += 1
            label = re.sub(r"\W", "_", f"{index}_{branch.net}_{branch.sink}")
            driver, sink = node(branch.driver), node(branch.sink)
            lines.append(f"rw_{label} {driver} {sink} {branch.r:.6g}")
            lines.append(f"cw_{label}_d {driver} 0 {branch.c / 2.0:.6g}")
            lines.append(f"cw_{label}_s {sink} 0 {branch.c / 2.0:.6g}")
    return lines
