# ---------------------------------------------------------------------------
# cli.py : the mlp command
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from mlp import (bins, cells, char, checks, device, disable, extract, extracted, geometry, kit as kits, layout,
                 liberty, mapping, paths, playback, scheduler, spice, sta, store, study, sweep, tables, wires)
from mlp.measure import CREEP, WINDOW

BUILD = Path(os.environ.get("MLP_BUILD", "build"))
COMMITTED = cells.ROOT / "libs"

# every cell in every method (cells/study.toml)
STUDY = cells.study()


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
# mlp layout and mlp extract
# ---------------------------------------------------------------------------

def write_schematic(kit: kits.Kit, corner_name: str, path: Path) -> Path:
    """The unit ELT's schematic for LVS, the eq1fit device of the geometry table."""
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    device = cells.elt_device(unit, "eq1fit", kit.nfet_lint(corner_name))
    path.write_text(f"* {layout.CELL}: Eq. 1 at alpha {geometry.ALPHA_FITTED}, {device['note']}\n"
                    f".subckt {layout.CELL} D G S B\n"
                    f"XM0 D G S B {cells.NFET} w={device['w']:.4f} l={device['l']:.4f}\n"
                    ".ends\n")
    return path


def command_layout(args) -> int:
    kit = kits.Kit.open(args.kit)
    gds = layout.write_gds(cells.UNIT_ELT_FILE, BUILD / "gds" / f"{layout.CELL}.gds")
    schematic = write_schematic(kit, args.corner, gds.with_suffix(".spice"))
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    drawn = layout.drawn_figures(gds)
    _print(f"wrote {gds} and {schematic}")
    _print(f"  {'figure':<18} {'drawn':>10} {'table':>10}")
    for name, value in drawn.items():
        _print(f"  {name:<18} {value:>10.5f} {getattr(unit, name):>10.5f}")
    return 0


def command_extract(args) -> int:
    kit = kits.Kit.open(args.kit)
    started = time.perf_counter()
    result = extract.unit_elt(kit, cells.UNIT_ELT_FILE, BUILD)
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    _print(f"Magic {result.magic} extraction of {layout.CELL} in {time.perf_counter() - started:.1f} s: "
           f"{result.netlist}")
    rows = [("W", result.w, None, "um"), ("L", result.l, unit.lm, "um"),
            ("W x L", result.w * result.l, unit.gate_area, "um2"),
            ("AD", result.ad, unit.drain_area, "um2"), ("PD", result.pd, unit.drain_perimeter, "um"),
            ("AS", result.as_, unit.source_area, "um2"), ("PS", result.ps, unit.source_perimeter, "um")]
    _print(f"  {'figure':<8} {'Magic':>10} {'drawn':>10}")
    for name, value, drawn, unit_name in rows:
        other = f"{drawn:>10.5f}" if drawn is not None else f"{'':>10}"
        _print(f"  {name:<8} {value:>10.5f} {other} {unit_name}")
    for pair, farads in sorted(result.capacitances.items()):
        _print(f"  C {pair:<6} {farads * 1e15:>10.5f} fF")
    return 0


def command_extract_twins(args) -> int:
    names = args.cell or STUDY["extracted"]
    started = time.perf_counter()
    paths = extracted.run_extract(extracted.CONFIG, names, args.jobs or 2, build=BUILD)
    _print(f"signoff extract of {len(paths)} twins in {time.perf_counter() - started:.1f} s")
    for path in paths:
        _print(f"wrote {path}")
    return 0


# ---------------------------------------------------------------------------
# mlp device
# ---------------------------------------------------------------------------

REFERENCE_METHOD = "split"


def _commit() -> str:
    try:
        run = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                             cwd=cells.ROOT, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown commit"
    return run.stdout.strip() if run.returncode == 0 else "unknown commit"


