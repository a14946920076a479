# ---------------------------------------------------------------------------
# spice.py : the point runs in a libngspice worker, the part of the engine that shapes a figure
# ---------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LIBNGSPICE = Path(os.environ.get("NGSPICE_LIBRARY_PATH", "/usr/local/lib/libngspice.so"))
TEMPLATES = Path(__file__).resolve().parents[2] / "templates"

# fixed options and limits
# xmu below 0.5 damps the trapezoidal rule. Undamped, elt_ebufn in split rings at its fast edges (the
# negative drain corrections) and either stalls or moves a settled charge by 2.6 %, where gear agrees
# with xmu 0.45. At xmu 0.49 the capacitance rerun of elt_ebufn A in split still stalls at 10 ps.
OPTIONS = {"reltol": "1e-4", "abstol": "1e-14", "vntol": "1e-7", "seed": "1", "xmu": "0.45"}
MAX_POINTS = 50000          # time points of one transient; inv_4 at 10 ps and its largest load takes 28 000
MAX_EXTENSIONS = 3          # doublings of the stop time before a run fails
MAX_REFINEMENTS = 2         # reruns with a finer step asked for by the measurement
MAX_NUDGES = 1              # reruns 0.1 % longer after ngspice fails on its last step
MAX_INCLUDE_DEPTH = 8       # files included within included files, before a deck is refused
MAX_CIRCUITS = 16           # circuits one worker keeps loaded, about 14 MB each, switched by setcirc
CLEAR_LOADS = 50            # loads after which a worker removes every circuit it holds
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.I | re.M)


class SpiceError(RuntimeError):
    """A simulation that failed or reached a limit."""


_templates: dict[tuple[str, int, int], str] = {}


def render(template: str, folder: Path = TEMPLATES, **fields: object) -> str:
    path = Path(folder) / template
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo not in _templates:
        _templates[memo] = path.read_text()
    text = _templates[memo]
    missing = set(re.findall(r"\{(\w+)\}", text)) - set(fields)
    if missing:
        raise SpiceError(f"template {template}: no value for {sorted(missing)}")
    return re.sub(r"\{(\w+)\}", lambda match: str(fields[match.group(1)]), text)


# ---------------------------------------------------------------------------
# decks as a worker loads them
# ---------------------------------------------------------------------------
# In one libngspice process every .include takes longer than the one before it, across circuits and
# after remcirc: 200 includes of a one-line file took 0.020 s of CPU at the first load and 0.557 s at
# the 30th, while 3,000 .param or .model lines read without an include stayed flat. A point deck reads
# 119 files (the corner section's and the netlist), so a worker loads each circuit with its includes
# written out in place, as ngspice would read them.

INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\b\s*(['\"]?)([^'\"\s]*)\2\s*(.*)$", re.I)
END_LINE = re.compile(r"^\s*\.end\s*$", re.I)
_file_lines: dict[tuple[str, int, int], tuple[list[str], list[str]]] = {}


def _file(path: Path) -> tuple[list[str], list[str]]:
    """The lines of a file that a deck includes and its own include lines, read once per worker while the
    file stays the same."""
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo not in _file_lines:
        lines = path.read_text(errors="replace").splitlines()
        if any(END_LINE.match(line) for line in lines):
            raise SpiceError(f"{path}: an included file with an .end line is not written out")
        _file_lines[memo] = (lines, [line for line in lines if INCLUDE_LINE.match(line)])
    return _file_lines[memo]


def _included(line: str, base: Path, depth: int, reader: Path | None) -> Path | None:
    """The file an include line names, or None for any other line; a line that cannot be written out fails."""
    match = INCLUDE_LINE.match(line)
    if match is None:
        return None
    where = f"{reader}" if reader else "the deck"
    keyword, name, rest = match.group(1).lower(), match.group(3), match.group(4).strip()
    if keyword == "lib":
        raise SpiceError(f"{where}: a .lib line is not written out: {line.strip()}")
    if not name or (rest and not rest.startswith(("*", ";", "$"))):
        raise SpiceError(f"{where}: an include line that names no single file: {line.strip()}")
    if depth > MAX_INCLUDE_DEPTH:
        raise SpiceError(f"{where}: includes nested deeper than {MAX_INCLUDE_DEPTH} files")
    path = Path(name) if Path(name).is_absolute() else base / name
    if not path.is_file():
        raise SpiceError(f"{where} reads a missing file: {path}")
    return path


def _flat_lines(lines: list[str], base: Path, depth: int, reader: Path | None) -> list[str]:
    found = []
    for line in lines:
        path = _included(line, base, depth, reader)
        if path is None:
            found.append(line)
            continue
        found.append(f"* {line.strip()}")
        found.extend(_flat_lines(_file(path)[0], path.parent, depth + 1, path))
    return found


def flat(deck: str, base: Path) -> str:
    """The deck with every .include line replaced by the file's lines, recursively; a relative name is
    read from the folder of the file that names it, and the deck's own from `base`."""
    return "\n".join(_flat_lines(deck.splitlines(), Path(base), 0, None)) + "\n"


def _state_of(lines: list[str], base: Path, depth: int, reader: Path | None, found: list) -> None:
    for line in lines:
        path = _included(line, base, depth, reader)
        if path is not None:
            stat = path.stat()
            found.append((str(path), stat.st_mtime_ns, stat.st_size))
            _state_of(_file(path)[1], path.parent, depth + 1, path, found)


def files_state(deck: str, base: Path) -> tuple:
    """Path, modification time and size of every file that flat() writes out for the deck."""
    found: list = []
    _state_of([line for line in deck.splitlines() if INCLUDE_LINE.match(line)], Path(base), 0, None, found)
    return tuple(found)


def batch(deck: str, folder: Path, name: str, program: str = "ngspice", timeout: float = 600.0) -> str:
    """Run one deck in a separate ngspice process and return what it printed; the deck and its output
    stay in `folder`."""
    if shutil.which(program) is None:
        raise SpiceError(f"{program} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        run = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{program} timed out: {path}") from error
    (folder / f"{name}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SpiceError(f"{program} failed ({run.returncode}): {path}")
    return run.stdout


# ---------------------------------------------------------------------------
# jobs
# ---------------------------------------------------------------------------

@dataclass
class Point:
    label: str
    alters: list[str]          # ngspice commands that set this point on the loaded circuit
    stop: float                # first stop time (s)
    tmax: float                # largest step (s)
    settle: dict               # passed to the measurement
    deck: str = ""             # complete point deck, the cache key's text
    key: str = ""
    circuit: str = ""          # deck that a job of this point loads, where it differs from `deck`

    @property
    def identity(self) -> str:
        """What the point's figures depend on beyond its deck, for the cache key: the circuit that is
        loaded and the alters that set the point on it, its stop, largest step and measurement settings."""
        return json.dumps({"stop": self.stop, "tmax": self.tmax, "settle": self.settle, "alters": self.alters,
                           "circuit": self.circuit}, sort_keys=True)


@dataclass
class Job:
    name: str
    circuit: str               # deck loaded once for every point of the job
    points: list[Point]
    measure: str               # measurement function name in mlp.measure
    probes: list[str] = field(default_factory=list)


# ---------------------------------------------------------------------------
# worker process
# ---------------------------------------------------------------------------

_ngspice = None
_worker_folder: Path | None = None
# circuits loaded in this worker's ngspice, newest first as setcirc numbers them: (text, state of the files
# written out into it, the title it was loaded under)
_held: list[tuple[str, tuple, str]] = []
_current: tuple | None = None       # (text, state) that setcirc last made current, or None when unknown
_loads = 0
CIRCUIT_LISTED = re.compile(r"^\s*(?:Current\s+)?\d+\s", re.M)


def circuit_digest(circuit: str) -> str:
    """A short name of a circuit's text, by which the pool knows what a worker holds."""
    return hashlib.sha1(circuit.encode()).hexdigest()[:16]


def _start_worker(run_root: str, number: int | None = None) -> None:
    global _ngspice, _worker_folder
    from InSpice.Spice.NgSpice.Shared import NgSpiceShared

    if number is None:
        identity = multiprocessing.current_process()._identity
        number = identity[0] if identity else 0
    _worker_folder = Path(run_root) / f"w{number:02d}"
    _worker_folder.mkdir(parents=True, exist_ok=True)
    os.chdir(_worker_folder)
    os.environ["OMP_NUM_THREADS"] = "1"
    _ngspice = NgSpiceShared.new_instance()
    _ngspice.exec_command("set num_threads=1")
    _ngspice.exec_command("set rndseed=1")


def _command(text: str) -> str:
    try:
        reply = _ngspice.exec_command(text)
    except Exception as error:  # InSpice raises on ngspice's own error lines
        raise SpiceError(f"ngspice: {text}: {error}") from error
    return reply or ""


def _vector(name: str) -> np.ndarray:
    from InSpice.Spice.NgSpice.Shared import ffi

    info = _ngspice._ngspice_shared.ngGet_Vec_Info(name.encode())
    if info == ffi.NULL or info.v_length <= 0 or info.v_realdata == ffi.NULL:
        raise SpiceError(f"no vector {name}")
    return np.frombuffer(ffi.buffer(info.v_realdata, info.v_length * 8), dtype=np.float64).copy()


def _load(circuit: str) -> float:
    start = time.perf_counter()
    text = flat(circuit, Path.cwd())
    try:
        _ngspice.load_circuit(text)
    except Exception as error:
        raise SpiceError(f"circuit load: {error}") from error
    elapsed = time.perf_counter() - start
    lines = list(_ngspice._stdout) + list(_ngspice._stderr)
    errors = [line for line in lines if "error" in line.lower() or "could not find" in line.lower()]
    if errors:
        raise SpiceError("circuit load: " + errors[0].strip())
    return elapsed


def _transient(point: Point, probes: list[str], measure) -> tuple[dict, dict]:
    stop = float(f"{point.stop:.6g}")
    tmax = point.tmax
    refinements = 0
    nudges = 0
    stats = {"points": 0, "seconds": 0.0, "extensions": 0, "refinements": 0, "runs": 0, "nudges": 0}
    extension = 0
    while extension <= MAX_EXTENSIONS:
        for alter in point.alters:
            _command(alter)
        start = time.perf_counter()
        try:
            _command(f"tran {stop / 1000:.6g} {stop:.6g} 0 {tmax:.6g}")
        except SpiceError:
            # ngspice 45 can stop with "timestep too small" on the very last step before the
            # stop time; a run 0.1 % longer moves the stop off that step.
            stats["seconds"] += time.perf_counter() - start
            stats["runs"] += 1
            if nudges == MAX_NUDGES:
                raise
            nudges += 1
            stats["nudges"] = nudges
            _command("destroy all")
            stop = float(f"{stop * 1.001:.6g}")
            continue
        stats["seconds"] += time.perf_counter() - start
        stats["runs"] += 1
        waves = {"time": _vector("time")}
        for probe in probes:
            waves[probe] = _vector(probe)
        _command("destroy all")
        count = len(waves["time"])
        stats["points"] += count
        if count > MAX_POINTS:
            raise SpiceError(f"{point.label}: {count} time points, over the limit {MAX_POINTS}")
        if waves["time"][-1] < stop * (1 - 1e-6):
            raise SpiceError(f"{point.label}: transient stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
        result = measure(waves, point.settle)
        if result is None:
            extension += 1
            stats["extensions"] = extension
            stop = float(f"{stop * 2.0:.6g}")
            continue
        finer = result.pop("finer_tmax", None)
        if finer is None:
            stats["tmax"] = tmax
            return result, stats
        if refinements == MAX_REFINEMENTS:
            raise SpiceError(f"{point.label}: output edge still under-resolved after {refinements} finer runs")
        refinements += 1
        stats["refinements"] = refinements
        tmax = float(f"{min(tmax, finer):.4g}")
    raise SpiceError(f"{point.label}: output not settled after {MAX_EXTENSIONS} doublings of the stop time")


def _clear() -> None:
    """Every circuit removed, after a load, a switch or a removal that failed left ngspice's list of
    circuits unknown."""
    global _current
    _held.clear()
    _current = None
    try:
        listed = len(CIRCUIT_LISTED.findall(_command("setcirc")))
    except SpiceError:
        return
    # each removal makes another circuit current, so the listed count removes them all
    for _ in range(listed):
        try:
            _ngspice.remove_circuit()
        except Exception:
            return


def _switch(number: int) -> None:
    """Make held circuit `number` (1 the newest) current; ngspice only warns on a number it lacks, so the
    title it echoes must be the one the circuit was loaded under."""
    title = _held[number - 1][2]
    reply = _command(f"setcirc {number}").strip()
    if reply != title:
        _clear()
        raise SpiceError(f"setcirc {number} gave {reply!r}, not the held circuit {title!r}")


def _drop(number: int) -> None:
    global _current
    _switch(number)
    try:
        _ngspice.remove_circuit()
    except Exception as error:
        _clear()
        raise SpiceError(f"removing held circuit {number}: {error}") from error
    del _held[number - 1]
    _current = None


def _select(circuit: str) -> float:
    """Make the circuit the current one: switched to where this worker holds it with its files unchanged,
    else loaded, the oldest loaded dropped past MAX_CIRCUITS. The seconds of the load, 0 for a switch.
    Each circuit keeps its own devices, options and temperature, and each point sets its sources and load
    by alter."""
    global _current, _loads
    state = files_state(circuit, Path.cwd())
    if (circuit, state) == _current:
        return 0.0
    try:
        for number, (text, held_state, _) in enumerate(_held, start=1):
            if text != circuit:
                continue
            if held_state == state:
                _switch(number)
                _current = (circuit, state)
                return 0.0
            # a file it reads has changed since it was loaded
            _drop(number)
            break
        # With other circuits held, each load takes longer than the last (0.177 s of CPU a load over the
        # first 20 loads, 0.304 s over loads 180 to 200, probe of 2026-12-25), and a worker that removes
        # them all starts afresh.
        if _loads and _loads % CLEAR_LOADS == 0:
            _clear()
        if len(_held) >= MAX_CIRCUITS:
            _drop(len(_held))
    except SpiceError:
        # the list was out of step with ngspice's and is cleared: the circuit is loaded afresh
        pass
    _current = None
    _loads += 1
    title = f"* held circuit {_loads}"
    try:
        seconds = _load(f"{title}\n{circuit}")
    except SpiceError:
        _clear()
        raise
    _held.insert(0, (circuit, state, title))
    _current = (circuit, state)
    return seconds


def run_job(job: Job) -> dict:
    """Run every point of one job on this worker's ngspice; failures are named. A job whose circuit the
    worker holds runs on it, because every point sets its own sources and load by `alter`."""
    from mlp import measure as measures
    from mlp.measure import MeasureError

    function = getattr(measures, job.measure)
    report = {"job": job.name, "worker": _worker_folder.name, "results": {}, "failed": {}, "stats": {},
              "load_seconds": 0.0}
    try:
        report["load_seconds"] = _select(job.circuit)
    except SpiceError as error:
        report["failed"] = {point.label: str(error) for point in job.points}
        report["held"] = [circuit_digest(circuit) for circuit, _, _ in _held]
        return report
    for point in job.points:
        try:
            result, stats = _transient(point, job.probes, function)
            report["results"][point.label] = result
            report["stats"][point.label] = stats
        except (SpiceError, MeasureError) as error:
            report["failed"][point.label] = str(error)
            try:
                _command("destroy all")
            except SpiceError:
                pass
    report["peak_rss_mb"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0
    report["held"] = [circuit_digest(circuit) for circuit, _, _ in _held]
    return report


def load_times(circuits: list[str]) -> list[float]:
    """CPU seconds of this process for each of several circuits loaded in turn in its ngspice (the B1
    test). CPU time, not wall time, so that other processes on the machine do not move the figures."""
    _clear()
    times = []
    for circuit in circuits:
        start = time.process_time()
        _load(circuit)
        times.append(time.process_time() - start)
        _ngspice.remove_circuit()
    return times
