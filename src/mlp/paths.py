# ---------------------------------------------------------------------------
# paths.py : timed paths, OpenSTA against ngspice
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from mlp import cells, char, kit as kits, liberty, mapping, scheduler, spice, sta, store, tables, wires

PATHS_FILE = cells.ROOT / "cells" / "paths.toml"
BOUND = 0.10                 # path delay, OpenSTA against ngspice, per path and launch edge
READ_BACK = 1e-12            # SDF read back into a fresh run, end arrival
STAGE_SHARE = 0.05           # a stage alone against its own tables: 5 % or 2 ps
STAGE_FLOOR = 2e-12
LAUNCHES = ("rise", "fall")
STEPS_PER_RAMP = 20
LONGEST_STOPS = 4            # a pin that has not switched by four first stops fails
TMAX = 1e-12                 # largest step of a path run


class PathError(RuntimeError):
    """A path that cannot be built, timed or simulated; never a pass."""


# ---------------------------------------------------------------------------
# designs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    name: str
    verilog: Path
    top: str
    start: str               # empty: the worst path as OpenSTA reports it
    end: str
    wire: float              # um of met1 from a driver to each sink
    reason: str
    input_slew: float        # library time unit
    output_load: float       # library capacitance unit
    mapped: bool             # mapped by Yosys with each method's library first


def designs(path: Path = PATHS_FILE) -> dict[str, Design]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from error
    found = {}
    for name, entry in data.items():
        try:
            found[name] = Design(
                name=name, verilog=cells.ROOT / entry["verilog"], top=str(entry["top"]),
                start=str(entry.get("start", "")), end=str(entry.get("end", "")), wire=float(entry["wire"]),
                reason=str(entry["wire_reason"]), input_slew=float(entry["input_slew"]),
                output_load=float(entry["output_load"]), mapped=bool(entry.get("mapped", False)))
        except (KeyError, TypeError, ValueError) as error:
            raise PathError(f"{path}: design {name}: missing or garbled {error}") from error
        design = found[name]
        figures = (design.wire, design.input_slew, design.output_load)
        if not all(math.isfinite(value) for value in figures):
            raise PathError(f"{path}: design {name}: wire, input_slew and output_load must be finite numbers")
        if design.wire <= 0 or design.input_slew <= 0 or design.output_load < 0 or not design.reason:
            raise PathError(f"{path}: design {name}: wire and slew must be positive, the load not negative, "
                            "and the wire rule needs its reason")
        if bool(design.start) != bool(design.end):
            raise PathError(f"{path}: design {name}: give both start and end, or neither")
    if not found:
        raise PathError(f"{path}: no design")
    return found


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]          # pin and net
    outputs: list[str]


@dataclass
class Netlist:
    top: str
    ports: dict[str, str]         # port and direction, "input" or "output"
    instances: dict[str, Instance]
    nets: dict[str, wires.Net] = field(default_factory=dict)

    def driver_instance(self, net: str) -> Instance | None:
        driver = self.nets[net].driver
        return self.instances[driver.split("/")[0]] if "/" in driver else None

    def verilog(self) -> str:
        """The netlist as flat structural Verilog, every name plain, as OpenSTA and the SPEF name it."""
        inputs = [name for name, way in self.ports.items() if way == "input"]
        outputs = [name for name, way in self.ports.items() if way == "output"]
        lines = [f"module {self.top} ({', '.join(inputs + outputs)});"]
        lines += [f"    input {name};" for name in inputs] + [f"    output {name};" for name in outputs]
        internal = sorted({net for instance in self.instances.values() for net in instance.pins.values()}
                          - set(self.ports))
        lines += [f"    wire {net};" for net in internal]
        for instance in self.instances.values():
            pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
            lines.append(f"    {instance.cell} {instance.name} ({pins});")
        return "\n".join(lines + ["endmodule", ""])


def _plain(name: str, prefix: str) -> str:
    """A name that Verilog, SPEF and SPICE all take; Yosys's own names become the prefix and their digits."""
    plain = re.sub(r"\W", "_", name.strip("\\ ")).strip("_")
    return plain if re.fullmatch(r"[A-Za-z]\w*", plain) else f"{prefix}{re.sub(r'[^0-9]', '', plain) or '0'}"