def command_device(args) -> int:
    kit = kits.Kit.open(args.kit)
    engine = _engine(args)
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    lines, devices = {}, {}
    for method in cells.METHODS:
        lines[method], devices[method] = cells.unit_elt_lines(method, kit, BUILD, args.corner)
    figures = device.device_table(kit, args.corner, lines, BUILD, engine)
    area = device.area_capacitance(kit, args.corner, BUILD, engine)
    reference = figures[REFERENCE_METHOD]
    split = devices[REFERENCE_METHOD]
    benches = device.terminal_benches(kit, args.corner, lines[REFERENCE_METHOD], split["rest"], split["edges"],
                                      split["l"], BUILD, engine)
    drive, drive_passed = device.drive_verdict(figures[REFERENCE_METHOD]["drain_current"],
                                               figures["eq1fit"]["drain_current"])

    # figures per method
    command = f"mlp device --corner {args.corner}"
    rows = []
    for method in cells.METHODS:
        elt, run = devices[method], figures[method]
        gate = split["gate_area"] if method == REFERENCE_METHOD else elt["w"] * elt["l"]
        rows.append(f"| {method} | {elt['w']:.4f} | {elt['l']:.3f} | {gate:.5f} | "
                    f"{run['drain_current'] * 1e6:.2f} | {run['drain_current'] / reference['drain_current'] - 1:+.2%} | "
                    f"{run['gate_charge'] * 1e15:.4f} | {run['gate_charge'] / reference['gate_charge'] - 1:+.2%} |")
    widths = [devices[method]["w"] for method in cells.METHODS]

    # terminal benches and the drive check
    bench_rows = []
    for terminal, bench in benches.items():
        bench_rows.append(f"| {terminal} | {bench['edge']:.4f} | {split['corrections'][terminal] * 1e15:+.5f} | "
                          f"{bench['split'] * 1e15:.5f} | {bench['reference'] * 1e15:.5f} | {bench['error']:+.3%} | "
                          f"{'pass' if bench['passed'] else 'FAIL'} |")
    verdicts = [bench["passed"] for bench in benches.values()] + [drive_passed]

    text = "\n".join([
        "# Unit ELT device table",
        "",
        f"Generated by `{command}` at commit {_commit()}, corner {args.corner}, from the project's own ngspice",
        "runs. The device is the drawn unit ELT of cells/unit_elt.toml in each width method, with drain, gate,",
        "source and body on their own sources. The drain current is taken at VGS = VDS = "
        f"{kits.corner(args.corner).vdd:g} V and the gate charge",
        "over a 100 ps ramp of the gate from 0 V to VDD with drain, source and body at 0 V, until it has settled.",
        "The split model is the reference, because its drive is the eq1fit device and its gate charge follows",
        "the drawn gate area and the drawn gate edges.",
        "",
        "## 1 Figures per method",
        "",
        "The table below gives each method's device and its two figures against the split reference. The gate",
        "area is W × L of the device, and for split the drawn gate area of the ring and the strip over the source.",
        "",
        "| Method | W (µm) | L (µm) | Gate area (µm²) | Drain current (µA) | against split | Gate charge (fC) | against split |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## 2 Drawn figures",
        "",
        "The strip crosses the source diffusion to its contact, so the ring is closed and the source faces every",
        "gate edge. The table below gives the figures that split reads from the drawn GDS, and two that come from",
        "the geometry table, which a test holds to the GDS.",
        "",
        "| Figure | Value | Source |",
        "|---|---|---|",
        f"| gate area, ring and strip over the source | {split['gate_area']:.5f} µm² | GDS |",
        f"| gate edge facing the drain | {split['edges']['drain']:.4f} µm | GDS |",
        f"| gate edge facing the source, the strip's sides included | {split['edges']['source']:.4f} µm | GDS |",
        f"| of the gate area, the strip over the source | {unit.strip_area:.5f} µm² | table |",
        f"| centre-line perimeter of the ring | {unit.centre_perimeter:.4f} µm | table |",
        "",
        f"The widths spread from {min(widths):.4f} to {max(widths):.4f} µm ({max(widths) / min(widths) - 1:.1%}); eq1 and",
        f"eq1fit differ by {devices['eq1fit']['w'] / devices['eq1']['w'] - 1:.2%}. The split model's gate-to-source area capacitor is",
        f"{split['rest'] * 1e15:.4f} fF, the rest of the drawn area at {area['capacitance'] * 1e15:.4f} fF/µm², measured as the",
        f"charge difference of two nfet_01v8 of W {area['width']:g} µm and L {area['lengths'][0]:g} and {area['lengths'][1]:g} µm "
        f"(bin {area['bin']}).",
        "",
        "## 3 Terminal benches",
        "",
        "Each bench holds the gate at 0 V and raises one terminal from 0 V to VDD with the others at 0 V. The",
        "overlap per length is the gate charge per µm of the eq1fit device in the same bench "
        f"({split['overlap']['drain'] * 1e15:.4f} fF/µm on the drain,",
        f"{split['overlap']['source'] * 1e15:.4f} fF/µm on the source). Split's correction capacitor on each terminal is (edge − W) times",
        "that figure. The table below gives split's charge against that of an nfet_01v8 whose W is the drawn edge, with",
        "the area capacitor's charge taken off the source bench. The bound is "
        f"{device.BENCH_BOUND:.0%}.",
        "",
        "| Terminal | Drawn edge (µm) | Correction (fF) | Split (fC) | Device of the edge (fC) | Error | Verdict |",
        "|---|---|---|---|---|---|---|",
        *bench_rows,
        "",
        f"The DC drive of split is {drive:+.3%} from that of eq1fit (bound {device.DRIVE_BOUND:.0%}): "
        f"{'pass' if drive_passed else 'FAIL'}.",
        "",
    ])
    report = Path(args.report) if args.report else BUILD / "reports" / "unit_elt.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    _print(text)
    _print(f"wrote {report}")
    if not all(verdicts):
        _print("device check FAILED: a terminal bench or the drive lies past its bound")
        return 1
    return 0


# ---------------------------------------------------------------------------
# netlists, characterisation and Liberty
# ---------------------------------------------------------------------------

def _names(args, method: str | None = None) -> list[str]:
    """The cells named on the command line, else those of the CI sample (--sample), else every cell of the
    study in the method."""
    method = method or args.method
    if args.cell:
        return args.cell
    if getattr(args, "sample", False):
        return cells.sample(args.corner).get(method, [])
    return STUDY.get(method, [])


def _committed_names(args, method: str | None = None) -> list[str]:
    """Cells whose per-cell files a check reads: those named, else every cell of the study in the method
    less the cells of cells/left_out.toml, which have no committed file."""
    method = method or args.method
    names = _names(args, method)
    if args.cell or getattr(args, "sample", False):
        return names
    left = cells.left_out(method, args.corner)
    return [name for name in names if name not in left]


