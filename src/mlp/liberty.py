# ---------------------------------------------------------------------------
# liberty.py : Liberty writer for measured cells
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

from mlp import kit as kits, sweep
from mlp.measure import CREEP, WINDOW

GENERATOR = "mlp lib"


def _row(values: list[float]) -> str:
    return ", ".join(f"{value:.7g}" for value in values)


def _table(group: str, template: str, values: list[list[float]], indent: str) -> list[str]:
    lines = [f"{indent}{group} (\"{template}\") {{", f"{indent}    values ( \\"]
    for number, row in enumerate(values):
        end = ", \\" if number < len(values) - 1 else " \\"
        lines.append(f"{indent}        \"{_row(row)}\"{end}")
    lines += [f"{indent}    );", f"{indent}}}"]
    return lines


def _group(group: str, template: str, values, indent: str) -> list[str]:
    if values == "scalar":
        return [f"{indent}{group} (\"scalar\") {{", f"{indent}    values (\"0\");", f"{indent}}}"]
    return _table(group, template, values, indent)


def template_name(data: dict) -> str:
    return f"del_{len(data['index_1'])}x{len(data['index_2'])}_{data['twin'].split('__')[-1]}"


def pin_scalars(data: dict, pin: str) -> dict:
    figures = data["pins"][pin]
    rise = figures["rise"]["capacitance"]
    fall = figures["fall"]["capacitance"]
    return {"capacitance": max(rise, fall), "rise_capacitance": rise, "fall_capacitance": fall}


# ---------------------------------------------------------------------------
# cell group
# ---------------------------------------------------------------------------

def cell_group(data: dict, area: float) -> list[str]:
    template = template_name(data)
    rounds = ", ".join(f"{round_['size'][0]} x {round_['size'][1]} ({round_['misses']} and {round_['refine']} of "
                       f"{round_['midpoints']})" for round_ in data["sizing"]["rounds"])
    source = data["sizing"].get("index")
    origin = f"index read from {source}, not sized" if source else "index sized from the kit's own"
    lines = [f"    cell (\"{data['cell']}\") {{",
             f"        /* {origin}; midpoints of each round outside 5 % or 2 ps (0.05 fF on "
             f"receiver tables), and outside {sweep.SIZING_MARGIN * 100:g} % of it at their cell's smallest value: {rounds} */",
             f"        area : {area:.7g};",
             "        driver_waveform_fall : \"ramp\";",
             "        driver_waveform_rise : \"ramp\";",
             "        pg_pin (\"VGND\") {", "            pg_type : \"primary_ground\";",
             "            related_bias_pin : \"VNB\";", "            voltage_name : \"VGND\";", "        }",
             "        pg_pin (\"VNB\") {", "            pg_type : \"pwell\";",
             "            physical_connection : \"device_layer\";", "            voltage_name : \"VNB\";", "        }",
             "        pg_pin (\"VPB\") {", "            pg_type : \"nwell\";",
             "            physical_connection : \"device_layer\";", "            voltage_name : \"VPB\";", "        }",
             "        pg_pin (\"VPWR\") {", "            pg_type : \"primary_power\";",
             "            related_bias_pin : \"VPB\";", "            voltage_name : \"VPWR\";", "        }"]

    # inputs
    for pin in data["arcs"]:
        lines += [f"        pin (\"{pin}\") {{"]
        lines += capacitance_lines(data, pin)
        lines += ["            direction : \"input\";",
                  f"            max_transition : {data['index_1'][-1]:.7g};",
                  "            related_ground_pin : \"VGND\";",
                  "            related_power_pin : \"VPWR\";",
                  "        }"]

    # output and its arcs; a three-state output has its capacitance with the driver off
    output = data["output"]
    lines += [f"        pin (\"{output}\") {{"]
    if data.get("three_state"):
        lines += capacitance_lines(data, output)
    lines += ["            direction : \"output\";",
              f"            function : \"({data['function']})\";",
              f"            max_capacitance : {data['index_2'][-1]:.7g};",
              f"            max_transition : {data['index_1'][-1]:.7g};",
              "            related_ground_pin : \"VGND\";",
              "            related_power_pin : \"VPWR\";"]
    if data.get("three_state"):
        lines.append(f"            three_state : \"({data['three_state']})\";")
    left_out = data.get("left_out_arcs", {})
    for kind, reason in sorted(left_out.items()):
        lines.append(f"            /* {kind} arcs left out: {reason} */")
    for pin, timings in data["arcs"].items():
        for timing in timings:
            if timing["kind"] not in left_out:
                lines += timing_group(pin, timing, template)
    lines += ["        }", "    }"]
    return lines


