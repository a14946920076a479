# ---------------------------------------------------------------------------
# cli.py : the mlp command
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from mlp import cells, char, checks, geometry, kit as kits, liberty, spice

BUILD = Path(os.environ.get("MLP_BUILD", "build"))

# the sample that CI characterises and signs off, by method
SAMPLE = {"plain": ["sky130_fd_sc_hd__inv_1"], "eq1": ["elt_inv_x1"], "eq1fit": ["elt_inv_x1"]}


def _print(text: str = "") -> None:
    print(text, flush=True)


# ---------------------------------------------------------------------------
# mlp aspect
# ---------------------------------------------------------------------------

def command_aspect(args) -> int:
    figures = geometry.aspect(args.d, args.c, args.alpha, args.strip, args.L, args.LD)
    rows = [("K = 8 - A/L", figures.k, ""),
            ("Leff = L - LD", figures.leff, "um"),
            ("straight edges", figures.edge_term, ""),
            ("cut corners", figures.corner_cut_term, ""),
            ("corner transistors", figures.corner_term, ""),
            ("(W/L)eff", figures.aspect, ""),
            ("equivalent W = (W/L)eff * Leff", figures.width, "um"),
            ("length limit, Leff", figures.leff_limit, "um"),
            ("length limit, drawn L", figures.length_limit, "um"),
            ("aspect limit (W/L)eff", figures.aspect_limit, "")]
    _print(f"Eq. 1 at d {args.d} um, c {args.c} um, alpha {args.alpha}, A {args.strip} um, "
           f"L {args.L} um, LD {args.LD} um")
    for name, value, unit in rows:
        _print(f"  {name:<32} {value:>10.4f} {unit}")
    return 0


# ---------------------------------------------------------------------------
# netlists, characterisation and Liberty
# ---------------------------------------------------------------------------

def _cells_of(method: str, kit: kits.Kit, names: list[str] | None) -> list[cells.Cell]:
    cells.check_method_name(method)
    chosen = [cells.load(name, kit) for name in (names or SAMPLE.get(method, []))]
    for cell in chosen:
        cells.check_method(cell, method)
    return chosen


def command_netlist(args) -> int:
    kit = kits.Kit.open(args.kit)
    for cell in _cells_of(args.method, kit, args.cell):
        path = cells.write_netlist(cell, args.method, kit, BUILD, args.corner)
        _print(f"wrote {path}")
    return 0


def _kit_and_cell(args) -> tuple[kits.Kit, cells.Cell]:
    kit = kits.Kit.open(args.kit)
    cell = cells.load(args.cell, kit)
    cells.check_method(cell, args.method)
    return kit, cell


def _engine(args) -> spice.Engine:
    return spice.Engine(BUILD / "run", spice.Cache(BUILD / "cache"), args.jobs)


def _write_liberty(kit: kits.Kit, method: str, corner_name: str) -> list[Path]:
    folder = BUILD / "meas" / corner_name / method
    measured = sorted(folder.glob("*.json")) if folder.is_dir() else []
    if not measured:
        raise char.CharError(f"no measurements for method {method} at {corner_name} in {folder}")
    header = kits.read_header(kit.liberty(corner_name))
    corner = kits.corner(corner_name)
    datasets = [char.read(BUILD, corner_name, method, path.stem) for path in measured]
    areas = {data["cell"]: liberty.twin_area(kit, corner_name, data["twin"]) for data in datasets}
    written = []
    for data in datasets:
        text = liberty.library_text(f"{data['cell']}_{method}_{corner_name}", [data], header, corner, areas)
        written.append(liberty.write(BUILD / "lib" / corner_name / "cells" / method / f"{data['cell']}.lib", text))
    name = liberty.library_name(method, corner_name)
    text = liberty.library_text(name, datasets, header, corner, areas)
    written.append(liberty.write(BUILD / "lib" / corner_name / "library" / f"{name}.lib", text))
    return written


def command_lib(args) -> int:
    kit = kits.Kit.open(args.kit)
    for path in _write_liberty(kit, args.method, args.corner):
        _print(f"wrote {path}")
    return 0


def _characterise(kit: kits.Kit, cell: cells.Cell, method: str, corner_name: str, engine: spice.Engine) -> dict:
    started = time.perf_counter()
    data = char.characterise(kit, cell, method, corner_name, BUILD, engine,
                             progress=lambda line: _print(f"  {cell.name} {method}: {line}"))
    path = char.save(data, BUILD)
    _print(f"measured {cell.name} {method} {corner_name} in {time.perf_counter() - started:.1f} s: {path}")
    _print(f"  engine: {engine.summary()}")
    engine.stats.clear()
    return data