def _root(args) -> Path:
    """The folder of the per-cell files a check reads, laid out as libs/ is."""
    return Path(args.libs) if getattr(args, "libs", None) else COMMITTED


def _cells_of(method: str, kit: kits.Kit, names: list[str] | None) -> list[cells.Cell]:
    cells.check_method_name(method)
    chosen = [cells.load(name, kit) for name in (names or STUDY.get(method, []))]
    for cell in chosen:
        cells.check_method(cell, method)
    return chosen


def command_netlist(args) -> int:
    kit = kits.Kit.open(args.kit)
    for cell in _cells_of(args.method, kit, _names(args)):
        path = cells.write_netlist(cell, args.method, kit, BUILD, args.corner)
        _print(f"wrote {path}")
    return 0


def _kit_and_cell(args) -> tuple[kits.Kit, cells.Cell]:
    kit = kits.Kit.open(args.kit)
    cell = cells.load(args.cell, kit)
    cells.check_method(cell, args.method)
    return kit, cell


_engines: list[scheduler.Engine] = []


def _engine(args) -> scheduler.Engine:
    """The run's pool of workers, closed when the command ends."""
    engine = scheduler.Engine(BUILD / "run", store.Cache(BUILD / "cache"), args.jobs)
    _engines.append(engine)
    return engine


def _write_liberty(kit: kits.Kit, method: str, corner_name: str) -> list[Path]:
    folder = BUILD / "meas" / corner_name / method
    measured = sorted(folder.glob("*.json")) if folder.is_dir() else []
    if not measured:
        raise char.CharError(f"no measurements for method {method} at {corner_name} in {folder}")
    header = kits.read_header(kit.liberty(corner_name))
    corner = kits.corner(corner_name)
    verdicts: dict = {}
    datasets = [disable.marked(kit, BUILD, corner_name, char.read(BUILD, corner_name, method, path.stem), verdicts)
                for path in measured]
    for data in datasets:
        for kind, reason in data.get("left_out_arcs", {}).items():
            _print(f"{kind} arcs of {data['cell']} left out of every written library: {reason}")
    areas = {data["cell"]: liberty.twin_area(kit, corner_name, data["twin"]) for data in datasets}
    written = []
    for data in datasets:
        text = liberty.library_text(f"{data['cell']}_{method}_{corner_name}", [data], header, corner, areas)
        written.append(liberty.write(liberty.cell_file(BUILD / "libs", corner_name, method, data['cell']), text))
    name = liberty.library_name(method, corner_name)
    missing = cells.left_out(method, corner_name) | sweep.left_out(datasets)
    kept = [data for data in datasets if data["cell"] not in missing]
    for data in datasets:
        if data["cell"] in missing:
            _print(f"left out of {name}: {data['cell']}, {missing[data['cell']]}")
    if not kept:
        raise char.CharError(f"every measured cell of {method} at {corner_name} is left out; no library written")
    text = liberty.library_text(name, kept, header, corner, areas)
    written.append(liberty.write(BUILD / "lib" / corner_name / "library" / f"{name}.lib", text))
    return written


def command_lib(args) -> int:
    if args.assemble:
        return _assemble(args)
    if args.refresh:
        return _refresh(args)
    if not args.method:
        raise cells.CellError("mlp lib needs --method, --assemble or --refresh")
    kit = kits.Kit.open(args.kit)
    for path in _write_liberty(kit, args.method, args.corner):
        _print(f"wrote {path}")
    return 0


def _assemble(args) -> int:
    """Each method's library from the per-cell files under the root, into build/lib/CORNER/assembled."""
    root = _root(args)
    methods = [args.method] if args.method else [method for method in STUDY
                                                 if liberty.method_files(root, args.corner, method)]
    if not methods:
        raise liberty.AssemblyError(f"no per-cell files at {args.corner} under {root}")
    for method in methods:
        path = liberty.assembled(root, args.corner, method, BUILD / "lib" / args.corner / "assembled")
        _print(f"wrote {path} from {len(liberty.method_files(root, args.corner, method))} per-cell files "
               f"under {root / args.corner / method}")
    return 0


def _refresh(args) -> int:
    """libs/ from a whole study build: every cell that its method's built library holds, and no other file."""
    problems = []
    for method, names in STUDY.items():
        library = BUILD / "lib" / args.corner / "library" / f"{liberty.library_name(method, args.corner)}.lib"
        if not library.is_file():
            problems.append(f"{method}: no built library {library}")
            continue
        kept = set(mapping.library_cells(library))
        left = cells.left_out(method, args.corner)
        target = COMMITTED / args.corner / method
        target.mkdir(parents=True, exist_ok=True)
        for name in names:
            built = liberty.cell_file(BUILD / "libs", args.corner, method, name)
            if name in left:
                _print(f"left out: {name} {method} ({left[name]})")
                continue
            if name not in kept or not built.is_file():
                problems.append(f"{name} {method}: not in {library} or no per-cell file {built}")
                continue
            shutil.copyfile(built, target / built.name)
        wanted = {f"{name}.lib" for name in names if name in kept and name not in left}
        for stale in sorted(target.glob("*.lib")):
            if stale.name not in wanted:
                stale.unlink()
                _print(f"removed {stale}")
        _print(f"libs/{args.corner}/{method}: {len(wanted)} per-cell files from {BUILD / 'libs' / args.corner / method}")
    for problem in problems:
        _print(f"FAILED {problem}")
    return 1 if problems else 0


