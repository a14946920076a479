# ---------------------------------------------------------------------------
# test_pool.py : one pool of workers over several cells
# ---------------------------------------------------------------------------
import json
import os

import pytest

from mlp import cells, char, cli, kit as kits, liberty, scheduler, spice, store, sweep

PAIRS = (("plain", "sky130_fd_sc_hd__inv_1"), ("eq1", "elt_inv_x1"))
ONE_ROUND = 7                # a budget of the kit's own 7 x 7 index: one sizing round


def _steps(kit, folder, pairs, workers):
    return {f"{name} {method}": sweep.characterise_steps(kit, cells.load(name, kit), method, "tt", folder, workers,
                                                         budget=ONE_ROUND)
            for method, name in pairs}


def _library(kit, datasets):
    header = kits.read_header(kit.liberty("tt"))
    areas = {data["cell"]: liberty.twin_area(kit, "tt", data["twin"]) for data in datasets}
    return liberty.library_text("pool", datasets, header, kits.corner("tt"), areas)


@pytest.fixture(scope="module")
def runs(kit, tmp_path_factory):
    """The two pairs cell by cell, on one pool of 1 worker, and on one pool of 3 in the other order,
    each on its own cache."""
    found = {}
    folder = tmp_path_factory.mktemp("alone") / "build"
    with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 3) as engine:
        found["alone"] = [scheduler.drive(engine, steps) for steps in _steps(kit, folder, PAIRS, 3).values()]
    for label, workers, pairs in (("one", 1, PAIRS), ("three", 3, PAIRS[::-1])):
        folder = tmp_path_factory.mktemp(label) / "build"
        with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), workers) as engine:
            tasks = engine.drive(_steps(kit, folder, pairs, workers))
        assert all(task.error is None for task in tasks.values()), label
        values = [task.value for task in tasks.values()]
        found[label] = values if pairs == PAIRS else values[::-1]
    return found


def test_the_pool_writes_what_a_cell_by_cell_run_writes(kit, runs):
    expected = _library(kit, runs["alone"])
    for label in ("one", "three"):
        assert _library(kit, runs[label]) == expected, label
        for alone, pooled in zip(runs["alone"], runs[label]):
            assert json.dumps(alone, sort_keys=True) == json.dumps(pooled, sort_keys=True), label


# ---------------------------------------------------------------------------
# failures
# ---------------------------------------------------------------------------

def _inv1_points(kit, folder, count):
    cell = cells.load("sky130_fd_sc_hd__inv_1", kit)
    bench, grid, key = char.prepare(kit, cell, "plain", "tt", folder)
    jobs, _ = char.build_jobs(bench, grid, key, 1)
    job = jobs[0]
    return spice.Job(job.name, job.circuit, job.points[:count], job.measure, job.probes)


def test_a_failed_point_fails_its_own_task_alone(kit, tmp_path):
    folder = tmp_path / "build"
    good = _inv1_points(kit, folder, 1)
    broken = spice.Job("broken", good.circuit.replace(".include", ".include /nonexistent/", 1),
                       [spice.Point("rise:0:0", [], 1e-9, 1e-11, {}, key="broken-point")], "arc", good.probes)

    def steps(job, what):
        results = yield from char.request([job], what)
        return len(results)

    with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2) as engine:
        tasks = engine.drive({"good": steps(good, "good"), "broken": steps(broken, "broken")})
    assert tasks["good"].error is None and tasks["good"].value == 1
    assert isinstance(tasks["broken"].error, char.CharError)
    assert "broken rise:0:0" in str(tasks["broken"].error)


def test_a_worker_that_dies_fails_its_points_and_the_run_goes_on(kit, tmp_path, monkeypatch):
    folder = tmp_path / "build"
    good = _inv1_points(kit, folder, 2)
    dying = spice.Job("dying", good.circuit, [spice.Point("rise:0:0", [], 1e-9, 1e-11, {}, key="dying-point")],
                      "arc", good.probes)
    real = spice.run_job

    # workers are forked from this process, so they run the patched function
    def run_job(job):
        if job.name == "dying":
            os._exit(3)
        return real(job)

    monkeypatch.setattr(spice, "run_job", run_job)
    with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 1) as engine:
        tasks = engine.drive({"dying": _once([dying]), "good": _once([good])})
        again = engine.run([good])
    results, failed = tasks["dying"].value
    assert results == {} and "exit code 3" in failed["dying-point"]
    assert tasks["good"].value[1] == {} and len(tasks["good"].value[0]) == len(good.points)
    assert again[1] == {} and len(again[0]) == len(good.points)


def _once(jobs):
    found = yield jobs
    return found


