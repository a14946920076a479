# ---------------------------------------------------------------------------
# scheduler.py : the pool of libngspice worker processes and the order of its jobs
# ---------------------------------------------------------------------------
# Outside the cache key: a change here moves when and where a point runs, never its figures.
from __future__ import annotations

import heapq
import multiprocessing
import multiprocessing.connection
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from mlp import spice
from mlp.spice import Job
from mlp.store import Cache


def _serve(connection, run_root: str, number: int) -> None:
    """A worker's loop: jobs in, reports out, until it is sent None."""
    spice._start_worker(run_root, number)
    while True:
        job = connection.recv()
        if job is None:
            break
        try:
            report = spice.run_job(job)
        except Exception as error:  # a fault in the measurement code fails the job, never the worker
            report = {"job": job.name, "worker": spice._worker_folder.name, "results": {}, "stats": {},
                      "failed": {point.label: f"worker error: {error!r}" for point in job.points}}
        connection.send(report)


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
    held: set[str] = field(default_factory=set)   # digests of the circuits its ngspice holds, from its last report
    job: tuple | None = None          # (task, job) it runs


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
    their task's rank; a worker that is free takes a queued job on a circuit it holds (spice.MAX_CIRCUITS
    of them) before any other, the first by rank among those, so that the circuit is not loaded again."""

    PROGRESS_JOBS = 200             # a progress line every this many finished jobs

    def __init__(self, run_root: Path, cache: Cache, jobs: int | None = None):
        self.run_root = Path(run_root)
        self.cache = cache
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.stats: list[dict] = []
        self._workers: list[_Worker] = []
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
        finer = sum(stat["refinements"] for report in reports for stat in report["stats"].values())
        if not per_point:
            return f"{len(reports)} jobs, no point measured"
        load_text = (f"{len(loads)} loads of {len(reports)} jobs, {min(loads):.3f} to {max(loads):.3f} s"
                     if loads else f"no load in {len(reports)} jobs")
        return (f"{len(per_point)} points in {runs} transients ({finer} reruns at a finer step, {extended} points "
                f"run longer); {load_text}; "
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
        by_circuit: dict[str, list[tuple[int, int]]] = {}     # by the circuit's digest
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
                        heapq.heappush(by_circuit.setdefault(spice.circuit_digest(job.circuit), []), entry)
                        queued[sequence] = (task, Job(job.name, job.circuit, todo, job.measure, job.probes))
                        task.waiting += 1
                        counts["asked"] += len(todo)
                if task.waiting:
                    return
                jobs = advance(task, (task.results, task.failed))

        def take(worker: _Worker) -> tuple[Task, Job] | None:
            held = []
            for digest in worker.held:
                heap = by_circuit.get(digest)
                while heap and heap[0][1] not in queued:
                    heapq.heappop(heap)
                if heap:
                    held.append(heap)
            for heap in sorted(held, key=lambda heap: heap[0]) + [queue]:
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
                    worker.held.add(spice.circuit_digest(found[1].circuit))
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
                worker.held = set(report.get("held", ()))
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
