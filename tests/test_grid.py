# ---------------------------------------------------------------------------
# test_grid.py : the kit index and the reference point
# ---------------------------------------------------------------------------
from mlp import cells, char, kit as kits, sweep


def test_every_table_starts_from_the_twins_kit_index(kit):
    cell = cells.load("elt_nand2", kit)
    grid = char.cell_grid(kit, cell, "tt")
    assert (grid.slews, grid.loads) == kits.cell_index(kit.liberty("tt"), "sky130_fd_sc_hd__nand2_1")
    assert grid.size == "7 x 7"
    assert grid.reference == (3, 3) and grid.middle == (grid.slews[3], grid.loads[3])


def test_the_reference_point_keeps_its_values_as_the_grid_grows(kit):
    grid = char.cell_grid(kit, cells.load("sky130_fd_sc_hd__inv_1", kit), "tt")
    miss = sweep.Midpoint("c", "A", "cell_fall", 0.0, 0.0, "none", 1.0, 2.0, 0.002, row=1, column=0)
    larger = sweep.refine(grid, [miss])
    assert larger.size == "8 x 8"
    assert larger.reference == (4, 4)
    assert (larger.slews[4], larger.loads[4]) == grid.middle == (0.122474, 0.00952062)


def test_index_values_are_written_to_seven_digits():
    assert char.index_value(0.02305060000001) == 0.0230506
    assert char.index_value(1.07537149) == 1.075371
    assert char.index_value(1.07537151) == 1.075372
