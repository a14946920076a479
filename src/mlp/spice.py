# ---------------------------------------------------------------------------
# spice.py : libngspice workers, point runs and the result cache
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
# xmu below 0.5 damps the trapezoidal rule: undamped, elt_ebufn in split rings at its fast edges (the
# negative drain corrections) and either stalls or moves a settled charge by 2.6 %, where gear agrees with xmu 0.49
OPTIONS = {"reltol": "1e-4", "abstol": "1e-14", "vntol": "1e-7", "seed": "1", "xmu": "0.49"}
MAX_POINTS = 50000          # time points of one transient; inv_4 at 10 ps and its largest load takes 28 000
MAX_EXTENSIONS = 3          # doublings of the stop time before a run fails
MAX_REFINEMENTS = 2         # reruns with a finer step asked for by the measurement
MAX_NUDGES = 1              # reruns 0.1 % longer after ngspice fails on its last step


class SpiceError(RuntimeError):
    """A simulation that failed or reached a limit."""


def render(template: str, folder: Path = TEMPLATES, **fields: object) -> str:
    text = (Path(folder) / template).read_text()
    missing = set(re.findall(r"\{(\w+)\}", text)) - set(fields)
    if missing:
        raise SpiceError(f"template {template}: no value for {sorted(missing)}")
    return re.sub(r"\{(\w+)\}", lambda match: str(fields[match.group(1)]), text)


# ---------------------------------------------------------------------------
# cache key
# ---------------------------------------------------------------------------

_file_digests: dict[tuple[str, int, int], str] = {}
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.I | re.M)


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


def _file_digest(path: Path) -> str:
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo not in _file_digests:
        _file_digests[memo] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[memo]


_file_children: dict[tuple[str, str], list[str]] = {}


def _children(path: Path) -> list[str]:
    memo = (str(path), _file_digest(path))
    if memo not in _file_children:
        _file_children[memo] = INCLUDE.findall(path.read_text(errors="replace"))
    return _file_children[memo]


_closures: dict[tuple[str, str], list[Path]] = {}
_open_files: set[Path] = set()


_resolved: dict[tuple[str, str], Path] = {}


def _resolve(name: str, base: Path, reader: Path | None) -> Path:
    memo = (name, str(base))
    if memo not in _resolved:
        path = (Path(name) if Path(name).is_absolute() else base / name).resolve()
        if not path.is_file():
            where = f"{reader} reads" if reader else "deck reads"
            raise SpiceError(f"{where} a missing file: {path}")
        _resolved[memo] = path
    return _resolved[memo]


def _closure(path: Path) -> list[Path]:
    """The file and every file it reads, in order, each once."""
    memo = (str(path), _file_digest(path))
    if memo not in _closures:
        if path in _open_files:
            raise SpiceError(f"{path} includes itself")
        _open_files.add(path)
        try:
            found = {path: None}
            for name in _children(path):
                found.update(dict.fromkeys(_closure(_resolve(name, path.parent, path))))
        finally:
            _open_files.discard(path)
        _closures[memo] = list(found)
    return _closures[memo]


def included_files(text: str, base: Path) -> list[Path]:
    """Every file a deck reads, followed through .include and .lib recursively."""
    found: dict[Path, None] = {}
    for name in INCLUDE.findall(text):
        found.update(dict.fromkeys(_closure(_resolve(name, base, None))))
    return list(found)


def engine_digest(measure_sources: list[Path], header_key: str) -> str:
    digest = hashlib.sha256()
    if not LIBNGSPICE.is_file():
        raise SpiceError(f"libngspice not found at {LIBNGSPICE}")
    digest.update(_file_digest(LIBNGSPICE).encode())
    for source in measure_sources:
        digest.update(_file_digest(source).encode())
    digest.update(header_key.encode())
    return digest.hexdigest()


