# ---------------------------------------------------------------------------
# mapping.py : Yosys mapping with each written library
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mlp import cells, kit as kits

YOSYS = "yosys"
SCRIPTS = cells.ROOT / "tcl"
DESIGN = cells.ROOT / "tests" / "cases" / "map_design.v"
TOP = "map_design"
HANG_LIMIT = 600             # seconds before a Yosys run counts as hung and fails
YOSYS_WARNING = re.compile(r"^Warning:.*$", re.M)
ABC_CLASSES = re.compile(r"Library with only (\d+) cell classes cannot be used")


class MappingError(RuntimeError):
    """A mapping or read that failed or cannot run; never a pass."""


@dataclass
class Mapped:
    library: Path
    cells: dict[str, int]      # cell name and instance count in the mapped netlist
    netlist: Path | None
    proved: bool               # the netlist equals the design by SAT

    def line(self) -> str:
        used = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
        proof = "; equal to the design by SAT" if self.proved else ""
        return f"{self.library.name}: {sum(self.cells.values())} cells ({used}){proof}"


def library_cells(path: Path) -> list[str]:
    """Names of the cell groups of a Liberty file."""
    names = re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', kits.read_file(path), re.M)
    if not names:
        raise MappingError(f"{path}: no cell group")
    return names


def yosys(script: str, folder: Path, name: str, settings: dict[str, str]) -> str:
    """Run one Tcl script in Yosys and return its log; an error, a Yosys warning or a hang fails."""
    if shutil.which(YOSYS) is None:
        raise MappingError(f"{YOSYS} is not on PATH")
    # Yosys runs inside the folder, so every path it is given is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    # ABC hangs where TERM is unset and TMPDIR is long, as in CI's empty environment
    environment = os.environ | {"TMPDIR": "/tmp"} | {
        f"MLP_{key.upper()}": str(Path(value).resolve() if isinstance(value, Path) else value)
        for key, value in settings.items()}
    try:
        run = subprocess.run([YOSYS, "-q", "-l", str(log), "-c", str(SCRIPTS / script)], cwd=folder,
                             capture_output=True, text=True, env=environment, timeout=HANG_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"yosys {script} did not end within {HANG_LIMIT} s: {log}") from error
    # ABC prints some of its errors to the terminal only, past the log
    text = (log.read_text() if log.is_file() else "") + run.stdout + run.stderr
    classes = ABC_CLASSES.search(text)
    if classes:
        raise MappingError(f"ABC refuses {settings['liberty']}: it holds {classes.group(1)} cell classes, and ABC "
                           f"maps with three or more; {log}")
    if run.returncode != 0:
        errors = [line for line in text.splitlines() if line.startswith("ERROR")] or text.strip().splitlines()[-1:]
        raise MappingError(f"yosys {script} failed ({run.returncode}): {errors[0] if errors else 'no output'}; {log}")
    warnings = YOSYS_WARNING.findall(text)
    if warnings:
        raise MappingError(f"yosys {script} warned: {warnings[0]}; {log}")
    return text


def counts(path: Path, top: str) -> dict[str, int]:
    try:
        found = json.loads(path.read_text())["modules"][f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{path}: no cell counts of {top}: {error}") from error
    return {name: int(count) for name, count in found.items()}


# ---------------------------------------------------------------------------
# a method's library
# ---------------------------------------------------------------------------

def map_library(library: Path, folder: Path, design: Path = DESIGN, top: str = TOP) -> Mapped:
    """The design mapped with ABC onto the library, checked cell by cell and proved equal to the design."""
    if not Path(library).is_file():
        raise MappingError(f"no Liberty {library}")
    if not Path(design).is_file():
        raise MappingError(f"no design {design}")
    known = set(library_cells(library))
    folder = Path(folder).resolve()
    netlist = folder / f"{top}.mapped.v"
    tally = folder / f"{top}.cells.json"
    for stale in (netlist, tally):
        stale.unlink(missing_ok=True)
    settings = {"liberty": Path(library).resolve(), "design": Path(design).resolve(), "top": top,
                "mapped": netlist, "counts": tally}
    yosys("yosys_map.tcl", folder, "map", settings)
    used = counts(tally, top)

    # every instance must be a cell of the library
    if not used:
        raise MappingError(f"{library}: the mapped netlist holds no cell")
    foreign = sorted(name for name in used if name not in known)
    if foreign:
        raise MappingError(f"{library}: the mapped netlist holds cells that the library lacks: {', '.join(foreign)}")

    yosys("yosys_equiv.tcl", folder, "equiv", settings)
    return Mapped(Path(library), used, netlist, True)


# ---------------------------------------------------------------------------
# per-cell files
# ---------------------------------------------------------------------------

def instance_design(cell: cells.Cell, ports: list[str]) -> str:
    """A module holding one instance of the cell, every signal pin on a port of its own."""
    top = f"one_{cell.name}"
    lines = [f"module {top} ({', '.join(ports)});"]
    for pin in cell.inputs:
        lines.append(f"    input {pin};")
    lines.append(f"    output {cell.output};")
    connections = ", ".join(f".{pin}({pin})" for pin in ports)
    lines += [f"    {cell.name} dut ({connections});", "endmodule", ""]
    return "\n".join(lines)


def read_cell(library: Path, cell: cells.Cell, folder: Path) -> Mapped:
    """One per-cell Liberty read by Yosys under a design of one instance of its cell."""
    if not Path(library).is_file():
        raise MappingError(f"no Liberty {library}")
    if cell.name not in library_cells(library):
        raise MappingError(f"{library}: no cell {cell.name}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top = f"one_{cell.name}"
    design = folder / f"{top}.v"
    design.write_text(instance_design(cell, cell.inputs + [cell.output]))
    tally = folder / f"{top}.cells.json"
    tally.unlink(missing_ok=True)
    yosys("yosys_cell.tcl", folder, "read", {"liberty": Path(library).resolve(), "design": design, "top": top,
                                            "counts": tally})
    used = counts(tally, top)
    if used != {cell.name: 1}:
        raise MappingError(f"{library}: the one-instance design reads as {used}, not one {cell.name}")
    return Mapped(Path(library), used, None, False)
