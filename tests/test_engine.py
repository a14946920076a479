# ---------------------------------------------------------------------------
# test_engine.py : testbench load times in one libngspice worker
# ---------------------------------------------------------------------------
import multiprocessing
import time

from mlp import cells, char, kit as kits, spice

BENCHES = (("sky130_fd_sc_hd__inv_1", "plain"), ("elt_inv_x1", "eq1"), ("elt_inv_x1", "eq1fit"))
LOADS = 30


def test_thirtieth_of_thirty_loads_within_1_5_times_the_first(kit, tmp_path):
    """Each .include costs more than the one before it in one libngspice process, so a worker loads its
    circuits with their includes written out (spice.flat); with the includes left in, the 30th of these
    loads took about 0.48 s of CPU against 0.27 s for the first (probe of 2026-12-25)."""
    header = kits.read_header(kit.liberty("tt"))
    decks = []
    for name, method in BENCHES:
        cell = cells.load(name, kit)
        netlist = cells.write_netlist(cell, method, kit, tmp_path / "build", "tt")
        bench = char.Bench(kit, cell, method, kits.corner("tt"), header, netlist)
        decks.append(bench.point("rise", "A", {}, True, False, 0.122474, 0.00952062).deck)

    # libngspice is loaded in a forked worker only, never in the pytest process
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run"),)) as pool:
        times = pool.apply(spice.load_times, ([decks[number % len(decks)] for number in range(LOADS)],))

    print("load times: " + ", ".join(f"{seconds:.3f} s" for seconds in times))
    assert len(times) == LOADS
    assert times[-1] <= 1.5 * times[0]


HELD_LOADS = 200


def _held_load_times(circuits):
    """In a worker: CPU seconds of each circuit's load, up to spice.MAX_CIRCUITS of them held."""
    times = []
    for circuit in circuits:
        start = time.process_time()
        spice._select(circuit)
        times.append(time.process_time() - start)
    return times


def test_loads_with_circuits_held_stay_within_1_25_times_the_first(kit, tmp_path):
    """With 16 circuits held and none removed, loads 180 to 200 took 0.304 s of CPU against 0.177 s for the
    first 20 (probe of 2026-12-25); a worker removes every held circuit after spice.CLEAR_LOADS loads."""
    cell = cells.load(BENCHES[0][0], kit)
    bench, grid, _ = char.prepare(kit, cell, BENCHES[0][1], "tt", tmp_path / "build")
    circuit = bench.point("rise", "A", {}, True, False, grid.slews[2], grid.loads[2]).circuit
    # every load a circuit of its own, so that each one past the limit drops the oldest held
    circuits = [circuit.replace(".end", f"* variant {number}\n.end") for number in range(HELD_LOADS)]
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run"),)) as pool:
        times = pool.apply(_held_load_times, (circuits,))
    first, last = sum(times[:20]) / 20, sum(times[-20:]) / 20
    print(f"held loads: {first:.3f} s over the first 20, {last:.3f} s over the last 20")
    assert len(times) == HELD_LOADS and spice.MAX_CIRCUITS == 16
    assert last <= 1.25 * first