def command_char(args) -> int:
    kit, cell = _kit_and_cell(args)
    engine = _engine(args)
    _characterise(kit, cell, args.method, args.corner, engine)
    for path in _write_liberty(kit, args.method, args.corner):
        _print(f"wrote {path}")
    return 0


def command_study(args) -> int:
    kit = kits.Kit.open(args.kit)
    engine = _engine(args)
    for method, names in SAMPLE.items():
        for cell in _cells_of(method, kit, names):
            _characterise(kit, cell, method, args.corner, engine)
        for path in _write_liberty(kit, method, args.corner):
            _print(f"wrote {path}")
    pending = Path("signoff/pending")
    if pending.is_file():
        rows = [line for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")]
        _print(f"\nnot built yet ({len(rows)} rows of signoff/pending):")
        for line in rows:
            _print(f"  {line}")
    return 0


# ---------------------------------------------------------------------------
# mlp cap
# ---------------------------------------------------------------------------

def command_cap(args) -> int:
    kit, cell = _kit_and_cell(args)
    arc = cell.arc(args.pin)
    figures = char.pin_capacitance(kit, cell, arc, args.method, args.corner, BUILD, _engine(args))
    reference = figures["reference"]
    _print(f"{cell.name} pin {arc.pin} method {args.method} corner {args.corner}, side state "
           f"{arc.sides or 'none'}, input_net_transition {reference[0]:.7g} ns, "
           f"total_output_net_capacitance {reference[1]:.7g} pF")
    _print(f"  {'edge':<6} {'ramp fF':>9} {'held fF':>9} {'Miller fF':>10} {'settled fF':>11}")
    for edge in ("rise", "fall"):
        row = figures[edge]
        _print(f"  {edge:<6} {row['capacitance'] * 1e3:>9.4f} {row['held'] * 1e3:>9.4f} "
               f"{row['miller'] * 1e3:>10.4f} {row['settled'] * 1e3:>11.4f}")
    _print(f"  run: {figures['run']}")
    return 0


# ---------------------------------------------------------------------------
# mlp rerun
# ---------------------------------------------------------------------------

def command_rerun(args) -> int:
    kit, cell = _kit_and_cell(args)
    library = BUILD / "lib" / args.corner / "cells" / args.method / f"{cell.name}.lib"
    comparisons = checks.capacitance_rerun(kit, cell, args.method, args.corner, BUILD, library)
    for comparison in comparisons:
        _print(comparison.line())
    missed = [comparison for comparison in comparisons if not comparison.passed]
    _print(f"capacitance rerun {cell.name} {args.method}: {len(comparisons) - len(missed)} of "
           f"{len(comparisons)} within bound")
    return 1 if missed else 0


# ---------------------------------------------------------------------------
# parser
# ---------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="mlp", description="Pin capacitance and delay of enclosed-gate cells")
    commands = top.add_subparsers(dest="command", required=True)

    aspect = commands.add_parser("aspect", help="Eq. 1 figures and validity limits")
    for name in ("d", "c", "alpha", "strip", "L", "LD"):
        aspect.add_argument(f"--{name}", type=float, required=True)
    aspect.set_defaults(run=command_aspect)

    def common(sub, cell=False, pin=False, method=True, many=False):
        sub.add_argument("--kit", default="sky130A")
        sub.add_argument("--corner", default="tt")
        sub.add_argument("--jobs", type=int, default=None)
        if method:
            sub.add_argument("--method", required=True)
        if cell:
            sub.add_argument("--cell", required=True, action="append" if many else "store")
        elif many:
            sub.add_argument("--cell", action="append")
        if pin:
            sub.add_argument("--pin", required=True)

    sub = commands.add_parser("netlist", help="write the cell netlists of one method")
    common(sub, many=True)
    sub.set_defaults(run=command_netlist)
    sub = commands.add_parser("lib", help="rewrite Liberty from saved measurements")
    common(sub)
    sub.set_defaults(run=command_lib)
    sub = commands.add_parser("char", help="characterise one cell")
    common(sub, cell=True)
    sub.set_defaults(run=command_char)
    sub = commands.add_parser("cap", help="rise and fall capacitance of one pin and its Miller part")
    common(sub, cell=True, pin=True)
    sub.set_defaults(run=command_cap)
    sub = commands.add_parser("rerun", help="capacitance and Miller part against separate ngspice runs")
    common(sub, cell=True)
    sub.set_defaults(run=command_rerun)
    sub = commands.add_parser("study", help="characterise every built cell and method")
    common(sub, method=False)
    sub.set_defaults(run=command_study)
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (geometry.GeometryError, kits.KitError, cells.CellError) as error:
        print(f"mlp: refused: {error}", file=sys.stderr)
        return 2
    except (char.CharError, spice.SpiceError, checks.CheckError) as error:
        print(f"mlp: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