def test_char_lists_the_failed_cell_writes_the_other_and_exits_1(kit, build, monkeypatch, capsys):
    real = sweep.characterise_steps

    def steps(kit, cell, method, corner_name, folder, workers=1, budget=sweep.BUDGET, progress=None, index=None):
        if cell.name == "elt_nand2":
            job = spice.Job("elt_nand2/eq1/broken", "* no circuit\n.include /nonexistent.sp\n.end\n",
                            [spice.Point("rise:0:0", [], 1e-9, 1e-11, {}, key="nand2-broken")], "arc", [])
            yield from char.request([job], "elt_nand2 eq1 tt")
        return (yield from real(kit, cell, method, corner_name, folder, workers, ONE_ROUND, progress))

    monkeypatch.setattr(sweep, "characterise_steps", steps)
    code = cli.main(["char", "--method", "eq1", "--cell", "elt_inv_x1", "--cell", "elt_nand2", "--jobs", "2"])
    out = capsys.readouterr().out
    assert code == 1
    assert "FAILED elt_nand2 eq1: characterisation failed: elt_nand2 eq1 tt: 1 failed runs" in out
    assert "elt_nand2/eq1/broken rise:0:0" in out
    assert char.measurement_path(build, "tt", "eq1", "elt_inv_x1").is_file()
    assert not char.measurement_path(build, "tt", "eq1", "elt_nand2").exists()
    # one sizing round leaves elt_inv_x1 out of the method's library, so its own file is the one written
    assert (liberty.cell_file(build / "libs", "tt", "eq1", "elt_inv_x1")).is_file()
    assert not (liberty.cell_file(build / "libs", "tt", "eq1", "elt_nand2")).exists()


# ---------------------------------------------------------------------------
# a loaded circuit serves the next job
# ---------------------------------------------------------------------------

def test_points_on_a_reused_circuit_equal_fresh_loads_in_either_order(kit, tmp_path):
    folder = tmp_path / "build"
    job = _inv1_points(kit, folder, 6)
    fresh = [spice.Job(f"fresh/{index}", point.deck, [point], job.measure, job.probes)
             for index, point in enumerate(job.points)]
    reused = [spice.Job("forward", job.circuit, job.points, job.measure, job.probes),
              spice.Job("backward", job.circuit, job.points[::-1], job.measure, job.probes)]
    found = []
    for label, jobs in (("fresh", fresh), ("forward", reused[:1]), ("backward", reused[1:])):
        with scheduler.Engine(folder / f"run-{label}", store.Cache(folder / f"cache-{label}"), 1) as engine:
            results, failed = engine.run(jobs)
        assert failed == {} and len(results) == 6, label
        found.append(json.dumps(results, sort_keys=True))
    assert found[0] == found[1] == found[2]


def test_a_task_after_another_starts_once_that_one_has_ended(kit, tmp_path):
    folder = tmp_path / "build"
    good = _inv1_points(kit, folder, 2)
    ended = []

    def twin():
        found = yield [good]
        return len(found[0])

    def elt():
        # started only once the twin's task has ended, as a three-state cell's disable check needs
        assert ended == ["twin"]
        return "started after"
        yield

    with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2) as engine:
        tasks = engine.drive({"elt": elt(), "twin": twin()}, after={"elt": ["twin"]},
                             finished=lambda name, task: ended.append(name))
    assert tasks["twin"].value == 2
    assert tasks["elt"].error is None and tasks["elt"].value == "started after"
    assert ended == ["twin", "elt"]


def test_several_tasks_after_one_that_end_at_once_each_run_once(kit, tmp_path):
    """Waiting tasks served whole from the cache end inside their own start; each runs once, none is lost."""
    folder = tmp_path / "build"
    good = _inv1_points(kit, folder, 2)
    started = []

    def twin():
        found = yield [good]
        return len(found[0])

    def elt(name):
        started.append(name)
        return name
        yield

    names = [f"elt_{number}" for number in range(4)]
    with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2) as engine:
        for _ in range(2):      # the second drive finds the twin's points in the cache
            started.clear()
            tasks = engine.drive({"twin": twin()} | {name: elt(name) for name in names},
                                 after={name: ["twin"] for name in names})
            assert all(tasks[name].error is None and tasks[name].value == name for name in names)
            assert sorted(started) == names


def test_a_task_after_one_that_failed_does_not_start_and_names_it(kit, tmp_path):
    """A waiting task whose task failed ends unstarted, with an error that names the failed task."""
    folder = tmp_path / "build"
    started = []

    def twin():
        raise RuntimeError("no points")
        yield

    def elt():
        started.append("elt")
        return "ran"
        yield

    def other():
        return "ran"
        yield

    with scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 1) as engine:
        tasks = engine.drive({"twin": twin(), "elt": elt(), "other": other()}, after={"elt": ["twin"]})
    assert started == []
    assert "not started, because twin failed: no points" in str(tasks["elt"].error)
    assert tasks["other"].error is None and tasks["other"].value == "ran"