def capacitance_lines(data: dict, pin: str) -> list[str]:
    """capacitance, rise_capacitance and fall_capacitance of one pin, with where they were measured."""
    scalars = pin_scalars(data, pin)
    rise, fall = data["pins"][pin]["rise"], data["pins"][pin]["fall"]
    reference = data["reference"]
    return ["            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start "
            f"until {WINDOW * 1e9:g} ns after the switching is over, over VDD, at "
            f"input_net_transition {reference['input_net_transition']:.7g} and "
            f"total_output_net_capacitance {reference['total_output_net_capacitance']:.7g}; "
            f"state rise {rise['state']}, fall {fall['state']} ({rise.get('measured', 'output free')}; largest of "
            f"{len(rise['states'])}, spread {rise['spread']:.2%} rise, {fall['spread']:.2%} fall); creep to "
            f"{CREEP * 1e9:g} ns {creep(rise)} rise, {creep(fall)} fall */",
            f"            capacitance : {scalars['capacitance']:.7g};",
            f"            fall_capacitance : {scalars['fall_capacitance']:.7g};",
            f"            rise_capacitance : {scalars['rise_capacitance']:.7g};"]


def creep(figures: dict) -> str:
    """Charge from WINDOW to CREEP past the switching, as a share of the scalar."""
    return f"{figures['creep'] / figures['capacitance']:+.3%}"


TABLE_ORDER = ("cell_fall", "cell_rise", "fall_transition",
               "receiver_capacitance1_fall", "receiver_capacitance1_rise",
               "receiver_capacitance2_fall", "receiver_capacitance2_rise")


def timing_group(pin: str, timing: dict, template: str) -> list[str]:
    indent = "                "
    chosen = timing["chosen"]
    delays = ", ".join(f"{group} {chosen[group]['reference']}" for group in ("cell_rise", "cell_fall")
                       if group in chosen)
    receivers = ", ".join(f"{edge} {chosen[f'receiver_capacitance_{edge}']['reference']}"
                          for edge in ("rise", "fall") if f"receiver_capacitance_{edge}" in chosen)
    lines = ["            timing () {",
             f"{indent}/* side states {', '.join(timing['states'])}; slowest at the reference point: "
             f"{delays}; largest receiver capacitance there: {receivers} */"]
    tables = dict(timing["tables"])
    if timing["kind"] == "three_state_disable":
        # A disabled output is left floating, so it has no driven edge to take a slew from. The
        # transitions are written as a scalar zero, which OpenSTA asks for and no check reads.
        lines.append(f"{indent}/* rise_transition and fall_transition: zero, a disabled output has no driven edge */")
        tables |= {"fall_transition": "scalar", "rise_transition": "scalar"}
    for group in TABLE_ORDER:
        if group in tables:
            lines += _group(group, template, tables[group], indent)
    lines += [f"{indent}related_pin : \"{pin}\";"]
    if "rise_transition" in tables:
        lines += _group("rise_transition", template, tables["rise_transition"], indent)
    lines += [f"{indent}timing_sense : \"{timing['sense']}\";",
              f"{indent}timing_type : \"{timing['kind']}\";",
              "            }"]
    return lines


# ---------------------------------------------------------------------------
# library
# ---------------------------------------------------------------------------

