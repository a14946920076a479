# ---------------------------------------------------------------------------
# test_flat.py : decks with their includes written out, as a worker loads them
# ---------------------------------------------------------------------------
import multiprocessing

import numpy as np
import pytest

from mlp import cells, char, spice

TWIN = "sky130_fd_sc_hd__inv_1"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_a_relative_include_is_read_from_the_including_files_folder(tmp_path):
    write(tmp_path / "models/inner.spice", ".param inner=2\n")
    write(tmp_path / "models/outer.spice", ".param outer=1\n.include inner.spice\n")
    write(tmp_path / "inner.spice", ".param wrong=3\n")
    deck = "* title\n.include models/outer.spice\n.inc 'models/inner.spice' $ again\n.end\n"
    assert spice.flat(deck, tmp_path).splitlines() == [
        "* title", "* .include models/outer.spice", ".param outer=1", "* .include inner.spice", ".param inner=2",
        "* .inc 'models/inner.spice' $ again", ".param inner=2", ".end"]


def test_includes_nested_to_the_limit_and_one_past_it(tmp_path):
    depth = spice.MAX_INCLUDE_DEPTH
    for level in range(depth + 2):
        write(tmp_path / f"f{level}.spice", f".param p{level}=1\n.include f{level + 1}.spice\n")
    write(tmp_path / f"f{depth + 2}.spice", ".param last=1\n")
    # the deck's own include, then MAX_INCLUDE_DEPTH more
    write(tmp_path / f"f{depth}.spice", f".param p{depth}=1\n")
    assert ".param p8=1" in spice.flat(".include f0.spice\n", tmp_path)
    write(tmp_path / f"f{depth}.spice", f".param p{depth}=1\n.include f{depth + 1}.spice\n")
    with pytest.raises(spice.SpiceError, match="nested deeper"):
        spice.flat(".include f0.spice\n", tmp_path)


@pytest.mark.parametrize("deck, files, message", [
    (".lib models.spice tt\n", {"models.spice": ".param a=1\n"}, "a .lib line"),
    (".include missing.spice\n", {}, "missing file"),
    (".include a.spice b.spice\n", {"a.spice": "", "b.spice": ""}, "names no single file"),
    (".include\n", {}, "names no single file"),
    (".include ended.spice\n", {"ended.spice": ".param a=1\n.end\n"}, "an .end line"),
    (".include outer.spice\n", {"outer.spice": ".lib inner.spice tt\n", "inner.spice": ""}, "a .lib line"),
])
def test_a_deck_that_cannot_be_written_out_fails(tmp_path, deck, files, message):
    for name, text in files.items():
        write(tmp_path / name, text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.flat(deck, tmp_path)


def _output_both_ways(deck: str) -> list[np.ndarray]:
    """In a worker: the output of one transient with ngspice reading the includes itself, then with them
    written out."""
    found = []
    for text in (deck, spice.flat(deck, spice.Path.cwd())):
        spice._ngspice.load_circuit(text)
        spice._command("tran 1e-12 1e-9 0 5e-12")
        found.append(spice._vector("y"))
        spice._command("destroy all")
        spice._ngspice.remove_circuit()
    return found


def test_the_written_out_deck_simulates_as_the_deck(kit, tmp_path):
    """A second simulation: inv_1's point deck read by ngspice's own .include and written out give the same
    waveform, sample for sample."""
    cell = cells.load(TWIN, kit)
    bench, grid, _ = char.prepare(kit, cell, "plain", "tt", tmp_path / "build")
    deck = bench.point("rise", "A", {}, True, False, grid.slews[0], grid.loads[0]).deck
    # the deck's own includes reach over a hundred files
    assert spice.flat(deck, tmp_path).count("\n* .include") > 100
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=spice._start_worker, initargs=(str(tmp_path / "run"),)) as pool:
        included, written = pool.apply(_output_both_ways, (deck,))
    assert len(included) > 100 and np.array_equal(included, written)
    assert included.max() > 0.9 * 1.8 and included[-1] < 0.1 * 1.8
