# ---------------------------------------------------------------------------
# test_grid.py : the kit index split into thirds
# ---------------------------------------------------------------------------
import pytest

from mlp import char, kit as kits


def test_seven_values_give_nineteen():
    assert char.refine_thirds([0.0, 3.0, 6.0, 9.0, 12.0, 15.0, 18.0]) == [float(value) for value in range(19)]


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_kit_values_kept_and_thirds_between(kit, axis):
    slews, loads = kits.cell_index(kit.liberty("tt"), "sky130_fd_sc_hd__inv_1")
    values = slews if axis == "slew" else loads
    refined = char.refine_thirds(values)
    assert len(values) == 7
    assert len(refined) == 19
    assert refined[::3] == values
    for number, (low, high) in enumerate(zip(values, values[1:])):
        assert refined[3 * number + 1] == pytest.approx(low + (high - low) / 3.0, rel=1e-6)
        assert refined[3 * number + 2] == pytest.approx(low + 2.0 * (high - low) / 3.0, rel=1e-6)
