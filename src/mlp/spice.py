# ---------------------------------------------------------------------------
# spice.py : libngspice workers, point runs and the result cache
# ---------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import heapq
import json
import multiprocessing
import multiprocessing.connection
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
LOADS_PER_WORKER = 10       # circuit loads before a worker is replaced; in one libngspice process each
                            # load takes longer than the last (elt_nand2: 0.36 s first, 1.3 s at the 20th,
                            # 3.5 s at the 40th)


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
    circuit: str = ""          # deck that a job of this point loads, where it differs from `deck`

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
            self.jobs.setdefault(name, Job(name, point.circuit or point.deck, [], "arc", probes)).points.append(point)
        return point.key


# ---------------------------------------------------------------------------
# worker process
# ---------------------------------------------------------------------------

_ngspice = None
_worker_folder: Path | None = None
_loaded: str | None = None          # circuit text now loaded in this worker's ngspice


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
    """Run every point of one job on this worker's ngspice; failures are named. A job whose circuit is
    the one already loaded runs on it, because every point sets its own sources and load by `alter`."""
    global _loaded
    from mlp import measure as measures
    from mlp.measure import MeasureError

    function = getattr(measures, job.measure)
    report = {"job": job.name, "worker": _worker_folder.name, "results": {}, "failed": {}, "stats": {},
              "load_seconds": 0.0}
    if job.circuit != _loaded:
        if _loaded is not None:
            _loaded = None
            try:
                _ngspice.remove_circuit()
            except Exception:
                pass
        try:
            report["load_seconds"] = _load(job.circuit)
        except SpiceError as error:
            report["failed"] = {point.label: str(error) for point in job.points}
            return report
        _loaded = job.circuit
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
    return report


def _serve(connection, run_root: str, number: int) -> None:
    """A worker's loop: jobs in, reports out, until it is sent None."""
    _start_worker(run_root, number)
    while True:
        job = connection.recv()
        if job is None:
            break
        try:
            report = run_job(job)
        except Exception as error:  # a fault in the measurement code fails the job, never the worker
            report = {"job": job.name, "worker": _worker_folder.name, "results": {}, "stats": {},
                      "failed": {point.label: f"worker error: {error!r}" for point in job.points}}
        connection.send(report)


def load_times(circuits: list[str]) -> list[float]:
    """CPU seconds of this process for each of several circuits loaded in turn in its ngspice (the B1
    test). CPU time, not wall time, so that other processes on the machine do not move the figures."""
    times = []
    for circuit in circuits:
        start = time.process_time()
        _load(circuit)
        times.append(time.process_time() - start)
        _ngspice.remove_circuit()
    return times


# ---------------------------------------------------------------------------
# pool
# ---------------------------------------------------------------------------

class Task:
    """One caller's requests on the pool: a generator that yields lists of jobs and is sent back
    (results, failures) by point key for each, until it returns its value."""

    def __init__(self, name: str, steps):
        self.name = name
        self.steps = steps
        self.rank = 0
        self.waiting = 0              # jobs of the current request still on the pool
        self.results: dict[str, dict] = {}
        self.failed: dict[str, str] = {}
        self.reports: list[dict] = []
        self.done = False
        self.value = None
        self.error: BaseException | None = None


@dataclass
class _Worker:
    number: int
    process: object
    connection: object
    circuit: str | None = None        # the circuit its ngspice holds, as far as this side knows
    job: tuple | None = None          # (task, job) it runs
    loads: int = 0


def drive(engine, steps):
    """One task's requests run one after another on an engine, its value returned; an engine with
    only `run` serves too."""
    try:
        jobs = next(steps)
    except StopIteration as stop:
        return stop.value
    while True:
        found = engine.run(jobs)
        try:
            jobs = steps.send(found)
        except StopIteration as stop:
            return stop.value


