# ---------------------------------------------------------------------------
# extract.py : Magic extraction of the drawn unit ELT
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

from mlp import layout, spice
from mlp.kit import Kit

MAGIC = "magic"
MAGIC_SERIES = "8.3."
SCRIPTS = Path(__file__).resolve().parents[2] / "tcl"
NFET = "sky130_fd_pr__nfet_01v8"
PORTS = {"drain": "D", "gate": "G", "source": "S", "body": "B"}
DEVICE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+=\S+)+)\s*$")
CAPACITOR = re.compile(r"^C(\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f?)\b")
SUFFIX = {"": 1.0, "f": 1e-15}


class ExtractError(RuntimeError):
    """A Magic run that failed or an extraction that does not hold the device."""


@dataclass
class Extraction:
    model: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float
    capacitances: dict[str, float] = field(default_factory=dict)   # "A-B": farads
    magic: str = ""
    netlist: str = ""


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def magic_version() -> str:
    if shutil.which(MAGIC) is None:
        raise ExtractError(f"{MAGIC} is not on PATH")
    run = subprocess.run([MAGIC, "--version"], capture_output=True, text=True, timeout=60)
    version = run.stdout.strip()
    if run.returncode != 0 or not version.startswith(MAGIC_SERIES):
        raise ExtractError(f"Magic {MAGIC_SERIES[:-1]} is required, `{MAGIC} --version` gave {version!r}")
    return version


def run_magic(kit: Kit, gds: Path, cell: str, folder: Path) -> Path:
    """Extract `cell` of `gds` with C parasitics; the SPICE file written by ext2spice."""
    version = magic_version()
    rcfile = kit.root / "libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"kit file missing: {rcfile}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{cell}.spice"
    output.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(spice.render("extract.tcl", SCRIPTS, gds=Path(gds).resolve(), cell=cell, output=output))
    # the kit's magicrc finds its tech file through PDK_ROOT, else under HOME
    environment = os.environ | {"PDK_ROOT": str(kit.root.parent)}
    run = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                         cwd=folder, capture_output=True, text=True, timeout=600, env=environment)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "MLP EXTRACTED" not in run.stdout or not output.is_file():
        reason = next((line for line in run.stdout.splitlines() if "MLP ERROR" in line), f"exit {run.returncode}")
        raise ExtractError(f"Magic {version} extraction of {cell} failed ({reason}); see {folder / 'extract.log'}")
    return output


# ---------------------------------------------------------------------------
# netlist reading
# ---------------------------------------------------------------------------

def parse(text: str, model: str = NFET) -> Extraction:
    """The single device and the coupling capacitors of an ext2spice netlist."""
    devices = []
    capacitances: dict[str, float] = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("X"):
            match = DEVICE.match(line)
            if not match:
                raise ExtractError(f"device line not understood: {line}")
            devices.append(match)
        elif line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise ExtractError(f"capacitor line not understood: {line}")
            pair = "-".join(sorted((match.group(2), match.group(3))))
            capacitances[pair] = capacitances.get(pair, 0.0) + float(match.group(4)) * SUFFIX[match.group(5)]
    if not devices:
        raise ExtractError("Magic found no device in the layout")
    if len(devices) != 1:
        raise ExtractError(f"Magic found {len(devices)} devices, not one: "
                           + ", ".join(f"X{device.group(1)} {device.group(6)}" for device in devices))
    device = devices[0]
    if device.group(6) != model:
        raise ExtractError(f"Magic named the device {device.group(6)}, not {model}")
    first, gate, second, body = device.group(2, 3, 4, 5)
    values = dict(re.findall(r"(\w+)=(\S+)", device.group(7)))
    try:
        figures = {name: float(values[name]) for name in ("w", "l", "ad", "pd", "as", "ps")}
    except (KeyError, ValueError) as error:
        raise ExtractError(f"device X{device.group(1)} lacks a number for {error}") from error
    if gate != PORTS["gate"] or body != PORTS["body"] or {first, second} != {PORTS["drain"], PORTS["source"]}:
        raise ExtractError(f"device X{device.group(1)} connects {first} {gate} {second} {body}, "
                           "not the ports D G S B")

    # ad and pd belong to the first terminal
    if first == PORTS["source"]:
        figures["ad"], figures["as"] = figures["as"], figures["ad"]
        figures["pd"], figures["ps"] = figures["ps"], figures["pd"]
    return Extraction(model=model, w=figures["w"], l=figures["l"], ad=figures["ad"], pd=figures["pd"],
                      as_=figures["as"], ps=figures["ps"], capacitances=capacitances)


# ---------------------------------------------------------------------------
# unit ELT
# ---------------------------------------------------------------------------

def extraction_folder(build: Path) -> Path:
    return Path(build) / "extract" / layout.CELL


def unit_elt(kit: Kit, unit_path: Path, build: Path) -> Extraction:
    """Draw the unit ELT, extract it with Magic and save the figures beside the netlist."""
    folder = extraction_folder(build)
    gds = layout.write_gds(unit_path, Path(build) / "gds" / f"{layout.CELL}.gds")
    netlist = run_magic(kit, gds, layout.CELL, folder)
    extraction = parse(netlist.read_text())
    extraction.magic = magic_version()
    extraction.netlist = str(netlist)
    (folder / f"{layout.CELL}.json").write_text(json.dumps(asdict(extraction), indent=1))
    return extraction
