# ---------------------------------------------------------------------------
# test_sample.py : the CI sample on the index of its committed files
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from mlp import cells, char, disable, liberty, sweep

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = liberty.cell_file(ROOT / "libs", "tt", "eq1", "elt_inv_x1")


def midpoint(written: float, ngspice: float = 0.1) -> sweep.Midpoint:
    """One cell_fall midpoint in ns: 0.1045 against 0.1 is inside 5 % and past 80 % of it."""
    return sweep.Midpoint("elt_inv_x1", "A", "negative_unate/combinational/cell_fall", 0.3, 0.01, "none",
                          written, ngspice, sweep.FLOOR / 1e-9, row=2, column=3, smallest=ngspice)


def run(steps) -> dict:
    """The steps of a characterisation whose runs are all stubbed: the generator ends without yielding."""
    with pytest.raises(StopIteration) as stop:
        next(steps)
    return stop.value.value


@pytest.fixture
def stubbed(kit, monkeypatch):
    """characterise_steps with the measurement and the sweep replaced: every round measures on the grid it is
    given and finds one midpoint past the sizing line and inside the bound."""
    cell = cells.load("elt_inv_x1", kit)
    kit_grid = char.cell_grid(kit, cell, "tt")
    grids = []

    def measure_steps(bench, grid, engine_key, split=4):
        grids.append(grid)
        return {"cell": cell.name, "index_1": list(grid.slews), "index_2": list(grid.loads), "arcs": {}}
        yield

    def sweep_steps(bench, data, reader, where=sweep.centres, workers=1):
        return [midpoint(0.1045)]
        yield

    monkeypatch.setattr(char, "prepare", lambda *args: (None, kit_grid, "key"))
    monkeypatch.setattr(char, "measure_steps", measure_steps)
    monkeypatch.setattr(sweep, "sweep_steps", sweep_steps)
    monkeypatch.setattr(disable, "left_kinds", lambda *args: set())
    monkeypatch.setattr(disable, "without", lambda data, left: data)
    return kit, cell, kit_grid, grids


def test_the_midpoint_is_inside_the_bound_and_past_the_sizing_line():
    item = midpoint(0.1045)
    assert item.passed and not item.within_cell
    assert midpoint(0.1039).within_cell


def test_the_sample_keeps_the_committed_index_past_the_sizing_line(stubbed, tmp_path):
    kit, cell, kit_grid, grids = stubbed
    index = sweep.committed_index(COMMITTED, "elt_inv_x1")
    data = run(sweep.characterise_steps(kit, cell, "eq1", "tt", tmp_path, index=index))
    assert len(grids) == 1
    assert (grids[0].slews, grids[0].loads) == (index.slews, index.loads)
    assert (data["index_1"], data["index_2"]) == (index.slews, index.loads)
    assert len(data["sizing"]["rounds"]) == 1 and data["sizing"]["rounds"][0]["refine"] == 1
    assert data["sizing"]["index"] == "libs/tt/eq1/elt_inv_x1.lib"


def test_the_same_midpoint_sizes_a_grid_that_is_not_fixed(stubbed, tmp_path):
    kit, cell, kit_grid, grids = stubbed
    data = run(sweep.characterise_steps(kit, cell, "eq1", "tt", tmp_path))
    assert len(grids) > 1
    assert len(grids[1].slews) == len(kit_grid.slews) + 1 and len(grids[1].loads) == len(kit_grid.loads) + 1
    assert "index" not in data["sizing"]


def test_the_committed_index_is_that_of_the_cells_tables():
    index = sweep.committed_index(COMMITTED, "elt_inv_x1")
    text = COMMITTED.read_text()
    assert f"del_{len(index.slews)}x{len(index.loads)}_inv_1" in text
    assert index.slews[0] == 0.01 and index.slews[-1] == 1.5


def test_an_index_without_the_reference_point_or_not_rising_is_refused(kit):
    grid = char.cell_grid(kit, cells.load("elt_inv_x1", kit), "tt")
    slew, load = grid.middle
    without = sweep.Index([value for value in grid.slews if value != slew], list(grid.loads), "case")
    with pytest.raises(sweep.SweepError, match="reference point"):
        without.grid(grid)
    falling = sweep.Index(list(grid.slews), list(reversed(grid.loads)), "case")
    with pytest.raises(sweep.SweepError, match="does not rise"):
        falling.grid(grid)
    assert sweep.Index(list(grid.slews), list(grid.loads), "case").grid(grid) == grid


def test_a_missing_or_garbled_committed_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.committed_index(tmp_path / "absent.lib", "elt_inv_x1")
    text = COMMITTED.read_text()
    template = f"del_{len(sweep.committed_index(COMMITTED, 'elt_inv_x1').slews)}x"
    first = text.index('cell_rise ("') + len('cell_rise ("')
    absent = tmp_path / "absent_template.lib"
    absent.write_text(text[:first] + "other_" + text[first:])
    with pytest.raises(sweep.SweepError, match="no lu_table_template"):
        sweep.committed_index(absent, "elt_inv_x1")

    # a second template whose index starts elsewhere, used by cell_rise alone
    start = text.index("    lu_table_template (")
    block = text[start:text.index("    }\n", start) + len("    }\n")]
    name = block.split('"')[1]
    other = block.replace(f'"{name}"', f'"other_{name}"').replace('index_1 ("0.01, ', 'index_1 ("0.011, ')
    two = tmp_path / "two_indexes.lib"
    two.write_text(text[:start] + other + text[start:first] + "other_" + text[first:])
    with pytest.raises(sweep.SweepError, match="2 indexes"):
        sweep.committed_index(two, "elt_inv_x1")
    garbled = tmp_path / "garbled.lib"
    start = text.index("index_1 (", text.index(template))
    garbled.write_text(text[:start] + 'index_1 ("0.01, x"' + text[text.index(")", start):])
    with pytest.raises(sweep.SweepError):
        sweep.committed_index(garbled, "elt_inv_x1")


def test_the_written_comment_names_the_committed_index():
    data = {"cell": "c", "twin": "sky130_fd_sc_hd__inv_1", "index_1": [0.01, 1.5], "index_2": [0.001, 0.1],
            "sizing": {"rounds": [{"size": [2, 2], "misses": 0, "refine": 1, "midpoints": 4}],
                       "index": "libs/tt/eq1/c.lib"}, "arcs": {}, "output": "Y", "function": "!A"}
    comment = liberty.cell_group(data, 1.0)[1]
    assert "index read from libs/tt/eq1/c.lib, not sized" in comment
    del data["sizing"]["index"]
    assert "index sized from the kit's own" in liberty.cell_group(data, 1.0)[1]