def header_lines(name: str, header: kits.Header, corner: kits.Corner, templates: dict) -> list[str]:
    values = header.values
    unit, prefix = header.capacitive_load_unit
    lines = [f"/* {name}: written by {GENERATOR} from the project's own ngspice runs.",
             "   Units, thresholds, derate and operating conditions are read from the header",
             "   of the kit's sky130_fd_sc_hd Liberty of the same corner. */",
             f"library (\"{name}\") {{",
             "    technology (\"cmos\");",
             "    delay_model : \"table_lookup\";",
             f"    time_unit : \"{header.time_unit}\";",
             f"    voltage_unit : \"{header.voltage_unit}\";",
             f"    current_unit : \"{header.current_unit}\";",
             f"    leakage_power_unit : \"{header.leakage_power_unit}\";",
             f"    pulling_resistance_unit : \"{header.pulling_resistance_unit}\";",
             f"    capacitive_load_unit ({unit:g}, \"{prefix}f\");"]
    for key in kits.HEADER_KEYS:
        if key.startswith("nom_"):
            continue
        lines.append(f"    {key} : {values[key]:g};")
    lines += [f"    nom_process : {values['nom_process']:g};",
              f"    nom_temperature : {values['nom_temperature']:g};",
              f"    nom_voltage : {values['nom_voltage']:g};",
              f"    default_operating_conditions : \"{header.operating_conditions}\";",
              f"    operating_conditions (\"{header.operating_conditions}\") {{",
              f"        process : {values['nom_process']:g};",
              f"        temperature : {corner.temp:g};",
              f"        voltage : {corner.vdd:g};",
              "    }",
              f"    voltage_map (\"VPWR\", {corner.vdd:g});",
              f"    voltage_map (\"VPB\", {corner.vdd:g});",
              "    voltage_map (\"VGND\", 0);",
              "    voltage_map (\"VNB\", 0);"]
    for template, (index_1, index_2) in sorted(templates.items()):
        lines += [f"    lu_table_template (\"{template}\") {{",
                  "        variable_1 : \"input_net_transition\";",
                  "        variable_2 : \"total_output_net_capacitance\";",
                  f"        index_1 (\"{_row(index_1)}\");",
                  f"        index_2 (\"{_row(index_2)}\");",
                  "    }"]
    return lines