# errors that fail one cell of a run and leave the others
CELL_ERRORS = (char.CharError, spice.SpiceError, sweep.SweepError, extracted.ExtractedError, device.DeviceError,
               extract.ExtractError, disable.DisableError, cells.CellError)


def _characterise(kit: kits.Kit, pairs: list[tuple[str, cells.Cell]], corner_name: str,
                  engine: scheduler.Engine, indexes: dict | None = None) -> dict[tuple[str, str], str]:
    """Every (method, cell) on one pool of workers; the measurements of each cell that succeeds are
    saved, and each cell that fails is returned with its reason and has no measurement left behind.
    A pair with an index in indexes is measured on it without sizing rounds."""
    steps = {}
    for method, cell in pairs:
        def progress(line, name=f"{cell.name} {method}"):
            _print(f"  {name}: {line}")
        steps[(method, cell.name)] = sweep.characterise_steps(kit, cell, method, corner_name, BUILD, engine.jobs,
                                                              progress=progress,
                                                              index=(indexes or {}).get((method, cell.name)))
    # a three-state cell's disable check reads its twin's plain measurements, so it starts after them
    names = {(method, cell.name): f"{cell.name} {method}" for method, cell in pairs}
    after = {names[(method, cell.name)]: [names[("plain", cell.twin)]] for method, cell in pairs
             if cell.three_state and method != "plain" and ("plain", cell.twin) in names}

    def finished(name, task):
        if task.error is None:
            char.save(task.value, BUILD)

    tasks = engine.drive({names[key]: generator for key, generator in steps.items()},
                         progress=lambda line: _print(f"pool: {line}"), after=after, finished=finished)
    failures = {}
    for (method, name), task in zip(steps, tasks.values()):
        points, busy = engine.busy(task.reports)
        if task.error is None:
            path = char.measurement_path(BUILD, corner_name, method, name)
            _print(f"measured {name} {method} {corner_name}: {points} points simulated in {busy:.1f} busy seconds, "
                   f"{path}")
            _print(f"  engine: {engine.summary(task.reports)}")
            continue
        if isinstance(task.error, cells.BinMiss):
            failures[(method, name)] = "devices outside every model bin: " + "; ".join(
                item.line() for item in task.error.misses)
        elif isinstance(task.error, CELL_ERRORS):
            failures[(method, name)] = f"characterisation failed: {task.error}"
        else:
            raise task.error
        char.measurement_path(BUILD, corner_name, method, name).unlink(missing_ok=True)
        _print(f"FAILED {name} {method}: {failures[(method, name)]}")
    return failures


def command_char(args) -> int:
    kit = kits.Kit.open(args.kit)
    chosen = _cells_of(args.method, kit, _names(args))
    with _engine(args) as engine:
        failures = _characterise(kit, [(args.method, cell) for cell in chosen], args.corner, engine)
    if len(failures) < len(chosen):
        for path in _write_liberty(kit, args.method, args.corner):
            _print(f"wrote {path}")
    for (method, name), reason in failures.items():
        _print(f"not written: {name} {method}, {reason}")
    return 1 if failures else 0


def _write_libraries(kit: kits.Kit, methods: list[str], corner_name: str, failures: dict) -> dict[str, str]:
    """Each method's per-cell files and library; a method that cannot be written is added to failures."""
    failed = {}
    for method in methods:
        try:
            for path in _write_liberty(kit, method, corner_name):
                _print(f"wrote {path}")
        except (char.CharError, disable.DisableError, sweep.SweepError) as error:
            failures[(method, "library")] = f"no library written: {error}"
            failed[method] = str(error)
    return failed


def command_sample(args) -> int:
    """The CI sample, characterised afresh on the index of each cell's committed file, and its Liberty."""
    kit = kits.Kit.open(args.kit)
    chosen = cells.sample(args.corner)
    root = _root(args)
    started = time.perf_counter()
    failures: dict[tuple[str, str], str] = {}
    if chosen.get("extracted"):
        extracted.run_extract(extracted.CONFIG, chosen["extracted"], args.jobs or 2, build=BUILD)
    pairs, indexes = [], {}
    for method, names in chosen.items():
        for cell in _cells_of(method, kit, names):
            committed = liberty.cell_file(root, args.corner, method, cell.name)
            if not committed.is_file():
                raise sweep.SweepError(f"{cell.name} {method}: no committed file {committed} to take the index from")
            indexes[(method, cell.name)] = sweep.committed_index(committed, cell.name)
            pairs.append((method, cell))
    _print(f"sample at {args.corner}: {len(pairs)} cell-method pairs on one pool, each on its committed index")
    with _engine(args) as engine:
        failures |= _characterise(kit, pairs, args.corner, engine, indexes)
        points, busy = engine.busy(engine.stats)
    _write_libraries(kit, list(chosen), args.corner, failures)
    for (method, name), reason in failures.items():
        _print(f"FAILED {name} {method}: {reason}")
    _print(f"sample characterised in {time.perf_counter() - started:.1f} s: {points} points simulated, "
           f"{busy:.1f} busy seconds, {len(failures)} failures")
    return 1 if failures else 0


