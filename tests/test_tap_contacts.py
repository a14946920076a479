# ---------------------------------------------------------------------------
# test_tap_contacts.py : unit ELT contacts by hand and the kit grid
# ---------------------------------------------------------------------------
import dataclasses
import re

import klayout.db as kdb
import pytest

from mlp import cells, geometry, layout, wires

TABLES = {"unit": cells.UNIT_ELT_FILE, "differ": cells.ROOT / "tests/cases/unit_elt_all_differ.toml"}
LICON = 0.17                  # contact side (licon.1), both tables


def kit_grid(kit) -> float:
    """MANUFACTURINGGRID of the kit's tech LEF, in um."""
    text = wires.tech_lef(kit).read_text()
    found = re.findall(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    assert len(found) == 1, f"tech LEF gives MANUFACTURINGGRID {len(found)} times"
    grid = float(found[0])
    assert grid > 0.0
    return grid


@pytest.fixture(scope="module")
def grid(kit):
    return kit_grid(kit)


def drawn_shapes(name: str) -> dict[str, kdb.Region]:
    table = TABLES[name]
    regions, _ = layout.shapes(geometry.UnitElt.load(table), layout.Rules.load(table))
    return regions


def boxes(region: kdb.Region) -> list[tuple[int, int, int, int]]:
    found = []
    for polygon in region.each():
        assert polygon.is_box(), f"contact {polygon} is not a rectangle"
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return sorted(found)


def squares(centres: list[tuple[float, float]]) -> list[tuple[int, int, int, int]]:
    """Contacts of side LICON about centres in um, as boxes in nm."""
    half = LICON / 2
    return sorted(tuple(round(value * 1000) for value in (x - half, y - half, x + half, y + half))
                  for x, y in centres)


# ---------------------------------------------------------------------------
# contacts by hand
# ---------------------------------------------------------------------------

# The diffusion edge lies at d/2 + lm + source_extent. The tap ring's inner edge is guard_space (0.27,
# difftap.3) beyond the diffusion on the left, bottom and top, and guard_space beyond the gate pad's
# poly on the right. The pad's poly ends at the diffusion edge + gate_pad_space (0.19, licon.14) +
# licon + 0.05 (licon.8). Contacts lie on the ring's centre line, guard_width/2 (0.29/2) outside its
# inner edge, at a pitch of 2 x licon (0.34), from one pitch past a corner's centre to no nearer
# than one pitch to the next. Source contacts lie licon_gate_space (0.055, licon.11) plus
# licon/2 outside the gate ring, at d/2 + lm + 0.055 + 0.085.
CONTACTS_BY_HAND = {
    # edge 0.14 + 0.15 + 0.285 = 0.575, pad poly ends at 0.575 + 0.19 + 0.17 + 0.05 = 0.985
    # ring inner edges -0.845, -0.845, 1.255, 0.845, centre lines -0.99, -0.99, 1.40, 0.99
    "unit": {
        "rows": 0.99, "left": -0.99, "right": 1.40,
        # -0.99 + 0.34 on to 1.40 - 0.34 = 1.06
        "along": (-0.65, -0.31, 0.03, 0.37, 0.71, 1.05),
        # -0.99 + 0.34 on to 0.99 - 0.34 = 0.65
        "up": (-0.65, -0.31, 0.03, 0.37),
        # 0.14 + 0.15 + 0.055 + 0.085
        "source": 0.43,
        # gate licon centre 0.575 + 0.19 + 0.085
        "gate": 0.85,
    },
    # edge 0.18 + 0.20 + 0.31 = 0.69, pad poly ends at 0.69 + 0.19 + 0.17 + 0.05 = 1.10
    # ring inner edges -0.96, -0.96, 1.37, 0.96, centre lines -1.105, -1.105, 1.515, 1.105
    "differ": {
        "rows": 1.105, "left": -1.105, "right": 1.515,
        # -1.105 + 0.34 on to 1.515 - 0.34 = 1.175
        "along": (-0.765, -0.425, -0.085, 0.255, 0.595, 0.935),
        # -1.105 + 0.34 on to 1.105 - 0.34 = 0.765
        "up": (-0.765, -0.425, -0.085, 0.255, 0.595),
        # 0.18 + 0.20 + 0.055 + 0.085
        "source": 0.52,
        # gate licon centre 0.69 + 0.19 + 0.085
        "gate": 0.965,
    },
}


def tap_centres(name: str) -> list[tuple[float, float]]:
    hand = CONTACTS_BY_HAND[name]
    return ([(x, y) for x in hand["along"] for y in (-hand["rows"], hand["rows"])]
            + [(x, y) for x in (hand["left"], hand["right"]) for y in hand["up"]])


def device_centres(name: str) -> list[tuple[float, float]]:
    middle = CONTACTS_BY_HAND[name]["source"]
    sources = [(-middle, 0.0), (0.0, middle), (0.0, -middle),
               (middle, middle), (-middle, middle), (middle, -middle), (-middle, -middle)]
    return [(0.0, 0.0), (CONTACTS_BY_HAND[name]["gate"], 0.0)] + sources


def test_hand_counts():
    assert len(tap_centres("unit")) == 6 * 2 + 4 * 2
    assert len(tap_centres("differ")) == 6 * 2 + 5 * 2


@pytest.mark.parametrize("name", TABLES)
def test_tap_contacts_by_hand(name):
    regions = drawn_shapes(name)
    on_tap = regions["licon"].interacting(regions["tap"])
    assert boxes(on_tap) == squares(tap_centres(name))
    assert (on_tap - regions["tap"]).is_empty(), "a tap contact leaves the ring"


@pytest.mark.parametrize("name", TABLES)
def test_drain_source_and_gate_contacts_by_hand(name):
    regions = drawn_shapes(name)
    off_tap = regions["licon"].not_interacting(regions["tap"])
    assert boxes(off_tap) == squares(device_centres(name))


# ---------------------------------------------------------------------------
# kit grid
# ---------------------------------------------------------------------------

def off_grid(drawn: kdb.Layout, grid: float) -> tuple[int, list[str]]:
    """Number of coordinates read, and those off the grid, over every shape of every layer."""
    step = grid / drawn.dbu
    assert abs(step - round(step)) < 1e-9, f"grid {grid} um is not a whole number of {drawn.dbu} um units"
    step = round(step)
    cell = drawn.cell(layout.CELL)
    read, outside = 0, []
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [kdb.Point(shape.text.x, shape.text.y)]
            elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                polygon = shape.polygon
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            else:
                raise AssertionError(f"shape of unexpected kind on {info}: {shape}")
            read += 2 * len(points)
            outside += [f"{info} {point}" for point in points if point.x % step or point.y % step]
    return read, outside


@pytest.mark.parametrize("name", TABLES)
def test_every_drawn_coordinate_on_the_kit_grid(name, grid):
    table = TABLES[name]
    drawn = layout.draw(geometry.UnitElt.load(table), layout.Rules.load(table))
    layers = {(info.layer, info.datatype) for info in drawn.layer_infos()}
    assert layers == set(layout.LAYERS.values())
    read, outside = off_grid(drawn, grid)
    assert read > 0
    assert outside == [], f"{len(outside)} points off the {grid} um grid: {outside[:5]}"


def test_layout_grid_is_the_kit_grid(grid):
    assert layout.GRID == round(grid * 1000)


def test_point_one_nanometre_off_is_found(grid):
    drawn = kdb.Layout()
    drawn.dbu = 0.001
    cell = drawn.create_cell(layout.CELL)
    cell.shapes(drawn.layer(*layout.LAYERS["licon"])).insert(kdb.Box(-84, -85, 86, 85))
    read, outside = off_grid(drawn, grid)
    assert read == 8 and len(outside) == 4


# A rule value on the grid whose half is not (an odd multiple of 5 nm) puts ring or contact centres
# off the grid. The generator refuses such a table for d, strip, licon and guard_width.
@pytest.mark.parametrize("rule, value", [("guard_width", 0.295), ("licon", 0.175)])
def test_rule_with_an_odd_half_is_refused_or_drawn_on_the_grid(rule, value, grid):
    table = TABLES["unit"]
    rules = dataclasses.replace(layout.Rules.load(table), **{rule: value})
    try:
        drawn = layout.draw(geometry.UnitElt.load(table), rules)
    except layout.LayoutError:
        return
    read, outside = off_grid(drawn, grid)
    assert outside == [], f"{len(outside)} of {read} coordinates off the {grid} um grid: {outside[:5]}"