def library_text(name: str, cells: list[dict], header: kits.Header, corner: kits.Corner,
                 areas: dict[str, float]) -> str:
    templates = {template_name(data): (data["index_1"], data["index_2"]) for data in cells}
    lines = header_lines(name, header, corner, templates)
    for data in sorted(cells, key=lambda item: item["cell"]):
        lines += cell_group(data, areas[data["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


def library_name(method: str, corner_name: str) -> str:
    return f"mlp_{method}_{corner_name}"


def cell_file(root: Path, corner_name: str, method: str, cell: str) -> Path:
    """A per-cell Liberty file, laid out as libs/ is: ROOT/CORNER/METHOD/CELL.lib."""
    return Path(root) / corner_name / method / f"{cell}.lib"


def twin_area(kit: kits.Kit, corner_name: str, twin: str) -> float:
    block = kits._cell_block(kit.liberty(corner_name).read_text(), twin)
    match = re.search(r"^\s*area\s*:\s*([0-9.Ee+-]+)\s*;", block, re.M)
    if not match:
        raise kits.KitError(f"{twin}: no area in the kit Liberty")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# reading back
# ---------------------------------------------------------------------------

def read_table(path: Path, cell: str, related_pin: str, group: str, sense: str | None = None,
               kind: str | None = None) -> list[list[float]]:
    """One table of the timing group of `cell` whose related_pin is `related_pin` (and sense and
    timing_type, if given)."""
    block = kits._cell_block(kits.read_file(path), cell)
    found = []
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", block):
        body = kits.braced(block, timing.start())
        related = re.search(r"related_pin\s*:\s*\"([^\"]+)\"\s*;", body)
        if not related or related.group(1) != related_pin:
            continue
        found_sense = re.search(r"timing_sense\s*:\s*\"?(\w+)\"?\s*;", body)
        if sense is not None and (not found_sense or found_sense.group(1) != sense):
            continue
        found_kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", body)
        if kind is not None and (found_kind.group(1) if found_kind else "combinational") != kind:
            continue
        table = re.search(rf"\b{group}\s*\(\s*\"?[\w.]*\"?\s*\)\s*\{{", body)
        if not table:
            continue
        values = re.search(r"values\s*\((.*?)\)\s*;", kits.braced(body, table.start()), re.S)
        if not values:
            raise kits.KitError(f"{path}: {cell} {group} has no values")
        rows = re.findall(r"\"([^\"]*)\"", values.group(1))
        try:
            found.append([[float(item) for item in row.split(",")] for row in rows])
        except ValueError as error:
            raise kits.KitError(f"{path}: {cell} {group}: {error}") from error
    if len(found) != 1:
        which = related_pin + (f", sense {sense}" if sense else "") + (f", timing_type {kind}" if kind else "")
        raise kits.KitError(f"{path}: {cell} has {len(found)} {group} tables related to {which}, not one")
    return found[0]


def write(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# libraries assembled from per-cell files
# ---------------------------------------------------------------------------

class AssemblyError(RuntimeError):
    """Per-cell files that cannot make one library; nothing is written."""


def _parts(path: Path) -> tuple[str, str, dict[str, str], dict[str, str]]:
    """Library name, header attributes, templates and cell groups of one per-cell file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AssemblyError(f"{path}: {error}") from error
    opening = re.search(r'^library\s*\(\s*"(\w+)"\s*\)\s*\{\n', text, re.M)
    if not opening:
        raise AssemblyError(f"{path}: no library group")
    try:
        body = kits.braced(text, opening.start())
    except kits.KitError as error:
        raise AssemblyError(f"{path}: {error}") from error
    if text[opening.start() + len(body):].strip():
        raise AssemblyError(f"{path}: text after the library group")
    inner = body[body.index("{") + 1:body.rindex("}")]
    groups = {"lu_table_template": {}, "cell": {}}
    header = []
    position = 0
    for match in re.finditer(r'^    (lu_table_template|cell)\s*\(\s*"(\w+)"\s*\)\s*\{', inner, re.M):
        if match.start() < position:
            continue
        header.append(inner[position:match.start()])
        group = kits.braced(inner, match.start())
        kind, name = match.group(1), match.group(2)
        if name in groups[kind]:
            raise AssemblyError(f"{path}: {kind} {name} twice")
        groups[kind][name] = group
        position = match.start() + len(group)
        position = inner.index("\n", position) + 1 if "\n" in inner[position:] else len(inner)
    tail = inner[position:].strip()
    if tail:
        raise AssemblyError(f"{path}: unread text after the last group: {tail[:60]!r}")
    if not groups["cell"]:
        raise AssemblyError(f"{path}: no cell group")
    return opening.group(1), "".join(header), groups["lu_table_template"], groups["cell"]


def assemble(files: list[Path], name: str) -> str:
    """One library from per-cell files: their common header under the library's own name, every template once
    and the cells in name order, as library_text writes a library of the same cells."""
    if not files:
        raise AssemblyError(f"{name}: no per-cell files to assemble")
    header = None
    templates: dict[str, str] = {}
    groups: dict[str, str] = {}
    for path in sorted(files):
        _, attributes, found_templates, cells = _parts(path)
        if header is None:
            header = attributes
        elif attributes != header:
            raise AssemblyError(f"{path}: its header differs from that of {sorted(files)[0]}")
        for template, text in found_templates.items():
            if templates.setdefault(template, text) != text:
                raise AssemblyError(f"{path}: template {template} differs from the one of the same name")
        for cell, text in cells.items():
            if cell in groups:
                raise AssemblyError(f"{path}: cell {cell} is in two per-cell files")
            groups[cell] = text
    lines = [f"/* {name}: written by {GENERATOR} from the project's own ngspice runs.",
             "   Units, thresholds, derate and operating conditions are read from the header",
             "   of the kit's sky130_fd_sc_hd Liberty of the same corner. */",
             f"library (\"{name}\") {{"]
    text = "\n".join(lines) + header
    text += "".join(templates[template] + "\n" for template in sorted(templates))
    text += "".join(groups[cell] + "\n" for cell in sorted(groups))
    return text + "}\n"


def method_files(root: Path, corner_name: str, method: str) -> list[Path]:
    """The per-cell files of one method and corner under a root laid out as libs/ is."""
    return sorted((Path(root) / corner_name / method).glob("*.lib"))


def assembled(root: Path, corner_name: str, method: str, folder: Path) -> Path:
    """The method's library assembled from the per-cell files under root, written into folder."""
    files = method_files(root, corner_name, method)
    if not files:
        raise AssemblyError(f"no per-cell files of {method} at {corner_name} under {root}")
    name = library_name(method, corner_name)
    return write(Path(folder) / f"{name}.lib", assemble(files, name))