def command_study(args) -> int:
    global BUILD
    BUILD = Path(args.build) if args.build else BUILD
    kit = kits.Kit.open(args.kit)
    cache = BUILD / "cache"
    cold = not cache.is_dir() or not any(cache.iterdir())
    started = time.perf_counter()
    failures: dict[tuple[str, str], str] = {}
    if args.report_only:
        # the report of a build whose study has run: nothing is characterised or written but the report
        timing = {"wall": 0.0, "points": 0, "busy": 0.0, "workers": 0, "cold": False}
        return _study_report(args, kit, failures, timing)

    # the extracted twins' netlists, those that signoff simulates
    try:
        if STUDY.get("extracted"):
            extracted.run_extract(extracted.CONFIG, STUDY["extracted"], args.jobs or 2, build=BUILD)
    except extracted.ExtractedError as error:
        for name in STUDY["extracted"]:
            failures[("extracted", name)] = f"signoff extract failed: {error}"
            char.measurement_path(BUILD, args.corner, "extracted", name).unlink(missing_ok=True)
            _print(f"FAILED {name} extracted: {failures[('extracted', name)]}")

    # every cell in every method on one pool
    pairs = []
    for method, names in STUDY.items():
        for cell in _cells_of(method, kit, names):
            if (method, cell.name) not in failures:
                pairs.append((method, cell))
    _print(f"study: {len(pairs)} cell-method pairs on one pool")
    with _engine(args) as engine:
        failures |= _characterise(kit, pairs, args.corner, engine)
        points, busy = engine.busy(engine.stats)
        cores = engine.jobs
        summary = engine.summary()
    for method, reason in _write_libraries(kit, list(STUDY), args.corner, failures).items():
        _print(f"FAILED {method} library: {reason}")
    wall = time.perf_counter() - started
    _print(f"study characterised in {wall:.1f} s on {cores} workers: {points} points simulated, "
           f"{busy:.1f} busy seconds; wall time against busy seconds over the workers "
           + (f"{wall / (busy / cores):.2f}" if busy else "not defined (every point from the cache)"))
    _print(f"  engine: {summary}")

    return _study_report(args, kit, failures, {"wall": wall, "points": points, "busy": busy, "workers": cores,
                                               "cold": cold})


