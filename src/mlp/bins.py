# ---------------------------------------------------------------------------
# bins.py : device sizes against the kit model bins
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

from mlp import kit as kits, spice

NFET = "sky130_fd_pr__nfet_01v8"
MODELS_FILE = "continuous/models_fet.spice"
NGSPICE = "ngspice"
SEED = 1
RUN_GUARD = 120              # s; a run that reaches it fails
OUT_OF_BIN = "could not find a valid modelname"

# ngspice takes a bin edge as met within 1e-9 m, in double arithmetic
TOLERANCE_NM = 1

SUFFIX = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
DEVICE_KEYS = {"w", "l", "nf", "m", "mult", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}


class BinError(RuntimeError):
    """A bin check that cannot run; never a pass."""


# ---------------------------------------------------------------------------
# sizes
# ---------------------------------------------------------------------------

def size_um(value: str | float | int | Decimal) -> Decimal:
    """A size in micrometres as the 16-digit text ngspice passes into the kit subcircuit.

    Floats are read from their shortest text (0.42 is 0.42, never 0.41999...),
    and a SPICE suffix is applied on the scale unit, so 650000u is 0.65.
    """
    if isinstance(value, bool):
        raise BinError(f"size {value!r} is not a number")
    if isinstance(value, Decimal):
        text = str(value)
    elif isinstance(value, (int, float)):
        text = repr(value)
    else:
        text = str(value).strip()
    # numparam evaluates the value in double and writes it back with %.15e
    number = spice_number(text)
    if not 0.0 < number < float("inf"):
        raise BinError(f"size {text!r} is not a positive size")
    return Decimal(f"{number:.15e}")


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise BinError(f"value {text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def _written(size: Decimal) -> str:
    return f"{size.normalize():f}"


# ---------------------------------------------------------------------------
# bins of the model file
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    name: str
    lmin: int                  # nm
    lmax: int
    wmin: int
    wmax: int

    def holds(self, width: Fraction, length: Fraction) -> bool:
        return (self.wmin - TOLERANCE_NM < width < self.wmax + TOLERANCE_NM
                and self.lmin - TOLERANCE_NM < length < self.lmax + TOLERANCE_NM)


def models_path(kit: kits.Kit) -> Path:
    return kit.model_library.parent / MODELS_FILE


def _subckt(kit: kits.Kit, device: str) -> tuple[list[str], str, str]:
    """Body lines of the device subcircuit, its MOSFET instance and the model base name."""
    path = models_path(kit)
    text = kits.read_file(path)
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise BinError(f"subcircuit {device} not found in {path}")
    lines = match.group(0).splitlines()[1:-1]
    mosfets = [line.split() for line in lines if line[:1] in ("M", "m")]
    if len(mosfets) != 1 or len(mosfets[0]) < 6:
        raise BinError(f"{device} in {path}: expected one MOSFET line, found {len(mosfets)}")
    return lines, mosfets[0][0].lower(), mosfets[0][5]


def _nanometres(text: str, card: str) -> int:
    try:
        value = Decimal(text) * 10 ** 9
    except InvalidOperation as error:
        raise BinError(f"{card}: bin limit {text!r} is not a number") from error
    if value != value.to_integral_value():
        raise BinError(f"{card}: bin limit {text} is not a whole number of nanometres")
    return int(value)


def read_bins(kit: kits.Kit, device: str = NFET) -> list[Bin]:
    """The device's bins in file order, limits in integer nanometres."""
    lines, _, base = _subckt(kit, device)

    # model cards with their continuation lines
    cards: list[list[str]] = []
    current: list[str] | None = None
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        if line.lower().startswith(".model"):
            current = [line]
            cards.append(current)
        elif line.startswith("+"):
            if current is not None:
                current.append(line[1:])
        else:
            current = None
    if not cards:
        raise BinError(f"{device}: no .model card in {models_path(kit)}")

    # limits of each card
    bins = []
    for card in cards:
        words = card[0].split()
        if len(words) < 3 or not re.fullmatch(rf"{re.escape(base)}\.\d+", words[1]):
            raise BinError(f"{device}: model card not understood: {card[0].strip()}")
        name = words[1]
        found: dict[str, list[str]] = {}
        for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", " ".join(card), re.I):
            found.setdefault(key.lower(), []).append(value)
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            if len(found.get(key, [])) != 1:
                raise BinError(f"{device} {name}: {key} given {len(found.get(key, []))} times")
            limits[key] = _nanometres(found[key][0], f"{device} {name}")
        if not (limits["lmin"] < limits["lmax"] and limits["wmin"] < limits["wmax"]):
            raise BinError(f"{device} {name}: empty bin {limits}")
        bins.append(Bin(name, **limits))
    return bins


# ---------------------------------------------------------------------------
# bin choice
# ---------------------------------------------------------------------------

def table_bin(bins: list[Bin], w_um, l_um) -> Bin | None:
    """The bin ngspice takes for a size, or None outside every bin.

    Edges are widened by TOLERANCE_NM and compared exactly, and where bins
    overlap the card defined last wins, as in ngspice. A size exactly 1 nm past
    an edge counts as outside. ngspice settles those sizes by double rounding and
    takes some of them in (L 0.149 and 0.181 um, W 0.551 um).
    """
    width = Fraction(size_um(w_um)) * 1000
    length = Fraction(size_um(l_um)) * 1000
    for candidate in reversed(bins):
        if candidate.holds(width, length):
            return candidate
    return None


def ngspice_bin(kit: kits.Kit, corner_name: str, device: str, w_um, l_um, folder: Path) -> str | None:
    """The bin ngspice chooses, from a separate batch run, or None on its out-of-bin error."""
    _, instance, base = _subckt(kit, device)
    try:
        corner = kits.corner(corner_name)
        section = "\n".join(kit.section_lines(corner_name))
    except kits.KitError as error:
        raise BinError(str(error)) from error
    if shutil.which(NGSPICE) is None:
        raise BinError(f"{NGSPICE} is not on PATH")
    deck = spice.render("bin.sp", device=device, corner=corner.name, section=section, temp=corner.temp,
                        seed=SEED, w=_written(size_um(w_um)), l=_written(size_um(l_um)), instance=instance)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bin.sp").write_text(deck)

    # run without .spiceinit, because a compatibility mode set there changes the binning
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run([NGSPICE, "-b", "-n", "bin.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_GUARD, env=environment)
    except subprocess.TimeoutExpired as error:
        raise BinError(f"ngspice bin run timed out after {RUN_GUARD} s: {folder / 'bin.sp'}") from error
    output = run.stdout + run.stderr
    (folder / "bin.out").write_text(output)

    # verdict
    models = re.findall(r"^\s*model\s+(\S+)\s*$", run.stdout, re.M)
    refused = re.search(rf"^\s*m\.xdut\.{re.escape(instance)}\s.*\n\s*{OUT_OF_BIN}", output, re.M | re.I)
    if refused and not models and run.returncode != 0:
        return None
    if OUT_OF_BIN in output:
        raise BinError(f"ngspice out-of-bin error not on the probe alone: {folder / 'bin.out'}")
    if run.returncode != 0:
        raise BinError(f"ngspice bin run failed ({run.returncode}): {folder / 'bin.out'}")
    if len(models) != 1:
        raise BinError(f"ngspice printed {len(models)} model lines, not 1: {folder / 'bin.out'}")
    name = models[0].rsplit(":", 1)[-1]
    if not re.fullmatch(rf"{re.escape(base)}\.\d+", name):
        raise BinError(f"ngspice chose {models[0]}, not a bin of {base}: {folder / 'bin.out'}")
    return name


# ---------------------------------------------------------------------------
# netlist check
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Miss:
    cell: str
    method: str
    device: str
    model: str
    w: Decimal                 # um
    l: Decimal

    def line(self) -> str:
        return (f"{self.cell} {self.method} {self.device} {self.model} W {_written(self.w)} um "
                f"L {_written(self.l)} um: outside every bin")


def parse_device(line: str) -> tuple[str, str, Decimal, Decimal]:
    """Instance, model, W and L of one kit device line (X name, four nodes, model, key=value)."""
    words = line.split()
    if len(words) < 6 or words[0][:1] not in ("X", "x") or not KIT_DEVICE.fullmatch(words[5]):
        raise BinError(f"device line not understood: {line.strip()}")
    values: dict[str, Decimal | float] = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in DEVICE_KEYS or key in values:
            raise BinError(f"device line not understood at {word!r}: {line.strip()}")
        try:
            values[key] = size_um(value) if key in ("w", "l", "nf") else spice_number(value)
        except BinError as error:
            raise BinError(f"{error}: {line.strip()}") from error
    if "w" not in values or "l" not in values:
        raise BinError(f"device line without w and l: {line.strip()}")
    # ngspice bins on W without nf unless wnflag is set, so fingers are refused here
    if values.get("nf", Decimal(1)) != 1:
        raise BinError(f"device line with nf is not checked: {line.strip()}")
    return words[0], words[5], values["w"], values["l"]


def check_netlist(kit: kits.Kit, text: str, cell: str, method: str) -> list[Miss]:
    """Every kit device of a cell netlist outside every bin of its model."""
    bins: dict[str, list[Bin]] = {}
    misses = []
    found = 0
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword in (".subckt", ".ends", ".end"):
            continue

        # a capacitor of the split model has no model bin
        if keyword[0] == "c" and re.fullmatch(r"c\S*\s+\S+\s+\S+\s+[0-9.eE+-]+", line, re.I):
            continue
        if keyword[0] != "x":
            raise BinError(f"{cell} {method}: line not understood: {line}")
        device, model, width, length = parse_device(line)
        found += 1
        if model not in bins:
            bins[model] = read_bins(kit, model)
        if table_bin(bins[model], width, length) is None:
            misses.append(Miss(cell, method, device, model, width, length))
    if found == 0:
        raise BinError(f"{cell} {method}: no device line in the netlist")
    return misses
