# ---------------------------------------------------------------------------
# test_held_circuits.py : circuits a worker keeps loaded and switches by setcirc
# ---------------------------------------------------------------------------
import dataclasses
import json
import multiprocessing

from mlp import cells, char, scheduler, spice, store

BENCHES = (("sky130_fd_sc_hd__inv_1", "plain"), ("elt_inv_x1", "eq1"))


def _jobs(kit, folder):
    """inv_1 plain, elt_inv_x1 eq1 and inv_1 plain at 100 C: three circuits, two points each."""
    found = []
    for name, method in BENCHES:
        cell = cells.load(name, kit)
        bench, grid, key = char.prepare(kit, cell, method, "tt", folder)
        job = char.build_jobs(bench, grid, key, 1)[0][0]
        found.append(dataclasses.replace(job, name=f"{name}/{method}", points=job.points[:2]))
    hot = found[0].circuit.replace(".temp 25.0\n", ".temp 100\n")
    assert hot != found[0].circuit
    found.append(dataclasses.replace(found[0], name="inv_1/hot", circuit=hot))
    return found


def _run_in_order(jobs, limit):
    """In a worker: the jobs run one after another, with `limit` circuits held."""
    spice.MAX_CIRCUITS = limit
    return [spice.run_job(job) for job in jobs]


def _worker(tmp_path, jobs, limit):
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / f"run{limit}"),)) as pool:
        return pool.apply(_run_in_order, (jobs, limit))


def _results(report):
    return json.dumps(report["results"], sort_keys=True)


def test_held_circuits_give_the_results_of_fresh_loads_and_load_once(kit, tmp_path):
    jobs = _jobs(kit, tmp_path / "build")
    order = jobs + jobs                      # each circuit twice, the others in between
    alone = [_worker(tmp_path / job.name.replace("/", "_"), [job], 1)[0] for job in jobs]
    # three circuits held: each loaded once, then switched to; just under: each loaded again
    for limit, loads in ((3, 3), (2, 6)):
        reports = _worker(tmp_path, order, limit)
        assert sum(1 for report in reports if report["load_seconds"] > 0) == loads, limit
        assert len(reports[-1]["held"]) == min(limit, 3)
        for report, expected in zip(reports, alone + alone):
            assert report["failed"] == {} and _results(report) == _results(expected), (limit, report["job"])
    # the hot circuit's temperature is its own: its results differ from inv_1's at 25 C
    assert _results(alone[2]) != _results(alone[0])


def test_a_failed_load_clears_the_held_circuits_and_the_next_job_loads_again(kit, tmp_path):
    jobs = _jobs(kit, tmp_path / "build")
    broken = dataclasses.replace(jobs[0], name="broken",
                                 circuit=jobs[0].circuit.replace("xdut ", "xbroken a 0 sky130_fd_pr__nosuch_model\nxdut ", 1))
    reports = _worker(tmp_path, [jobs[0], jobs[1], broken, jobs[0]], 16)
    assert reports[2]["held"] == [] and "nosuch_model" in " ".join(reports[2]["failed"].values()).lower()
    assert reports[3]["load_seconds"] > 0 and len(reports[3]["held"]) == 1
    assert _results(reports[3]) == _results(reports[0])


def _again(job, name):
    """The job under another name, its points under other keys, so that the cache serves none of them."""
    return dataclasses.replace(job, name=name, points=[dataclasses.replace(point, key=f"{point.key}-{name}")
                                                       for point in job.points])


def test_a_free_worker_takes_a_job_on_a_circuit_it_holds_first(kit, tmp_path):
    jobs = _jobs(kit, tmp_path / "build")
    a1, b1 = jobs[0], jobs[1]
    with scheduler.Engine(tmp_path / "run", store.Cache(tmp_path / "cache"), 1) as engine:
        results, failed = engine.run([a1, b1, _again(a1, "a2")])
        order = [report["job"] for report in engine.stats]
        loads = sum(1 for report in engine.stats if report["load_seconds"] > 0)
    assert failed == {} and order == [a1.name, "a2", b1.name] and loads == 2