def _study_report(args, kit: kits.Kit, failures: dict, timing: dict) -> int:
    """Verdict, histograms, maps and report of the study build."""
    outcome = study.run(kit, BUILD, args.corner, STUDY, failures, Path(args.report) if args.report else BUILD / "reports",
                        command=f"mlp study --kit {args.kit} --corner {args.corner}", commit=_commit(),
                        timing=timing)
    for line in outcome.lines():
        _print(line)
    pending = Path("signoff/pending")
    if pending.is_file():
        rows = [line for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")]
        _print(f"\nnot built yet ({len(rows)} rows of signoff/pending):")
        for line in rows:
            _print(f"  {line}")
    _print(f"mlp study {args.corner}: {'FAILED' if outcome.failed else 'done'}, {len(outcome.problems)} misses "
           f"fail the study, {len(outcome.standing)} stand on signoff/pending; report {outcome.report}")
    return 1 if outcome.failed else 0


# ---------------------------------------------------------------------------
# mlp cap
# ---------------------------------------------------------------------------

def command_cap(args) -> int:
    kit, cell = _kit_and_cell(args)
    figures = char.pin_capacitance(kit, cell, args.pin, args.method, args.corner, BUILD, _engine(args))
    slew, load = figures["reference"]
    _print(f"{cell.name} pin {args.pin} method {args.method} corner {args.corner}: input_net_transition "
           f"{slew:.7g} ns, total_output_net_capacitance {load:.7g} pF")
    _print(f"  settled: charge from the ramp's start until {WINDOW * 1e9:g} ns after the switching is over, over VDD "
           "(rise_capacitance, fall_capacitance)")
    _print(f"  creep: charge from {WINDOW * 1e9:g} to {CREEP * 1e9:g} ns after the switching is over, over VDD, "
           "reported and not written")
    _print("  ramp: charge over the input ramp, over VDD (receiver_capacitance1 plus 2, halved)")
    _print("  Miller: the same charge with the output free, less the charge with the output held")
    _print(f"  {'edge':<5} {'state':<12} {'settled fF':>11} {'ramp fF':>9} {'creep fF':>9} {'creep':>7}  measured with")
    for edge in char.EDGES:
        row = figures[edge]
        for label, state in row["states"].items():
            mark = "  <- used" if label == row["state"] else ""
            where = char.describe(cell, args.pin, label)
            _print(f"  {edge:<5} {label:<12} {state['settled'] * 1e3:>11.4f} {state['ramp'] * 1e3:>9.4f} "
                   f"{state['creep'] * 1e3:>9.4f} {state['creep'] / state['settled']:>+7.2%}  {where}{mark}")
    if any(figures[edge]["miller"] for edge in char.EDGES):
        _print(f"  {'edge':<5} {'side state':<12} {'arc':<20} {'Miller settled fF':>18} {'Miller ramp fF':>15}")
    for edge in char.EDGES:
        for label, miller in figures[edge]["miller"].items():
            _print(f"  {edge:<5} {label:<12} {miller['kind']:<20} {miller['miller_settled'] * 1e3:>18.4f} "
                   f"{miller['miller_ramp'] * 1e3:>15.4f}")
    for edge in char.EDGES:
        row = figures[edge]
        _print(f"  {edge}_capacitance {row['capacitance'] * 1e3:.4f} fF, state {row['state']} (the largest "
               f"of {len(row['states'])}), spread across side states {row['spread']:.2%}")
    _print("  runs:")
    for name, path in sorted(figures["runs"].items()):
        _print(f"    {name}: {path}")
    return 0


# ---------------------------------------------------------------------------
# mlp rerun
# ---------------------------------------------------------------------------

def command_rerun(args) -> int:
    kit = kits.Kit.open(args.kit)
    missed, total = [], 0
    for cell in _cells_of(args.method, kit, _names(args)):
        library = liberty.cell_file(BUILD / "libs", args.corner, args.method, cell.name)
        comparisons = checks.capacitance_rerun(kit, cell, args.method, args.corner, BUILD, library, args.jobs)
        for comparison in comparisons:
            _print(comparison.line())
        notes = [comparison for comparison in comparisons if comparison.note]
        judged = [comparison for comparison in comparisons if not comparison.note]
        failed = [comparison for comparison in judged if not comparison.passed]
        _print(f"capacitance rerun {cell.name} {args.method}: {len(judged) - len(failed)} of "
               f"{len(judged)} within bound" + (f", {len(notes)} reported and not judged" if notes else ""))
        missed += failed
        total += len(judged)
    if missed:
        _print(f"capacitance rerun {args.method}: {len(missed)} of {total} outside bound")
    return 1 if missed else 0


# ---------------------------------------------------------------------------
# mlp playback
# ---------------------------------------------------------------------------

def command_playback(args) -> int:
    kit = kits.Kit.open(args.kit)
    engine = _engine(args)
    found = []
    root = _root(args)
    for cell in _cells_of(args.method, kit, _committed_names(args)):
        library = liberty.cell_file(root, args.corner, args.method, cell.name)
        compared = playback.playback(kit, cell, args.method, args.corner, BUILD, library, engine)
        _report(f"capacitance playback {cell.name} {args.method}", compared,
                f"{playback.BOUND:.0%} or {playback.FLOOR * 1e15:g} fF", "pin", playback.worst(compared))
        found += compared
    return _verdict(f"capacitance playback {args.method}", found)


def _report(check: str, compared: list[playback.Playback], bound: str, per: str, worst: dict) -> None:
    """Every miss, the count within the bound and the worst point per group."""
    missed = [item for item in compared if not item.passed]
    for item in missed:
        _print(item.line())
    _print(f"{check}: {len(compared) - len(missed)} of {len(compared)} points within {bound}; worst per {per}:")
    for item in worst.values():
        _print(f"  {item.line()}")


def _verdict(check: str, found: list[playback.Playback], skipped: int = 0) -> int:
    """Any point outside its bound fails, and so does a check that compared nothing and skipped no left-out cell."""
    if not found:
        _print(f"{check}: no point compared" + (f", {skipped} left-out cells named and not judged" if skipped else ""))
        return 0 if skipped else 1
    missed = [item for item in found if not item.passed]
    _print(f"{check}: {len(missed)} of {len(found)} points outside the bound")
    return 1 if missed else 0


# ---------------------------------------------------------------------------
# mlp sweep
# ---------------------------------------------------------------------------

def command_sweep(args) -> int:
    kit = kits.Kit.open(args.kit)
    engine = _engine(args)
    header = kits.read_header(kit.liberty(args.corner))
    found, skipped = [], 0
    for cell in _cells_of(args.method, kit, _names(args)):
        library = liberty.cell_file(BUILD / "libs", args.corner, args.method, cell.name)
        netlist = cells.netlist_path(BUILD, args.method, cell.name).resolve()
        if not library.is_file() or not netlist.is_file():
            raise sweep.SweepError(f"{cell.name} {args.method}: no Liberty {library} or netlist {netlist}")
        bench = char.Bench(kit, cell, args.method, kits.corner(args.corner), header, netlist)
        data = disable.written(kit, BUILD, args.corner, char.read(BUILD, args.corner, args.method, cell.name))
        reader = sweep.liberty_reader(library, cell.name)
        bound = f"{sweep.BOUND:.0%} or {sweep.FLOOR * 1e12:g} ps ({playback.FLOOR * 1e15:g} fF on receiver tables)"
        grid = f"{len(data['index_1'])} x {len(data['index_2'])}"
        compared = sweep.sweep(bench, data, engine, reader)
        _report(f"midpoint sweep {cell.name} {args.method} on {grid}, interval midpoints", compared, bound, "table",
                sweep.worst_per_table(compared))
        unseen = sweep.sweep(bench, data, engine, reader, where=sweep.inside)
        _report(f"midpoint sweep {cell.name} {args.method} on {grid}, {sweep.UNSEEN} unseen points per table", unseen,
                bound, "table", sweep.worst_per_table(unseen))
        compared += unseen
        missed = [item for item in compared if not item.passed]
        if missed and cell.name in sweep.left_out([data]):
            # its library leaves it out, and signoff's present item fails unless signoff/pending lists it
            _print(f"midpoint sweep {cell.name} {args.method}: {len(missed)} misses not judged, the cell is left out "
                   f"of {liberty.library_name(args.method, args.corner)}: {sweep.left_out([data])[cell.name]}")
            skipped += 1
            continue
        found += compared
    return _verdict(f"midpoint sweep {args.method}", found, skipped)


# ---------------------------------------------------------------------------
# mlp map
# ---------------------------------------------------------------------------

def command_map(args) -> int:
    kit = kits.Kit.open(args.kit)
    root = _root(args)
    chosen = _cells_of(args.method, kit, _committed_names(args))
    folder = BUILD / "mapping" / args.corner / args.method
    library = liberty.assembled(root, args.corner, args.method, folder)
    try:
        mapped = mapping.map_library(library, folder)
    except mapping.MappingError as error:
        # a cell left out of the library can take ABC below its three cell classes
        absent = sorted({cell.name for cell in chosen} - set(mapping.library_cells(library))) if library.is_file() else []
        if absent:
            raise mapping.MappingError(f"{error}; left out of the library: {', '.join(absent)}") from error
        raise
    _print(f"mapped {mapping.DESIGN.name} with {mapped.line()}")
    for cell in chosen:
        read = mapping.read_cell(liberty.cell_file(root, args.corner, args.method, cell.name), cell,
                                 folder / "cells")
        _print(f"read {read.line()} under a one-instance design")
    return 0


# ---------------------------------------------------------------------------
# mlp path
# ---------------------------------------------------------------------------

PATH_METHODS = cells.METHODS + paths.TWIN_METHODS


def command_path(args) -> int:
    kit = kits.Kit.open(args.kit)
    methods = [args.method] if args.method else list(PATH_METHODS)
    for method in methods:
        if method not in PATH_METHODS:
            raise cells.CellError(f"no timed path in method {method!r}; methods: {', '.join(PATH_METHODS)}")
    found = paths.designs()
    names = args.design or list(found)
    for name in names:
        if name not in found:
            raise paths.PathError(f"no design {name!r} in {paths.PATHS_FILE}; designs: {', '.join(found)}")
    pending = paths.pending_rows()
    engine = _engine(args)
    started = time.perf_counter()
    results, failures = [], []
    for name in names:
        for method in methods:
            absent = paths.unlinked(found[name], method, args.corner)
            if absent:
                # the cell stands in signoff/pending by name with its measured miss
                _print(f"not timed: {name} {method}, which needs {', '.join(absent)}, left out of the "
                       f"{method} library by cells/left_out.toml")
                continue
            try:
                result = paths.time_design(kit, found[name], method, args.corner, BUILD, engine, _root(args))
            except (paths.PathError, sta.StaError, wires.WireError, mapping.MappingError, tables.TableError,
                    cells.CellError, spice.SpiceError) as error:
                failures.append(f"{name} {method}: {error}")
                _print(f"FAILED path {name} {method}: {error}")
                continue
            results.append(result)
            lines, missed = paths.verdicts(result, pending)
            failures += missed
            for line in lines:
                _print(line)
    _print(f"timed {len(results)} design-method pairs in {time.perf_counter() - started:.1f} s; "
           f"{engine.summary()}")
    if args.report and results:
        folder = Path(args.report)
        folder.mkdir(parents=True, exist_ok=True)
        run = f"mlp path --corner {args.corner} at commit {_commit()}"
        (folder / "paths.md").write_text(paths.report_text(results, run))
        _print(f"wrote {folder / 'paths.md'}")
    if failures:
        _print(f"{len(failures)} path checks failed:")
        for failure in failures:
            _print(f"  {failure}")
        return 1
    _print(f"every path within {paths.BOUND:.0%} of ngspice and every stage alone within its tables")
    return 0


# ---------------------------------------------------------------------------
# mlp disable
# ---------------------------------------------------------------------------

def command_disable(args) -> int:
    kit = kits.Kit.open(args.kit)
    twins = [cell for cell in _cells_of(disable.TWIN_METHOD, kit, _names(args, disable.TWIN_METHOD))
             if any(arc.kind == cells.DISABLE for arc in cell.arcs)]
    if not twins:
        raise disable.DisableError("no twin with a three_state_disable arc to check")
    folders = (COMMITTED / args.corner, BUILD / "libs" / args.corner, BUILD / "lib" / args.corner)
    libraries = sorted(path for folder in folders for path in folder.rglob("*.lib"))
    if not libraries:
        raise disable.DisableError(f"no written Liberty under {', '.join(str(folder) for folder in folders)}")
    faults = []
    for twin in twins:
        tables = disable.twin_check(kit, BUILD, args.corner, twin.name)
        for table in tables:
            for line in table.lines():
                _print(line)
        reason = disable.left_out(tables)
        points = disable.rerun_reference(kit, twin, BUILD, args.corner, BUILD / "run" / "disable" / twin.name)
        for point in points:
            _print(point.line())
        faults += [point.line() for point in points if not point.passed]
        names = [twin.name] + sorted(name for name, entry in cells.definitions().get("cell", {}).items()
                                     if entry.get("twin") == twin.name)
        if reason:
            _print(f"three_state_disable arcs of {', '.join(names)} left out of every written library: {reason}")
        else:
            _print(f"three_state_disable arcs of {', '.join(names)} written: every table within {disable.BOUND:.0%}")
        found = disable.consistency(libraries, names, reason, Path("signoff/pending"))
        for fault in found:
            _print(f"FAIL {fault}")
        faults += found
    _print(f"disable check: {len(faults)} faults in {len(libraries)} written libraries and the second simulations")
    return 1 if faults else 0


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

    sub = commands.add_parser("layout", help="draw the unit ELT and write its schematic")
    common(sub, method=False)
    sub.set_defaults(run=command_layout)
    sub = commands.add_parser("extract", help="Magic extraction of the drawn unit ELT")
    common(sub, method=False)
    sub.set_defaults(run=command_extract)

    sub = commands.add_parser("extract-twins", help="the twins' netlists from the kit's layout, by signoff extract")
    common(sub, method=False, many=True)
    sub.set_defaults(run=command_extract_twins)

    sub = commands.add_parser("device", help="unit ELT drive and gate charge in every method")
    common(sub, method=False)
    sub.add_argument("--report", default=None)
    sub.set_defaults(run=command_device)

    sub = commands.add_parser("netlist", help="write the cell netlists of one method")
    common(sub, many=True)
    sub.set_defaults(run=command_netlist)
    sub = commands.add_parser("lib", help="rewrite Liberty from saved measurements, assemble or refresh libs/")
    common(sub, method=False)
    sub.add_argument("--method", default=None)
    sub.add_argument("--assemble", action="store_true",
                     help="each method's library from the per-cell files under --libs, into build/lib/CORNER/assembled")
    sub.add_argument("--refresh", action="store_true",
                     help="libs/ from a whole study build: every cell that its method's built library holds")
    sub.add_argument("--libs", default=None, help="root of the per-cell files (default libs/)")
    sub.set_defaults(run=command_lib)
    sub = commands.add_parser("sample", help="the CI sample characterised on the index of its committed files")
    common(sub, method=False)
    sub.add_argument("--libs", default=None, help="root of the committed per-cell files (default libs/)")
    sub.set_defaults(run=command_sample)
    sub = commands.add_parser("char", help="characterise cells of one method and write their Liberty")
    common(sub, many=True)
    sub.set_defaults(run=command_char)
    sub = commands.add_parser("cap", help="rise and fall capacitance of one pin and its Miller part")
    common(sub, cell=True, pin=True)
    sub.set_defaults(run=command_cap)
    sub = commands.add_parser("rerun", help="capacitance and Miller part against separate ngspice runs")
    common(sub, many=True)
    sub.add_argument("--sample", action="store_true", help="the cells of cells/ci_sample.toml in the method")
    sub.set_defaults(run=command_rerun)
    sub = commands.add_parser("playback", help="written capacitance against direct runs at points off the grid")
    common(sub, many=True)
    sub.add_argument("--sample", action="store_true", help="the cells of cells/ci_sample.toml in the method")
    sub.add_argument("--libs", default=None, help="root of the per-cell files (default libs/)")
    sub.set_defaults(run=command_playback)
    sub = commands.add_parser("sweep", help="written delay and slew tables against direct runs at every midpoint")
    common(sub, many=True)
    sub.add_argument("--sample", action="store_true", help="the cells of cells/ci_sample.toml in the method")
    sub.set_defaults(run=command_sweep)
    sub = commands.add_parser("disable", help="the twin's disable arcs against the kit's, and the arcs left out")
    common(sub, method=False, many=True)
    sub.set_defaults(run=command_disable)
    sub = commands.add_parser("map", help="Yosys mapping with the method's library, and each per-cell file read")
    common(sub, many=True)
    sub.add_argument("--sample", action="store_true", help="the cells of cells/ci_sample.toml in the method")
    sub.add_argument("--libs", default=None, help="root of the per-cell files (default libs/)")
    sub.set_defaults(run=command_map)
    sub = commands.add_parser("path", help="timed paths: OpenSTA with SPEF and SDF against ngspice")
    common(sub, method=False)
    sub.add_argument("--method", default=None, help="one method (default every ELT method and plain)")
    sub.add_argument("--design", action="append", help="a design of cells/paths.toml (default every one)")
    sub.add_argument("--report", default=None, help="folder of paths.md")
    sub.add_argument("--libs", default=None, help="root of the per-cell files (default libs/)")
    sub.set_defaults(run=command_path)
    sub = commands.add_parser("study", help="every cell, pin and method, the verdict against split and the report")
    common(sub, method=False)
    sub.add_argument("--build", default=None, help="build folder (default $MLP_BUILD, else build)")
    sub.add_argument("--report", default=None, help="folder of study.md and its figures (default BUILD/reports)")
    sub.add_argument("--report-only", action="store_true",
                     help="write the report of a build whose study has run, characterising nothing")
    sub.set_defaults(run=command_study)
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (geometry.GeometryError, kits.KitError, cells.CellError, layout.LayoutError) as error:
        print(f"mlp: refused: {error}", file=sys.stderr)
        return 2
    except (char.CharError, spice.SpiceError, checks.CheckError, extract.ExtractError,
            extracted.ExtractedError, device.DeviceError, bins.BinError, tables.TableError,
            sweep.SweepError, mapping.MappingError, disable.DisableError, paths.PathError, sta.StaError,
            wires.WireError, liberty.AssemblyError) as error:
        print(f"mlp: failed: {error}", file=sys.stderr)
        return 1
    finally:
        while _engines:
            _engines.pop().close()


if __name__ == "__main__":
    sys.exit(main())