class Engine:
    """One set of worker processes for every request of a run. Jobs wait in one queue, ordered by
    their task's rank; a worker that is free takes a queued job on the circuit it holds before any
    other, so that the circuit is not loaded again."""

    PROGRESS_JOBS = 200             # a progress line every this many finished jobs

    def __init__(self, run_root: Path, cache: Cache, jobs: int | None = None):
        self.run_root = Path(run_root)
        self.cache = cache
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.stats: list[dict] = []
        self._workers: list[_Worker] = []
        self._retired: list[_Worker] = []
        self._context = multiprocessing.get_context("fork")

    # -----------------------------------------------------------------------
    # workers
    # -----------------------------------------------------------------------

    def _start(self, number: int) -> _Worker:
        parent, child = self._context.Pipe()
        process = self._context.Process(target=_serve, args=(child, str(self.run_root), number), daemon=True)
        process.start()
        child.close()
        return _Worker(number, process, parent)

    def _ensure_workers(self, count: int) -> None:
        while len(self._workers) < min(self.jobs, max(count, 1)):
            self._workers.append(self._start(len(self._workers) + 1))

    def close(self) -> None:
        for worker in self._retired:
            worker.process.join()
            worker.connection.close()
        self._retired = []
        for worker in self._workers:
            try:
                worker.connection.send(None)
            except (OSError, BrokenPipeError):
                pass
        for worker in self._workers:
            worker.process.join(timeout=10)
            if worker.process.is_alive():
                worker.process.terminate()
                worker.process.join()
            worker.connection.close()
        self._workers = []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # -----------------------------------------------------------------------
    # reports
    # -----------------------------------------------------------------------

    def summary(self, reports: list[dict] | None = None) -> str:
        """Load times, milliseconds per transient, points per second and memory of the runs given,
        by default every run so far."""
        reports = self.stats if reports is None else reports
        if not reports:
            return "no runs (every point from the cache)"
        loads = [report["load_seconds"] for report in reports if report.get("load_seconds")]
        per_point = [stat["seconds"] for report in reports for stat in report["stats"].values()]
        busy: dict[str, float] = {}
        counts: dict[str, int] = {}
        for report in reports:
            worker = report["worker"]
            busy[worker] = busy.get(worker, 0.0) + report.get("load_seconds", 0.0) + sum(
                stat["seconds"] for stat in report["stats"].values())
            counts[worker] = counts.get(worker, 0) + len(report["stats"])
        rates = [counts[worker] / busy[worker] for worker in busy if busy[worker] > 0]
        memory = max(report.get("peak_rss_mb", 0.0) for report in reports)
        extended = sum(1 for report in reports for stat in report["stats"].values() if stat["extensions"])
        runs = sum(stat["runs"] for report in reports for stat in report["stats"].values())
        if not per_point:
            return f"{len(reports)} jobs, no point measured"
        load_text = (f"{len(loads)} loads of {len(reports)} jobs, {min(loads):.3f} to {max(loads):.3f} s"
                     if loads else f"no load in {len(reports)} jobs")
        return (f"{len(per_point)} points in {runs} transients ({extended} points run longer); {load_text}; "
                f"{1e3 * sum(per_point) / len(per_point):.1f} ms mean, {1e3 * max(per_point):.1f} ms worst "
                f"per point; {min(rates):.0f} to {max(rates):.0f} transients/s per worker; "
                f"peak memory {memory:.0f} MB per worker")

    @staticmethod
    def busy(reports: list[dict]) -> tuple[int, float]:
        """Points simulated and busy seconds (loads and transients) of the reports given."""
        points = sum(len(report["stats"]) for report in reports)
        seconds = sum(report.get("load_seconds", 0.0) + sum(stat["seconds"] for stat in report["stats"].values())
                      for report in reports)
        return points, seconds

    # -----------------------------------------------------------------------
    # scheduling
    # -----------------------------------------------------------------------

    def run(self, jobs: list[Job], progress=None) -> tuple[dict, dict]:
        """Results and failures by point key; cached points are not simulated."""
        def once():
            found = yield jobs
            return found

        task = self.drive({"run": once()}, progress)["run"]
        if task.error is not None:
            raise task.error
        return task.value

    def drive(self, steps: dict, progress=None, after: dict | None = None, finished=None) -> dict[str, Task]:
        """Every task's requests on one set of workers, each task advanced as soon as its own request
        is back. A task that raises ends alone, with its error kept; the others go on. Tasks are
        ranked by the points of their first request, largest first, so that the longest run starts
        first. A task named in `after` starts once the tasks it lists have ended, ahead of the others;
        `finished(name, task)` is called as each task ends."""
        tasks = {name: Task(name, generator) for name, generator in steps.items()}
        held = {name: list(names) for name, names in (after or {}).items() if name in tasks and names}
        queue: list[tuple[int, int]] = []
        by_circuit: dict[str, list[tuple[int, int]]] = {}
        queued: dict[int, tuple[Task, Job]] = {}
        sequence = 0
        started = time.perf_counter()
        counts = {"asked": 0, "done": 0, "reports": 0}

        def advance(task: Task, sent) -> list[Job] | None:
            """The task's next request, or None once it has ended."""
            try:
                return task.steps.send(sent) if sent is not None else next(task.steps)
            except StopIteration as stop:
                task.done, task.value = True, stop.value
            except Exception as error:  # the caller decides which errors fail a task and which a run
                task.done, task.error = True, error
            ended(task)
            return None

        def ended(task: Task) -> None:
            if finished:
                finished(task.name, task)
            for name in [name for name, names in held.items() if all(tasks[other].done for other in names)]:
                # a task served whole from the cache ends inside submit, which releases its own waiters
                # first, so a name of this list may already be gone
                if held.pop(name, None) is None:
                    continue
                failed = [other for other in (after or {})[name] if tasks[other].error is not None]
                if failed:
                    waiting = tasks[name]
                    waiting.done = True
                    waiting.error = RuntimeError(f"{name}: not started, because {failed[0]} failed: "
                                                 f"{tasks[failed[0]].error}")
                    ended(waiting)
                    continue
                tasks[name].rank = -1
                submit(tasks[name], advance(tasks[name], None))

        def submit(task: Task, jobs: list[Job] | None) -> None:
            """Queue a request's uncached points; a request served whole from the cache is answered
            at once."""
            nonlocal sequence
            while jobs is not None:
                task.results, task.failed = {}, {}
                for job in jobs:
                    todo = []
                    for point in job.points:
                        hit = self.cache.get(point.key)
                        if hit is not None:
                            task.results[point.key] = hit
                        else:
                            todo.append(point)
                    if todo:
                        sequence += 1
                        entry = (task.rank, sequence)
                        heapq.heappush(queue, entry)
                        heapq.heappush(by_circuit.setdefault(job.circuit, []), entry)
                        queued[sequence] = (task, Job(job.name, job.circuit, todo, job.measure, job.probes))
                        task.waiting += 1
                        counts["asked"] += len(todo)
                if task.waiting:
                    return
                jobs = advance(task, (task.results, task.failed))

        def take(worker: _Worker) -> tuple[Task, Job] | None:
            held = by_circuit.get(worker.circuit) if worker.circuit is not None else None
            for heap in ([held] if held else []) + [queue]:
                while heap:
                    _, number = heapq.heappop(heap)
                    if number in queued:
                        return queued.pop(number)
            return None

        # first requests, then the ranks
        first = {}
        for task in [task for task in tasks.values() if task.name not in held]:
            first[task.name] = advance(task, None)
        order = sorted((task for task in tasks.values() if task.name in first),
                       key=lambda task: -sum(len(job.points) for job in first[task.name] or []))
        for rank, task in enumerate(order):
            task.rank = rank
        for task in order:
            submit(task, first[task.name])

        while queued or any(worker.job for worker in self._workers):
            self._ensure_workers(len(queued) + sum(1 for worker in self._workers if worker.job))
            for worker in self._workers:
                if worker.job is None and queued:
                    found = take(worker)
                    if found is None:
                        break
                    worker.job = found
                    worker.circuit = found[1].circuit
                    worker.connection.send(found[1])
            busy = [worker for worker in self._workers if worker.job]
            ready = multiprocessing.connection.wait([worker.connection for worker in busy]
                                                    + [worker.process.sentinel for worker in busy])
            for worker in busy:
                if worker.connection not in ready and worker.process.sentinel not in ready:
                    continue
                task, job = worker.job
                report = None
                try:
                    if worker.connection.poll():
                        report = worker.connection.recv()
                except (EOFError, OSError):
                    report = None
                if report is None:
                    if worker.process.is_alive():
                        continue
                    report = self._lost(worker, job)
                worker.job = None
                if report.get("load_seconds"):
                    worker.loads += 1
                    if worker.loads >= LOADS_PER_WORKER:
                        self._replace(worker)
                self._deliver(task, job, report)
                counts["done"] += len(job.points)
                counts["reports"] += 1
                task.waiting -= 1
                if task.waiting == 0:
                    submit(task, advance(task, (task.results, task.failed)))
                if progress and (counts["reports"] % self.PROGRESS_JOBS == 0 or task.done):
                    flight = sorted({entry[0].name for entry in queued.values()}
                                    | {other.job[0].name for other in self._workers if other.job})
                    progress(f"points {counts['done']}/{counts['asked']} simulated, "
                             f"{sum(len(item.failed) for item in tasks.values())} failed, "
                             f"elapsed {time.perf_counter() - started:.1f} s; "
                             f"{sum(item.done for item in tasks.values())}/{len(tasks)} done"
                             + (f"; in flight: {', '.join(flight)}" if flight else ""))
        return tasks

    def _replace(self, worker: _Worker) -> None:
        """A fresh worker in place of one that has loaded LOADS_PER_WORKER circuits."""
        worker.connection.send(None)
        for old in list(self._retired):
            old.process.join(timeout=0)
            if old.process.exitcode is not None:
                old.connection.close()
                self._retired.remove(old)
        self._retired.append(worker)
        self._workers[self._workers.index(worker)] = self._start(worker.number)

    def _lost(self, worker: _Worker, job: Job) -> dict:
        """A report that fails every point of a worker that died, and a new worker in its place."""
        code = worker.process.exitcode
        worker.connection.close()
        replacement = self._start(worker.number)
        index = self._workers.index(worker)
        self._workers[index] = replacement
        reason = f"worker w{worker.number:02d} ended with exit code {code} while running the job"
        return {"job": job.name, "worker": f"w{worker.number:02d}", "results": {}, "stats": {},
                "failed": {point.label: reason for point in job.points}}

    def _deliver(self, task: Task, job: Job, report: dict) -> None:
        by_label = {point.label: point for point in job.points}
        for label, result in report["results"].items():
            key = by_label[label].key
            self.cache.put(key, result)
            task.results[key] = result
        for label, reason in report["failed"].items():
            task.failed[by_label[label].key] = f"{job.name} {label}: {reason}"
        self.stats.append(report)
        task.reports.append(report)
