# ---------------------------------------------------------------------------
# extracted.py : signoff's extracted twin netlists, checked
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = "extracted"
CONFIG = "signoff/twins_extracted.toml"
SIGNOFF = "signoff"
TIMEOUT = 1800
TRANSISTOR = re.compile(r"sky130_fd_pr__\w*fet\w*", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")


class ExtractedError(RuntimeError):
    """An extracted netlist that is missing, garbled or not the kit's cell."""


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    capacitors: int = 0
    resistors: int = 0


# ---------------------------------------------------------------------------
# paths and signoff
# ---------------------------------------------------------------------------

def netlist_path(build: Path, cell: str) -> Path:
    return Path(build) / FOLDER / f"{cell}.spice"


def command(cell: str, config: str = CONFIG) -> str:
    return f"signoff extract {config} {cell}"


def run_extract(config: str | Path, cells: list[str], jobs: int = 2, build: Path | None = None) -> list[Path]:
    """Run `signoff extract` from the project root; the netlists it wrote."""
    if not cells:
        raise ExtractedError("run_extract needs the cells to extract")
    words = [SIGNOFF, "extract", "-j", str(jobs)]

    # signoff's own defaults are build/extracted and build/signoff of the work tree
    if build is not None:
        build = Path(build).resolve()
        words += ["--to", str(build / FOLDER), "--out", str(build / "signoff" / f"{Path(config).stem}.extract")]
    words += [str(config), *cells]

    try:
        run = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise ExtractedError(f"{SIGNOFF} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ExtractedError(f"`{' '.join(words)}` took over {TIMEOUT} s") from error
    if run.returncode != 0:
        said = (run.stdout + run.stderr).strip().splitlines()[-5:]
        raise ExtractedError(f"`{' '.join(words)}` exited {run.returncode}: " + " | ".join(said))

    paths = [netlist_path(build if build is not None else ROOT / "build", cell) for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ExtractedError(f"`{' '.join(words)}` passed but wrote no {', '.join(missing)}")
    return paths


# ---------------------------------------------------------------------------
# parsing
# ---------------------------------------------------------------------------

def _number(word: str) -> bool:
    return NUMBER.fullmatch(word) is not None


def _element(words: list[str]) -> Device | None:
    """A device for an X line, None for a C or R line; raises ValueError on anything else."""
    kind = words[0][0].upper()
    if kind in "CR":
        if len(words) != 4 or not _number(words[3]):
            raise ValueError("a capacitor or resistor is NAME NODE NODE VALUE")
        return None
    if kind != "X":
        raise ValueError(f"element kind {words[0][0]!r} is not expected in an extracted netlist")

    # nodes and model come before the first key=value, the model last
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    head, values = words[1:split], words[split:]
    if len(head) < 2:
        raise ValueError("a device needs nodes and a model")
    for value in values:
        match = PARAMETER.fullmatch(value)
        if not match or not _number(match.group(2)):
            raise ValueError(f"parameter {value!r} is not KEY=NUMBER")
    return Device(words[0], head[:-1], head[-1])


def parse(text: str, source: str = "netlist") -> list[Subcircuit]:
    """Every subcircuit of a flat netlist; any line not understood raises."""
    found: list[Subcircuit] = []
    current: Subcircuit | None = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{source} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise ExtractedError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise ExtractedError(f"{where}: .subckt needs a name and plain ports: {line.strip()}")
            current = Subcircuit(words[1], words[2:])
            found.append(current)
        elif keyword == ".ends":
            if current is None or (len(words) > 1 and words[1].lower() != current.name.lower()) or len(words) > 2:
                raise ExtractedError(f"{where}: .ends does not close an open .subckt: {line.strip()}")
            current = None
        elif keyword == ".global":
            continue
        elif keyword.startswith("."):
            raise ExtractedError(f"{where}: {words[0]} is not expected in an extracted netlist")
        elif current is None:
            raise ExtractedError(f"{where}: element outside .subckt: {line.strip()}")
        else:
            try:
                device = _element(words)
            except ValueError as error:
                raise ExtractedError(f"{where}: {error}: {line.strip()}") from None
            if device is not None:
                current.devices.append(device)
            elif keyword[0] == "c":
                current.capacitors += 1
            else:
                current.resistors += 1

    if current is not None:
        raise ExtractedError(f"{source}: .subckt {current.name} has no .ends")
    return found


def _single(text: str, source: str) -> Subcircuit:
    found = parse(text, source)
    if len(found) != 1:
        raise ExtractedError(f"{source} holds {len(found)} subcircuits, not one: "
                             + (", ".join(part.name for part in found) or "none"))
    return found[0]


def transistors(text: str, source: str = "netlist") -> int:
    """Transistor instances of the one subcircuit in `text` (the kit's or an extracted one)."""
    return sum(bool(TRANSISTOR.fullmatch(device.model)) for device in _single(text, source).devices)


def ports(text: str, source: str = "netlist") -> list[str]:
    """Ports in the order of the .subckt line, which is how the bench connects xdut."""
    return _single(text, source).ports


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def read(build: Path, cell: str, kit_ports: list[str], kit_devices: int) -> str:
    """The extracted netlist of `cell`, unchanged, once it is found to be the kit's cell.

    Port order is not compared. The bench names its nodes as the ports and lists
    them in the order of ports(), so any order of the same set connects alike.
    """
    path = netlist_path(build, cell)
    if not path.is_file():
        raise ExtractedError(f"{path} is missing; `{command(cell)}` writes it")
    text = path.read_text()
    part = _single(text, str(path))

    # name and ports
    if part.name.lower() != cell.lower():
        raise ExtractedError(f"{path}: .subckt is {part.name}, not {cell}")
    doubled = sorted({port for port in part.ports if part.ports.count(port) > 1})
    if doubled:
        raise ExtractedError(f"{path}: ports listed twice: {', '.join(doubled)}")
    missing = [port for port in kit_ports if port not in part.ports]
    extra = [port for port in part.ports if port not in kit_ports]
    if missing or extra:
        raise ExtractedError(f"{path}: ports differ from the kit's {' '.join(kit_ports)}"
                             f" (missing: {' '.join(missing) or 'none'}; extra: {' '.join(extra) or 'none'})")

    # transistors
    count = sum(bool(TRANSISTOR.fullmatch(device.model)) for device in part.devices)
    if count != kit_devices:
        raise ExtractedError(f"{path}: {count} transistors, the kit's {cell} has {kit_devices}")
    return text