def point_key(deck: str, base: Path, engine: str, identity: str = "") -> str:
    """The cache key of one point: its deck, every file the deck reads, the engine and `identity`
    (a Point's stop, largest step and measurement settings)."""
    digest = hashlib.sha256(deck.encode())
    digest.update(identity.encode())
    for path in included_files(deck, base):
        digest.update(str(path).encode())
        digest.update(_file_digest(path).encode())
    digest.update(engine.encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self._path(key)
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def put(self, key: str, result: dict) -> None:
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.tmp")
        partial.write_text(json.dumps(result))
        partial.replace(path)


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

    @property
    def identity(self) -> str:
        """What the point's figures depend on beyond its deck, for the cache key."""
        return json.dumps({"stop": self.stop, "tmax": self.tmax, "settle": self.settle}, sort_keys=True)


@dataclass
class Job:
    name: str
    circuit: str               # deck loaded once for every point of the job
    points: list[Point]
    measure: str               # measurement function name in mlp.measure
    probes: list[str] = field(default_factory=list)


class Requests:
    """Points gathered into jobs by name; a point asked for again under any name runs once."""

    def __init__(self, base: Path, engine: str):
        self.base = base
        self.engine = engine
        self.jobs: dict[str, Job] = {}
        self.asked: set[str] = set()

    def ask(self, name: str, point: Point, probes: list[str]) -> str:
        point.key = point_key(point.deck, self.base, self.engine, point.identity)
        if point.key not in self.asked:
            self.asked.add(point.key)
            self.jobs.setdefault(name, Job(name, point.deck, [], "arc", probes)).points.append(point)
        return point.key


# ---------------------------------------------------------------------------
# worker process
# ---------------------------------------------------------------------------

_ngspice = None
_worker_folder: Path | None = None


def _start_worker(run_root: str) -> None:
    global _ngspice, _worker_folder
    from InSpice.Spice.NgSpice.Shared import NgSpiceShared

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
    try:
        _ngspice.load_circuit(circuit)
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
            return result, stats
        if refinements == MAX_REFINEMENTS:
            raise SpiceError(f"{point.label}: output edge still under-resolved after {refinements} finer runs")
        refinements += 1
        stats["refinements"] = refinements
        tmax = float(f"{min(tmax, finer):.4g}")
    raise SpiceError(f"{point.label}: output not settled after {MAX_EXTENSIONS} doublings of the stop time")


def run_job(job: Job) -> dict:
    """Run every point of one job on this worker's ngspice; failures are named."""
    from mlp import measure as measures
    from mlp.measure import MeasureError

    function = getattr(measures, job.measure)
    report = {"job": job.name, "worker": _worker_folder.name, "results": {}, "failed": {}, "stats": {}}
    try:
        report["load_seconds"] = _load(job.circuit)
    except SpiceError as error:
        report["failed"] = {point.label: str(error) for point in job.points}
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
    try:
        _ngspice.remove_circuit()
    except Exception:
        pass
    report["peak_rss_mb"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0
    return report


def load_times(circuits: list[str]) -> list[float]:
    """Load several circuits in turn in this process's ngspice (the B1 test)."""
    times = []
    for circuit in circuits:
        times.append(_load(circuit))
        _ngspice.remove_circuit()
    return times


# ---------------------------------------------------------------------------
# pool
# ---------------------------------------------------------------------------

class Engine:
    def __init__(self, run_root: Path, cache: Cache, jobs: int | None = None):
        self.run_root = Path(run_root)
        self.cache = cache
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.stats: list[dict] = []

    def summary(self) -> str:
        """Load times, milliseconds per transient, points per second and memory of the runs so far."""
        if not self.stats:
            return "no runs (every point from the cache)"
        loads = [report["load_seconds"] for report in self.stats if "load_seconds" in report]
        per_point = [stat["seconds"] for report in self.stats for stat in report["stats"].values()]
        busy: dict[str, float] = {}
        counts: dict[str, int] = {}
        for report in self.stats:
            worker = report["worker"]
            busy[worker] = busy.get(worker, 0.0) + report.get("load_seconds", 0.0) + sum(
                stat["seconds"] for stat in report["stats"].values())
            counts[worker] = counts.get(worker, 0) + len(report["stats"])
        rates = [counts[worker] / busy[worker] for worker in busy if busy[worker] > 0]
        memory = max(report.get("peak_rss_mb", 0.0) for report in self.stats)
        extended = sum(1 for report in self.stats for stat in report["stats"].values() if stat["extensions"])
        runs = sum(stat["runs"] for report in self.stats for stat in report["stats"].values())
        return (f"{len(per_point)} points in {runs} transients ({extended} points run longer); "
                f"load {min(loads):.3f} to {max(loads):.3f} s; "
                f"{1e3 * sum(per_point) / len(per_point):.1f} ms mean, {1e3 * max(per_point):.1f} ms worst "
                f"per point; {min(rates):.0f} to {max(rates):.0f} transients/s per worker; "
                f"peak memory {memory:.0f} MB per worker")

    def run(self, jobs: list[Job], progress=None) -> tuple[dict, dict]:
        """Results and failures by point key; cached points are not simulated."""
        results: dict[str, dict] = {}
        failed: dict[str, str] = {}
        pending: list[Job] = []
        for job in jobs:
            todo = []
            for point in job.points:
                hit = self.cache.get(point.key)
                if hit is not None:
                    results[point.key] = hit
                else:
                    todo.append(point)
            if todo:
                pending.append(Job(job.name, job.circuit, todo, job.measure, job.probes))
        if not pending:
            return results, failed

        total = sum(len(job.points) for job in pending)
        done = 0
        started = time.perf_counter()
        context = multiprocessing.get_context("fork")
        with context.Pool(min(self.jobs, len(pending)), initializer=_start_worker,
                          initargs=(str(self.run_root),), maxtasksperchild=None) as pool:
            for report in pool.imap_unordered(run_job, pending):
                job = next(job for job in pending if job.name == report["job"])
                by_label = {point.label: point for point in job.points}
                for label, result in report["results"].items():
                    key = by_label[label].key
                    self.cache.put(key, result)
                    results[key] = result
                for label, reason in report["failed"].items():
                    failed[by_label[label].key] = f"{job.name} {label}: {reason}"
                self.stats.append(report)
                done += len(job.points)
                if progress:
                    progress(f"points {done}/{total}, failed {len(failed)}, "
                             f"elapsed {time.perf_counter() - started:.1f} s")
        return results, failed