def read_netlist(verilog: Path, library: Path, top: str, folder: Path) -> Netlist:
    """The design's cells and nets as Yosys reads them against the library; port bits become scalar ports
    and hidden nets get plain names, so OpenSTA, the SPEF and the SPICE deck name them alike."""
    folder = Path(folder).resolve()
    netlist_json = folder / f"{top}.json"
    netlist_json.unlink(missing_ok=True)
    try:
        mapping.yosys("yosys_json.tcl", folder, "netlist", {"liberty": Path(library).resolve(),
                                                            "design": Path(verilog).resolve(), "top": top,
                                                            "json": netlist_json})
        module = json.loads(netlist_json.read_text())["modules"][top]
    except (mapping.MappingError, OSError, ValueError, KeyError) as error:
        raise PathError(f"{verilog}: no netlist of {top}: {error}") from error

    names: dict[int, str] = {}
    ports: dict[str, str] = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for position, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise PathError(f"{verilog}: port {port} is tied to a constant, which the path deck cannot drive")
            name = _plain(port, "port") if len(bits) == 1 else f"{_plain(port, 'port')}_{position}"
            if bit in names:
                raise PathError(f"{verilog}: ports {names[bit]} and {name} are one net")
            names[bit] = name
            ports[name] = entry["direction"]
    for net, entry in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for position, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in names:
                plain = _plain(net, "net") if len(entry["bits"]) == 1 else f"{_plain(net, 'net')}_{position}"
                plain = plain if not entry.get("hide_name") else f"net{bit}"
                if plain in names.values():
                    raise PathError(f"{verilog}: two nets are named {plain} once made plain")
                names[bit] = plain

    instances: dict[str, Instance] = {}
    for count, (name, entry) in enumerate(sorted(module["cells"].items())):
        plain = _plain(name, "x") if not name.startswith("$") else f"x{count}"
        if plain in instances:
            raise PathError(f"{verilog}: two instances named {plain} once made plain")
        pins, outputs = {}, []
        for pin, bits in entry["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise PathError(f"{verilog}: {name} pin {pin} is not one net ({bits})")
            pins[pin] = names[bits[0]]
            direction = entry.get("port_directions", {}).get(pin)
            if direction not in ("input", "output"):
                raise PathError(f"{verilog}: {name} pin {pin} has no direction in {library}")
            if direction == "output":
                outputs.append(pin)
        instances[plain] = Instance(plain, entry["type"], pins, outputs)

    netlist = Netlist(top, ports, instances)
    drivers: dict[str, str] = {name: name for name, way in ports.items() if way == "input"}
    sinks: dict[str, list[str]] = {name: [name] for name, way in ports.items() if way == "output"}
    for instance in instances.values():
        for pin, net in instance.pins.items():
            if pin in instance.outputs:
                if net in drivers:
                    raise PathError(f"{verilog}: net {net} has two drivers")
                drivers[net] = f"{instance.name}/{pin}"
            else:
                sinks.setdefault(net, []).append(f"{instance.name}/{pin}")
    for net, driver in drivers.items():
        if sinks.get(net):
            netlist.nets[net] = wires.Net(net, driver, tuple(sinks[net]))
    undriven = sorted(set(sinks) - set(drivers))
    if undriven:
        raise PathError(f"{verilog}: nets with no driver: {', '.join(undriven)}")
    return netlist


def twin_verilog(text: str) -> str:
    """The ELT design with every ELT cell replaced by its twin."""
    for name, entry in cells.definitions()["cell"].items():
        text = re.sub(rf"\b{name}\b", entry["twin"], text)
    return text


# ---------------------------------------------------------------------------
# the states each library records
# ---------------------------------------------------------------------------

def _levels(text: str) -> dict[str, int]:
    try:
        return tables.levels(text)
    except tables.TableError as error:
        raise PathError(str(error)) from error


@dataclass
class Recorded:
    arcs: dict[str, dict[tuple[str, str], dict[str, int]]]   # input pin, (input edge, output edge), side levels
    scalars: dict[str, dict[str, dict[str, int]]]   # input pin, input edge, side levels of the scalar's state
    capacitance: dict[str, dict[str, float]]        # input pin, rise_capacitance and fall_capacitance
    output: str


def recorded(library: Path, cell: str) -> Recorded:
    """Side levels of each combinational arc and of each pin's written capacitance, from the comments
    that the library writes beside them."""
    try:
        pins = tables.pins(library, cell)
        groups = tables.timing_groups(library, cell)
        scalars_found = tables.read_scalars(library, cell)
    except tables.TableError as error:
        raise PathError(str(error)) from error
    arcs: dict = {}
    scalars: dict = {}
    capacitance: dict = {}
    output = None
    for pin, group in pins.items():
        if group.direction == "input":
            state = tables.pin_state(group)
            if not state:
                raise PathError(f"{library}: {cell} pin {pin} records no capacitance state")
            scalars[pin] = {"rise": _levels(state.rise), "fall": _levels(state.fall)}
            figures = scalars_found.get(pin, {})
            if "rise_capacitance" not in figures or "fall_capacitance" not in figures:
                raise PathError(f"{library}: {cell} pin {pin} has no rise_capacitance and fall_capacitance")
            capacitance[pin] = {"rise": figures["rise_capacitance"], "fall": figures["fall_capacitance"]}
            continue
        output = pin
        for timing in groups:
            if timing.pin != pin or not timing.related_pin or timing.kind != cells.COMBINATIONAL:
                continue
            related = timing.related_pin
            slowest = re.search(r"slowest at the reference point: (.*?); largest", " ".join(timing.comments))
            if not slowest:
                raise PathError(f"{library}: {cell} arc {related} records no slowest state")
            edges = arcs.setdefault(related, {})
            for item in slowest.group(1).split(", "):
                words = item.split()
                if len(words) < 3 or words[0] not in ("cell_rise", "cell_fall") or words[-1] not in LAUNCHES:
                    raise PathError(f"{library}: {cell} arc {related}: unread state {item!r}")
                key = (words[-1], words[0].removeprefix("cell_"))
                if key in edges:
                    raise PathError(f"{library}: {cell} arc {related}: two timing groups record the "
                                    f"{key[0]} to {key[1]} state")
                edges[key] = _levels(" ".join(words[1:-1]))
    if output is None:
        raise PathError(f"{library}: {cell} has no output pin")
    return Recorded(arcs, scalars, capacitance, output)


# ---------------------------------------------------------------------------
# the path's stages
# ---------------------------------------------------------------------------

@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    in_edge: str
    out_edge: str
    sides: dict[str, int]


def stages(timed: sta.TimedPath, netlist: Netlist, states: dict[str, Recorded]) -> list[Stage]:
    """Each instance that the timed path crosses, with the side levels of its arc's recorded state."""
    found = []
    points = [point for point in timed.points if "/" in point.pin]
    if len(points) % 2:
        raise PathError(f"{timed.start} to {timed.end}: an odd count of instance pins on the path")
    for entry, exit_ in zip(points[0::2], points[1::2]):
        name, pin = entry.pin.split("/")
        other, output = exit_.pin.split("/")
        if name != other or name not in netlist.instances:
            raise PathError(f"path pins {entry.pin} and {exit_.pin} are not one instance of the design")
        instance = netlist.instances[name]
        record = states[instance.cell]
        edges = (entry.edge, exit_.edge)
        if edges not in record.arcs.get(pin, {}):
            raise PathError(f"{instance.cell}: no recorded state of the arc from {pin} {entry.edge} to "
                            f"{output} {exit_.edge}")
        found.append(Stage(name, instance.cell, pin, output, entry.edge, exit_.edge, record.arcs[pin][edges]))
    if not found:
        raise PathError(f"{timed.start} to {timed.end}: no stage on the path")
    return found


# ---------------------------------------------------------------------------
# SDC
# ---------------------------------------------------------------------------

def three_state_loads(netlist: Netlist, timed: sta.TimedPath, states: dict[str, Recorded],
                      metal: wires.Metal, length: float, header: kits.Header,
                      three_state: set[str]) -> dict[str, float]:
    """Load of each path net that a three-state output drives, its own Z capacitance left out: the sinks'
    written capacitance for the net's edge and the net's wire, in farads. The driven tables were
    measured with Z's own capacitance inside the cell, so OpenSTA must not add it again."""
    edges = {point.pin: point.edge for point in timed.points}
    loads = {}
    for net, wiring in netlist.nets.items():
        driver = netlist.driver_instance(net)
        if driver is None or wiring.driver not in edges:
            continue
        if driver.cell not in three_state:
            continue
        edge = edges[wiring.driver]
        pins = 0.0
        for sink in wiring.sinks:
            if "/" not in sink:
                raise PathError(f"{net}: a three-state net that ends on a port has no written sink capacitance")
            name, pin = sink.split("/")
            pins += states[netlist.instances[name].cell].capacitance[pin][edge] * header.cap_scale
        loads[net] = pins + wires.net_capacitance(wiring, metal, length)
    return loads


def sdc_text(design: Design, netlist: Netlist, header: kits.Header, subtract: dict[str, float]) -> str:
    """Input slew and output load of the design; each net in `subtract` takes its load in farads as a
    lumped total, which drops the driver's own pin capacitance (and the net's SPEF, whose wire the
    total holds)."""
    lines = [f"set_input_transition {design.input_slew:.6g} [all_inputs]"]
    outputs = [name for name, way in netlist.ports.items() if way == "output"]
    lines += [f"set_load {design.output_load:.6g} [get_ports {name}]" for name in outputs]
    for net, farads in sorted(subtract.items()):
        lines.append(f"set_load -subtract_pin_load {farads / header.cap_scale:.6g} [get_nets {net}]")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# ngspice run of one launch
# ---------------------------------------------------------------------------

def node(pin: str) -> str:
    return f"i_{pin.replace('/', '_')}".lower() if "/" in pin else f"p_{pin}".lower()


@dataclass
class Bench:
    kit: kits.Kit
    method: str
    corner: kits.Corner
    header: kits.Header
    netlists: dict[str, Path]      # cell and its built netlist


def path_nets(netlist: Netlist, path_stages: list[Stage], timed: sta.TimedPath) -> list[str]:
    """The nets that the launch runs along: the start port's and each stage's output."""
    nets = [timed.start] + [netlist.instances[stage.instance].pins[stage.output] for stage in path_stages]
    missing = [net for net in nets if net not in netlist.nets]
    if missing:
        raise PathError(f"path nets with no sink in the design: {', '.join(missing)}")
    return nets


def simulated_instances(netlist: Netlist, nets: list[str], path_stages: list[Stage]) -> list[str]:
    """The path's instances and every other sink of the path's nets, in the design's order."""
    names = {stage.instance for stage in path_stages}
    names |= {sink.split("/")[0] for net in nets for sink in netlist.nets[net].sinks if "/" in sink}
    return [name for name in netlist.instances if name in names]


def open_loads(netlist: Netlist, states: dict[str, "Recorded"], metal: wires.Metal, design: Design,
               header: kits.Header) -> dict[str, float]:
    """What OpenSTA sees on each net, in farads: the wire and the sinks' larger written capacitance, or
    the SDC's load on an output port. It loads the open outputs of off-path instances."""
    loads = {}
    for net, wiring in netlist.nets.items():
        total = wires.net_capacitance(wiring, metal, design.wire)
        for sink in wiring.sinks:
            if "/" in sink:
                name, pin = sink.split("/")
                total += max(states[netlist.instances[name].cell].capacitance[pin].values()) * header.cap_scale
            else:
                total += design.output_load * header.cap_scale
        loads[net] = total
    return loads


def path_point(bench: Bench, design: Design, netlist: Netlist, timed: sta.TimedPath, path_stages: list[Stage],
               states: dict[str, Recorded], metal: wires.Metal, engine_key: str,
               loads: dict[str, float]) -> tuple[spice.Point, list[str]]:
    """The deck of one launch: every simulated instance on its own pin nodes, the wires of the path's
    nets, side inputs from DC sources at the recorded levels, and each output of an off-path instance
    loaded by what OpenSTA sees on its net."""
    vdd = bench.corner.vdd
    launch = timed.launch
    ramp = bench.header.ramp_time(design.input_slew) * bench.header.time_scale
    nets = path_nets(netlist, path_stages, timed)
    names = simulated_instances(netlist, nets, path_stages)
    on_path = {stage.instance: stage for stage in path_stages}
    edges = {point.pin: point.edge for point in timed.points}
    net_edge = {net: edges[netlist.nets[net].driver] for net in nets}
    sinks = {sink: net for net in nets for sink in netlist.nets[net].sinks}

    sides, instances, senses, loaded = [], [], [], []
    sensed_edges: dict[str, str] = {}
    for name in names:
        instance = netlist.instances[name]
        ports = cells.netlist_ports(bench.netlists[instance.cell], instance.cell)
        record = states[instance.cell]
        stage = on_path.get(name)
        driven = [pin for pin in instance.pins if f"{name}/{pin}" in sinks and pin not in instance.outputs]
        connections = []
        for port in ports:
            if port in ("VPWR", "VGND", "VPB", "VNB"):
                connections.append(port)
                continue
            if port not in instance.pins:
                raise PathError(f"{instance.cell}: port {port} of the netlist is not a pin of {name}")
            pin = f"{name}/{port}"
            if port in instance.outputs:
                connections.append(node(pin))
                net = instance.pins[port]
                if stage is None and net in loads and net not in nets:
                    loaded.append(f"cload_{node(pin)} {node(pin)} 0 {loads[net]:.6g}")
                continue
            if pin in sinks and (stage is None or port == stage.pin):
                # sensed input: its charge gives the chain-charge variant
                connections.append(f"{node(pin)}_x")
                instances.append(f"vsense_{node(pin)} {node(pin)} {node(pin)}_x 0")
                senses.append((node(pin), f"vsense_{node(pin)}#branch", node(netlist.nets[sinks[pin]].driver)))
                sensed_edges[node(pin)] = net_edge[sinks[pin]]
                continue
            # side input: the arc's recorded state on the path, the written capacitance's state off it
            if stage is not None:
                levels = stage.sides
            else:
                levels = record.scalars[driven[0]][net_edge[sinks[f"{name}/{driven[0]}"]]]
            if port not in levels:
                raise PathError(f"{name} ({instance.cell}): no recorded level for side input {port}")
            sides.append(f"vside_{node(pin)} {node(pin)}_side 0 {vdd * levels[port]:.6g}")
            connections.append(f"{node(pin)}_side")
        instances.append(f"x{name} {' '.join(connections)} {instance.cell}")

    # wires of the path's nets, and the end port's load
    wire_lines = wires.spice_lines([netlist.nets[net] for net in nets], metal, design.wire, node)
    for net in nets:
        for sink in netlist.nets[net].sinks:
            if "/" not in sink:
                loaded.append(f"cload_{node(sink)} {node(sink)} 0 {design.output_load * bench.header.cap_scale:.6g}")

    start, end = (0.0, vdd) if launch == "rise" else (vdd, 0.0)
    includes = "\n".join(f".include {bench.netlists[cell]}" for cell in
                         sorted({netlist.instances[name].cell for name in names}))
    deck = spice.render(
        "path.sp", design=design.name, method=bench.method, corner=bench.corner.name, launch=launch,
        section="\n".join(bench.kit.section_lines(bench.corner.name)), temp=bench.corner.temp,
        includes=includes, vdd=vdd, start=node(timed.start), v_start=start, v_end=end,
        delay=char.RAMP_DELAY, ramp=f"{ramp:.6g}", sides="\n".join(sides), instances="\n".join(instances),
        wires="\n".join(wire_lines), loads="\n".join(loaded), control="", **spice.OPTIONS)

    values = bench.header.values
    stop = char.RAMP_DELAY + ramp + 3.0 * timed.arrival + 1e-9
    settle = {
        "vdd": vdd, "longest": LONGEST_STOPS * stop,
        "pins": list({node(point.pin): point.edge == "rise" for point in timed.points}.items())
                + [(name, edge == "rise") for name, edge in sensed_edges.items()
                   if name not in {node(point.pin) for point in timed.points}],
        "senses": senses,
        "output_threshold": {edge: values[f"output_threshold_pct_{edge}"] / 100.0 for edge in LAUNCHES},
        "slew_lower": {edge: values[f"slew_lower_threshold_pct_{edge}"] / 100.0 for edge in LAUNCHES},
        "slew_upper": {edge: values[f"slew_upper_threshold_pct_{edge}"] / 100.0 for edge in LAUNCHES},
        "slew_derate": values["slew_derate_from_library"],
    }
    point = spice.Point(label=f"{design.name}:{launch}", alters=[], stop=stop,
                        tmax=min(ramp / STEPS_PER_RAMP, TMAX), settle=settle, deck=deck)
    point.key = store.point_key(deck, cells.ROOT, engine_key, point.identity)
    probes = [node(point.pin) for point in timed.points] + [sense[1] for sense in senses]
    probes += [sense[0] for sense in senses]
    return point, list(dict.fromkeys(probes))


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

@dataclass
class Compared:
    launch: str
    sta: float                 # s
    spice: float               # s
    stages: list[dict]

    @property
    def error(self) -> float:
        return self.sta / self.spice - 1.0

    @property
    def passed(self) -> bool:
        return abs(self.error) <= BOUND


def compare(timed: sta.TimedPath, figures: dict, path_stages: list[Stage]) -> Compared:
    """OpenSTA's arrival at the end against ngspice's, from the start port's threshold crossing, and each
    stage's delay both ways."""
    arrivals = figures["arrivals"]
    missing = [point.pin for point in timed.points if node(point.pin) not in arrivals]
    if missing:
        raise PathError(f"{timed.launch} launch: ngspice gives no arrival at {', '.join(missing)}")
    launched = arrivals[node(timed.start)]
    spice_arrival = arrivals[node(timed.end)] - launched
    if spice_arrival <= 0:
        raise PathError(f"{timed.launch} launch: ngspice arrival {spice_arrival:.4g} s at {timed.end} is not after "
                        f"the launch")
    by_pin = {point.pin: point for point in timed.points}
    rows = []
    for stage in path_stages:
        entry, exit_ = f"{stage.instance}/{stage.pin}", f"{stage.instance}/{stage.output}"
        sta_delay = by_pin[exit_].arrival - by_pin[entry].arrival
        spice_delay = arrivals[node(exit_)] - arrivals[node(entry)]
        rows.append({"instance": stage.instance, "cell": stage.cell, "pin": stage.pin, "in_edge": stage.in_edge,
                     "out_edge": stage.out_edge, "sta": sta_delay, "spice": spice_delay,
                     "error": sta_delay / spice_delay - 1.0 if spice_delay > 0 else None,
                     "slew_in": figures["transitions"][node(entry)], "cap": by_pin[exit_].cap,
                     "sides": stage.sides})
    return Compared(timed.launch, timed.arrival, spice_arrival, rows)


def worst(compared: list[Compared]) -> Compared:
    """The path with the largest error, either sign."""
    if not compared:
        raise PathError("no path to pick the worst of")
    return max(compared, key=lambda item: abs(item.error))


def stage_bound(table: float, direct: float) -> bool:
    return abs(table - direct) <= max(STAGE_SHARE * abs(direct), STAGE_FLOOR)


# ---------------------------------------------------------------------------
# library variants
# ---------------------------------------------------------------------------

def variant_text(text: str, values: dict[tuple[str, str], dict[str, float]]) -> str:
    """The library with the scalars of the given (cell, pin) replaced, rise and fall in library units;
    `capacitance` becomes the larger of the two."""
    for (cell, pin), edges in values.items():
        start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
        if not start:
            raise PathError(f"variant: no cell {cell}")
        block = kits.braced(text, start.start())
        found = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{', block)
        if not found:
            raise PathError(f"variant: {cell} has no pin {pin}")
        body = kits.braced(block, found.start())
        changed = body
        figures = {"rise_capacitance": edges["rise"], "fall_capacitance": edges["fall"],
                   "capacitance": max(edges["rise"], edges["fall"])}
        for key, value in figures.items():
            changed, count = re.subn(rf"(^\s*{key}\s*:\s*)[^;]*;", rf"\g<1>{value:.7g};", changed, count=1,
                                     flags=re.M)
            if count != 1:
                raise PathError(f"variant: {cell} pin {pin} has no {key}")
        block = block.replace(body, changed, 1)
        text = text[:start.start()] + block + text[start.start() + len(kits.braced(text, start.start())):]
    return text


SENSES = ("positive_unate", "negative_unate", "non_unate")


def sense_of(in_edge: str, out_edge: str) -> str:
    return "positive_unate" if in_edge == out_edge else "negative_unate"


def window_capacitance(library: Path, cell: str, pin: str, edge: str, slew: float, load: float | None,
                       sense: str | None = None) -> float:
    """The ramp-window charge of a pin over VDD from its receiver tables, in library units: the mean of
    receiver_capacitance1 and receiver_capacitance2, each over half the swing. Without a sense (a pin off
    the path) the largest of the pin's timing groups is taken, as the written scalar takes its largest state."""
    found = []
    for table_sense, (first, second) in _timing_tables(library, cell, pin, ("receiver_capacitance1_" + edge,
                                                                            "receiver_capacitance2_" + edge)).items():
        if sense is not None and table_sense != sense:
            continue
        values = []
        for index_1, index_2, rows in (first, second):
            # an open output is read at the table's least load
            at_load = index_2[0] if load is None else load
            try:
                values.append(tables.bilinear(index_1, index_2, rows, slew, at_load))
            except tables.TableError as error:
                raise PathError(f"{library}: {cell} {pin} receiver tables ({edge}): {error}") from error
        found.append(sum(values) / 2.0)
    if not found:
        raise PathError(f"{library}: {cell} has no {sense or 'any'} receiver table of {pin} ({edge})")
    return max(found)


def _timing_tables(library: Path, cell: str, pin: str, groups: tuple[str, ...]) -> dict[str, list]:
    """The named tables of each timing group related to the pin, by timing_sense."""
    found = {}
    for sense in SENSES:
        try:
            found[sense] = [tables.read_table(library, cell, pin, group, sense, cells.COMBINATIONAL)
                            for group in groups]
        except tables.TableError as error:
            if "0 tables" not in str(error):
                raise PathError(str(error)) from error
    if not found:
        raise PathError(f"{library}: {cell} has no {', '.join(groups)} related to {pin}")
    return found


# ---------------------------------------------------------------------------
# one design in one method
# ---------------------------------------------------------------------------

TWIN_METHODS = ("plain", "extracted")


def unlinked(design: Design, method: str, corner_name: str) -> list[str]:
    """Cells of a design that is not mapped which its method's library leaves out (cells/left_out.toml), so
    that OpenSTA cannot link it; a mapped design uses only what the library holds."""
    if design.mapped:
        return []
    text = Path(design.verilog).read_text()
    if method in TWIN_METHODS:
        text = twin_verilog(text)
    return sorted(name for name in cells.left_out(method, corner_name) if re.search(rf"\b{re.escape(name)}\b", text))


def kit_states(path: Path, names: list[str]) -> dict[str, Recorded]:
    """The kit's written pin capacitances, for the SDC of the kit's own library."""
    found = {}
    for name in names:
        try:
            pins = tables.read_scalars(path, name)
        except tables.TableError as error:
            raise PathError(str(error)) from error
        capacitance = {pin: {"rise": figures["rise_capacitance"], "fall": figures["fall_capacitance"]}
                       for pin, figures in pins.items() if "rise_capacitance" in figures}
        found[name] = Recorded({}, {}, capacitance, "")
    return found


class Timer:
    """OpenSTA runs of one design with one library: the worst or given path, the enabled three-state
    drivers' own capacitance taken off per launch, SDF written and read back."""

    def __init__(self, folder: Path, design: Design, netlist: Netlist, verilog: Path, spef: Path,
                 metal: wires.Metal, header: kits.Header, three_state: set[str]):
        self.folder, self.design, self.netlist = Path(folder), design, netlist
        self.verilog, self.spef, self.metal, self.header = verilog, spef, metal, header
        self.three_state = three_state

    def kept(self, name: str, library: Path, start: str, end: str) -> dict[str, sta.TimedPath]:
        """Both launches as the library is written, the drivers' own capacitance kept."""
        sdc = self.folder / f"{name}.sdc"
        sdc.write_text(sdc_text(self.design, self.netlist, self.header, {}))
        return sta.time_path(self.folder / name, library, self.verilog, self.netlist.top, sdc, self.spef, start, end)

    def subtracted(self, name: str, library: Path, kept: dict[str, sta.TimedPath], states: dict[str, Recorded],
                   read_back: bool = False) -> tuple[dict[str, sta.TimedPath], dict[str, float]]:
        """Each launch with its own SDC, and the read-back difference of its SDF where asked for."""
        timed, differences = {}, {}
        for launch in LAUNCHES:
            path = kept[launch]
            subtract = three_state_loads(self.netlist, path, states, self.metal, self.design.wire, self.header,
                                         self.three_state)
            sdc = self.folder / f"{name}_{launch}.sdc"
            sdc.write_text(sdc_text(self.design, self.netlist, self.header, subtract))
            sdf = self.folder / f"{name}_{launch}.sdf" if read_back else None
            first = sta.time_path(self.folder / f"{name}_{launch}", library, self.verilog, self.netlist.top, sdc,
                                  self.spef, path.start, path.end, sdf_out=sdf, sdf_digits=4)
            timed[launch] = first[launch]
            if read_back:
                second = sta.time_path(self.folder / f"{name}_{launch}_sdf", library, self.verilog,
                                       self.netlist.top, sdc, None, path.start, path.end, sdf_in=sdf)
                differences[launch] = abs(first[launch].arrival - second[launch].arrival)
        return timed, differences


def _design_source(design: Design, method: str, library: Path, folder: Path) -> Path:
    if design.mapped:
        try:
            mapped = mapping.map_library(library, folder / "map", design.verilog, design.top)
        except mapping.MappingError as error:
            raise PathError(f"{design.name}: {error}") from error
        return mapped.netlist
    if method in TWIN_METHODS:
        source = folder / f"{design.top}.twins.v"
        source.write_text(twin_verilog(Path(design.verilog).read_text()))
        return source
    return design.verilog


def time_design(kit: kits.Kit, design: Design, method: str, corner_name: str, build: Path,
                engine: scheduler.Engine, libs: Path) -> dict:
    """OpenSTA against ngspice on one design in one method, both launches, with the stage-alone runs,
    the capacitance variants and, for the twins, the kit's own library. The method's library is assembled
    from the per-cell files under libs (laid out as libs/ is)."""
    corner = kits.corner(corner_name)
    header = kits.read_header(kit.liberty(corner_name))
    folder = Path(build).resolve() / "path" / corner_name / method / design.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        library = liberty.assembled(libs, corner_name, method, folder)
    except liberty.AssemblyError as error:
        raise PathError(str(error)) from error

    # the design, its wires and the recorded states
    source = _design_source(design, method, library, folder)
    netlist = read_netlist(source, library, design.top, folder)
    verilog = folder / f"{design.top}.v"
    verilog.write_text(netlist.verilog())
    metal = wires.metal(wires.tech_lef(kit))
    spef = folder / f"{design.top}.spef"
    directions = {name: "I" if way == "input" else "O" for name, way in netlist.ports.items()}
    spef.write_text(wires.spef_text(design.top, list(netlist.nets.values()), metal, design.wire, directions))
    used = sorted({instance.cell for instance in netlist.instances.values()})
    states = {cell: recorded(library, cell) for cell in used}
    definitions = {cell: cells.load(cell, kit) for cell in used}

    # OpenSTA
    timer = Timer(folder, design, netlist, verilog, spef, metal, header,
                  {cell for cell, definition in definitions.items() if definition.three_state})
    kept = timer.kept("kept", library, design.start, design.end)
    timed, read_backs = timer.subtracted("timed", library, kept, states, read_back=True)

    # ngspice, one run per launch
    bench = Bench(kit, method, corner, header, {})
    for cell, definition in definitions.items():
        bench.netlists[cell] = cells.write_netlist(definition, method, kit, build, corner_name).resolve()
    engine_key = store.engine_digest(char.MEASURE_SOURCES, header.key())
    loads = open_loads(netlist, states, metal, design, header)
    path_stages = {launch: stages(timed[launch], netlist, states) for launch in LAUNCHES}
    jobs, keys = [], {}
    for launch in LAUNCHES:
        point, probes = path_point(bench, design, netlist, timed[launch], path_stages[launch], states, metal,
                                   engine_key, loads)
        keys[launch] = point.key
        (folder / f"{launch}.sp").write_text(point.deck)
        jobs.append(spice.Job(f"path/{method}/{design.name}/{launch}", point.deck, [point], "path", probes))
    results, failed = engine.run(jobs)
    if failed:
        raise PathError(f"{design.name} {method}: ngspice failed: " + "; ".join(sorted(failed.values())))
    figures = {launch: results[keys[launch]] for launch in LAUNCHES}
    compared = {launch: compare(timed[launch], figures[launch], path_stages[launch]) for launch in LAUNCHES}
    kept_compared = {launch: compare(kept[launch], figures[launch], path_stages[launch]) for launch in LAUNCHES}

    result = {
        "design": design.name, "method": method, "corner": corner_name, "library": str(library),
        "wire": {"length": design.wire, "r_per_um": metal.r_per_um, "c_per_um": metal.c_per_um},
        "launches": {}, "read_back": read_backs,
    }
    for launch in LAUNCHES:
        result["launches"][launch] = {
            "start": timed[launch].start, "end": timed[launch].end,
            "sta": compared[launch].sta, "spice": compared[launch].spice, "error": compared[launch].error,
            "passed": compared[launch].passed, "stages": compared[launch].stages,
            "kept_sta": kept_compared[launch].sta, "kept_error": kept_compared[launch].error,
        }

    # each stage alone on its chain load, and the capacitance variants
    result["alone"] = stages_alone(bench, definitions, engine_key, engine, library, compared,
                                   path_stages)
    result["variants"] = variants(timer, library, netlist, timed, figures, compared, states, header, loads)
    if method in TWIN_METHODS:
        kit_library = kit.liberty(corner_name)
        kit_kept = timer.kept("kit", kit_library, timed["rise"].start, timed["rise"].end)
        kit_timed, _ = timer.subtracted("kit", kit_library, kit_kept, kit_states(kit_library, used))
        result["kit"] = {launch: {"sta": kit_timed[launch].arrival,
                                  "error": kit_timed[launch].arrival / compared[launch].spice - 1.0}
                         for launch in LAUNCHES}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def stages_alone(bench_of: Bench, definitions: dict[str, cells.Cell], engine_key: str, engine: scheduler.Engine,
                 library: Path, compared: dict, path_stages: dict) -> list[dict]:
    """Each stage of each launch alone on a capacitor equal to OpenSTA's load of its output net, at the
    input transition that ngspice gave it in the chain, against its tables and against the chain."""
    jobs, rows = [], []
    header = bench_of.header
    for launch in LAUNCHES:
        for stage, row in zip(path_stages[launch], compared[launch].stages):
            # the netlists that the path run wrote serve the stage alone
            cell = definitions[stage.cell]
            bench = char.Bench(bench_of.kit, cell, bench_of.method, bench_of.corner, header,
                               bench_of.netlists[stage.cell])
            arc = cell.arc(stage.pin)
            state = next((item for item in arc.states if item.levels == stage.sides), None)
            if state is None:
                raise PathError(f"{stage.cell} {stage.pin}: no side state {stage.sides} among "
                                f"{[item.label for item in arc.states]}")
            slew = row["slew_in"] / header.time_scale
            load = row["cap"] / header.cap_scale
            point = bench.arc_point(f"{launch}:{stage.instance}", arc, state, stage.in_edge, slew, load)
            point.key = store.point_key(point.deck, Path(bench.netlist).parent, engine_key, point.identity)
            jobs.append(spice.Job(f"alone/{bench_of.method}/{stage.instance}/{launch}", point.circuit, [point], "arc",
                                  [arc.pin.lower(), cell.output.lower(), "vin#branch"]))
            sense = sense_of(stage.in_edge, stage.out_edge)
            found = _timing_tables(library, stage.cell, stage.pin, (f"cell_{stage.out_edge}",))
            if sense not in found:
                raise PathError(f"{library}: {stage.cell} has no {sense} cell_{stage.out_edge} related to {stage.pin}")
            index_1, index_2, values = found[sense][0]
            try:
                table = tables.bilinear(index_1, index_2, values, slew, load) * header.time_scale
            except tables.TableError as error:
                raise PathError(f"{stage.cell} {stage.pin} cell_{stage.out_edge}: {error}") from error
            rows.append({"launch": launch, "instance": stage.instance, "cell": stage.cell, "pin": stage.pin,
                         "out_edge": stage.out_edge, "slew": slew, "load": load, "table": table,
                         "chain": row["spice"], "key": point.key})
    results, failed = engine.run(jobs)
    if failed:
        raise PathError("stage-alone runs failed: " + "; ".join(sorted(failed.values())))
    for row in rows:
        alone = results[row.pop("key")]["delay"]
        row |= {"alone": alone, "table_error": row["table"] / alone - 1.0,
                "passed": stage_bound(row["table"], alone), "load_part": alone - row["chain"]}
    return rows


def variants(timer: Timer, library: Path, netlist: Netlist, timed: dict, figures: dict, compared: dict,
             states: dict[str, Recorded], header: kits.Header, loads: dict[str, float]) -> dict:
    """The path timed again with each sensed pin's scalar replaced by its ramp-window charge (receiver
    tables at the transition that ngspice gave the pin and at its own output's load) and by the charge it
    drew in the chain up to its driver's threshold crossing. Each launch has its own variant library,
    whose value for a cell pin and edge is the mean over the sinks of that launch."""
    found: dict = {"window": {}, "chain": {}}
    text = kits.read_file(library)
    for launch in LAUNCHES:
        caps = {point.pin: point.cap for point in timed[launch].points}
        edges = {point.pin: point.edge for point in timed[launch].points}
        charges = figures[launch]["charges"]
        gathered: dict[str, dict[tuple[str, str, str], list[float]]] = {"window": {}, "chain": {}}
        for net in netlist.nets.values():
            if net.driver not in edges:
                continue
            edge = edges[net.driver]
            for sink in net.sinks:
                if "/" not in sink or node(sink) not in charges:
                    continue
                instance, pin = sink.split("/")
                cell = netlist.instances[instance].cell
                key = (cell, pin, edge)
                gathered["chain"].setdefault(key, []).append(charges[node(sink)] / header.cap_scale)
                output = netlist.instances[instance].outputs[0]
                output_pin = f"{instance}/{output}"
                if caps.get(output_pin) is not None:
                    load = caps[output_pin] / header.cap_scale
                else:
                    farads = loads.get(netlist.instances[instance].pins[output])
                    load = None if farads is None else farads / header.cap_scale
                slew = figures[launch]["transitions"][node(sink)] / header.time_scale
                sense = sense_of(edge, edges[output_pin]) if output_pin in edges else None
                gathered["window"].setdefault(key, []).append(
                    window_capacitance(library, cell, pin, edge, slew, load, sense))
        for name, items in gathered.items():
            values: dict[tuple[str, str], dict[str, float]] = {}
            for (cell, pin, edge), found_values in items.items():
                values.setdefault((cell, pin), dict(states[cell].capacitance[pin]))[edge] = \
                    sum(found_values) / len(found_values)
            variant = timer.folder / f"variant_{name}_{launch}.lib"
            variant.write_text(variant_text(text, values))
            variant_states = {cell: Recorded(record.arcs, record.scalars,
                                             {pin: values.get((cell, pin), figures_pin)
                                              for pin, figures_pin in record.capacitance.items()}, record.output)
                              for cell, record in states.items()}
            run, _ = timer.subtracted(f"variant_{name}_{launch}", variant, timed, variant_states)
            arrival = run[launch].arrival
            found[name][launch] = {"sta": arrival, "error": arrival / compared[launch].spice - 1.0,
                                   "pins": {f"{cell}/{pin}/{edge}": sum(v) / len(v)
                                            for (cell, pin, edge), v in items.items()}}
    return found


# ---------------------------------------------------------------------------
# verdicts and report
# ---------------------------------------------------------------------------

PENDING_FILE = cells.ROOT / "signoff" / "pending"
SDF_ROW = "study:format:sdf"


def pending_rows(path: Path = PENDING_FILE) -> set[str]:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PathError(f"{path}: {error}") from error
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def verdicts(result: dict, pending: set[str]) -> tuple[list[str], list[str]]:
    """Lines of one design in one method, and its failures. A path past the bound or a stage alone
    off its tables fails; an SDF read back off by more than 1 ps fails unless its row is pending."""
    lines, failures = [], []
    name = f"{result['design']} {result['method']}"
    for launch, item in result["launches"].items():
        worst_stage = max(item["stages"], key=lambda row: abs(row["error"] or 0.0))
        verdict = "pass" if item["passed"] else "FAIL"
        lines.append(f"path {name} {launch}: OpenSTA {item['sta'] * 1e12:.1f} ps, ngspice {item['spice'] * 1e12:.1f} ps, "
                     f"{item['error']:+.2%} (bound {BOUND:.0%}): {verdict}; worst stage {worst_stage['instance']} "
                     f"{worst_stage['cell']} {worst_stage['pin']} {worst_stage['error']:+.2%}; with the enabled "
                     f"drivers' own Z capacitance kept {item['kept_error']:+.2%}")
        if not item["passed"]:
            failures.append(f"{name} {launch}: {item['error']:+.2%} against ngspice, bound {BOUND:.0%}")
    for launch, difference in result["read_back"].items():
        verdict = "pass" if difference <= READ_BACK else ("MISS, pending " + SDF_ROW if SDF_ROW in pending else "FAIL")
        lines.append(f"  SDF read back {launch}: {difference * 1e12:.1f} ps (bound {READ_BACK * 1e12:.0f} ps): {verdict}")
        if difference > READ_BACK and SDF_ROW not in pending:
            failures.append(f"{name} {launch}: SDF read back {difference * 1e12:.1f} ps off")
    alone = result["alone"]
    missed = [row for row in alone if not row["passed"]]
    worst_alone = max(alone, key=lambda row: abs(row["table_error"]))
    largest = max(alone, key=lambda row: abs(row["load_part"]))
    lines.append(f"  stages alone against their own tables: {len(alone) - len(missed)} of {len(alone)} within "
                 f"{STAGE_SHARE:.0%} or {STAGE_FLOOR * 1e12:.0f} ps, worst {worst_alone['instance']} "
                 f"{worst_alone['launch']} {worst_alone['table_error']:+.2%}; load part (alone minus chain) largest "
                 f"{largest['load_part'] * 1e12:+.1f} ps at {largest['instance']} {largest['launch']}")
    failures += [f"{name} {row['launch']} {row['instance']} alone: table {row['table'] * 1e12:.1f} ps, ngspice "
                 f"{row['alone'] * 1e12:.1f} ps" for row in missed]
    for variant, item in result["variants"].items():
        lines.append(f"  {variant} variant: " + ", ".join(f"{launch} {figures['error']:+.2%}"
                                                          for launch, figures in item.items()))
    if "kit" in result:
        lines.append("  kit's own Liberty on the same run (not gated): " + ", ".join(
            f"{launch} {figures['error']:+.2%}" for launch, figures in result["kit"].items()))
    return lines, failures


def report_text(results: list[dict], run: str) -> str:
    """reports/paths.md: each design, method and launch, OpenSTA against ngspice."""
    out = ["# Timed paths", "",
           f"Made by `{run}`. OpenSTA 3.1 times each design with the method's library, the project's SPEF and "
           "an SDC, and ngspice simulates the same path on transistors, every stage and its loads, side inputs "
           "at the states the library records. The bound is 10 % per path and launch edge.", "",
           "## 1 Paths", "",
           "The table below gives the arrival at the end of each path (ps) and its error against ngspice. The "
           "column Z kept is OpenSTA with the enabled three-state driver's own Z capacitance left on its net.", "",
           "| Design | Method | Launch | OpenSTA | ngspice | Error | Z kept | Worst stage | Window | Chain charge |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for launch, item in result["launches"].items():
            stage = max(item["stages"], key=lambda row: abs(row["error"] or 0.0))
            out.append(f"| {result['design']} | {result['method']} | {launch} | {item['sta'] * 1e12:.1f} | "
                       f"{item['spice'] * 1e12:.1f} | {item['error']:+.2%} | {item['kept_error']:+.2%} | "
                       f"{stage['instance']} {stage['cell']} {stage['pin']} {stage['error']:+.1%} | "
                       f"{result['variants']['window'][launch]['error']:+.2%} | "
                       f"{result['variants']['chain'][launch]['error']:+.2%} |")
    out += ["", "## 2 Stages alone and the load part", "",
            "Each stage runs alone on a capacitor equal to OpenSTA's load of its output net, at the transition "
            "ngspice gave its input in the chain. The table below gives the worst stage against its own tables "
            "(bound 5 % or 2 ps) and the largest load part, the stage alone minus the stage in the chain.", "",
            "| Design | Method | Within bound | Worst against tables | Largest load part |", "|---|---|---|---|---|"]
    for result in results:
        alone = result["alone"]
        worst_alone = max(alone, key=lambda row: abs(row["table_error"]))
        largest = max(alone, key=lambda row: abs(row["load_part"]))
        out.append(f"| {result['design']} | {result['method']} | {sum(row['passed'] for row in alone)} of {len(alone)} | "
                   f"{worst_alone['instance']} {worst_alone['launch']} {worst_alone['table_error']:+.2%} | "
                   f"{largest['instance']} {largest['launch']} {largest['load_part'] * 1e12:+.1f} ps |")
    out += ["", "## 3 SDF and the kit's own Liberty", "",
            "The SDF is written with four digits and read back into a fresh run. The table below gives the "
            "largest difference in arrival (bound 1 ps) and, on the twins, the kit's own Liberty against the same "
            "ngspice run, which is not gated.", "",
            "| Design | Method | SDF rise | SDF fall | Kit rise | Kit fall |", "|---|---|---|---|---|---|"]
    for result in results:
        kit = result.get("kit")
        kit_cells = (f"{kit['rise']['error']:+.2%} | {kit['fall']['error']:+.2%}" if kit else "none | none")
        out.append(f"| {result['design']} | {result['method']} | {result['read_back']['rise'] * 1e12:.1f} ps | "
                   f"{result['read_back']['fall'] * 1e12:.1f} ps | {kit_cells} |")
    return "\n".join(out) + "\n"