def test_among_held_circuits_the_first_queued_job_goes_first_in_both_orders(kit, tmp_path):
    """The worker holds a and b; the next request queues c (held by none) ahead of a's and b's jobs."""
    a1, b1, hot = _jobs(kit, tmp_path / "build")
    # the hot circuit's points carry inv_1's keys, which the cache would serve
    c1 = _again(hot, "c1")

    def steps(second):
        yield [a1, b1]
        yield second

    for label, names in (("ab", ("a2", "b2")), ("ba", ("b2", "a2"))):
        second = [c1] + [_again(a1 if name[0] == "a" else b1, f"{name}-{label}") for name in names]
        with scheduler.Engine(tmp_path / f"run-{label}", store.Cache(tmp_path / f"cache-{label}"), 1) as engine:
            tasks = engine.drive({"task": steps(second)})
            order = [report["job"] for report in engine.stats]
            loads = sum(1 for report in engine.stats if report["load_seconds"] > 0)
        assert tasks["task"].error is None, label
        assert order == [a1.name, b1.name] + [f"{name}-{label}" for name in names] + [c1.name] and loads == 3, label


def wider(text):
    """inv_1's NMOS at twice its width."""
    changed = text.replace("w=650000u", "w=1.3e+06u", 1)
    assert changed != text
    return changed


def _run_editing(jobs, netlist, edit):
    """In a worker: the first job, the netlist rewritten by `edit`, then the first job again."""
    first = spice.run_job(jobs[0])
    text = netlist.read_text()
    netlist.write_text(edit(text))
    return [first, spice.run_job(jobs[0])]


def test_a_held_circuit_whose_netlist_changed_is_loaded_again(kit, tmp_path):
    jobs = _jobs(kit, tmp_path / "build")
    netlist = tmp_path / "build/netlist/plain/sky130_fd_sc_hd__inv_1.sp"
    assert netlist.is_file()
    original = netlist.read_text()

    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run-edit"),)) as pool:
        first, second = pool.apply(_run_editing, (jobs, netlist, wider))
    assert second["load_seconds"] > 0 and _results(second) != _results(first)
    # a fresh worker on the rewritten netlist gives the same figures
    assert netlist.read_text() == wider(original)
    fresh = _worker(tmp_path / "fresh", [jobs[0]], 16)[0]
    assert _results(fresh) == _results(second)


def _run_behind_the_list(jobs):
    """In a worker: a and b held, b removed behind the worker's list, then a again."""
    reports = [spice.run_job(jobs[0]), spice.run_job(jobs[1])]
    spice._ngspice.remove_circuit()
    reports.append(spice.run_job(jobs[0]))
    return reports


def test_a_held_list_out_of_step_with_ngspice_loads_afresh(kit, tmp_path):
    jobs = _jobs(kit, tmp_path / "build")
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run"),)) as pool:
        first, _, again = pool.apply(_run_behind_the_list, (jobs,))
    assert again["failed"] == {} and again["load_seconds"] > 0 and len(again["held"]) == 1
    assert _results(again) == _results(first)


def _held_counts(jobs, clear_loads):
    spice.CLEAR_LOADS = clear_loads
    return [len(spice.run_job(job)["held"]) for job in jobs]


def test_every_held_circuit_is_removed_after_the_clear_count_of_loads(kit, tmp_path):
    jobs = _jobs(kit, tmp_path / "build")
    context = multiprocessing.get_context("fork")
    # three loads held; a switch to a held circuit is no load, while the fourth load starts from none held
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run"),)) as pool:
        counts = pool.apply(_held_counts, (jobs + [jobs[0]], 3))
    assert counts == [1, 2, 3, 3]
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run-past"),)) as pool:
        fourth = dataclasses.replace(jobs[0], name="fourth", circuit=jobs[0].circuit.replace(".end", "* fourth\n.end"))
        counts = pool.apply(_held_counts, (jobs + [fourth], 3))
    assert counts == [1, 2, 3, 1]
