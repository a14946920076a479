# ---------------------------------------------------------------------------
# test_layout.py : drawn unit ELT and its Magic extraction
# ---------------------------------------------------------------------------
import math

import klayout.db as kdb
import pytest

from mlp import cells, cli, extract, geometry, layout

DIFFUSION = layout.LAYERS["diff"]
POLY = layout.LAYERS["poly"]


def shoelace(points: list[tuple[float, float]]) -> float:
    area = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        area += x0 * y1 - x1 * y0
    return abs(area) / 2.0


def perimeter(points: list[tuple[float, float]]) -> float:
    return sum(math.hypot(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))


def gate_points(path) -> tuple[list, list]:
    """Hull and hole of the gate (poly over diffusion) of a GDS, in um."""
    drawn = kdb.Layout()
    drawn.read(str(path))
    cell = drawn.cell(layout.CELL)
    diffusion = kdb.Region(cell.begin_shapes_rec(drawn.layer(*DIFFUSION)))
    poly = kdb.Region(cell.begin_shapes_rec(drawn.layer(*POLY)))
    gate = (diffusion & poly).merged()
    (shape,) = list(gate.each())
    hull = [(point.x / 1000.0, point.y / 1000.0) for point in shape.each_point_hull()]
    hole = [(point.x / 1000.0, point.y / 1000.0) for point in shape.each_point_hole(0)]
    return hull, hole


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    return {name: layout.write_gds(path, folder / f"{name}.gds")
            for name, path in (("unit", cells.UNIT_ELT_FILE),
                               ("differ", cells.ROOT / "tests/cases/unit_elt_all_differ.toml"))}


# ---------------------------------------------------------------------------
# drawn figures against the geometry table
# ---------------------------------------------------------------------------

SQRT2 = math.sqrt(2)


def by_hand(d: float, c: float, lm: float, outer_cut: float, strip: float, extent: float) -> dict[str, float]:
    """Figures worked from a table's dimensions.

    The outer octagon has side d + 2 Lm; the strip of width A crosses the source extent E, so the
    source edge is the octagon's perimeter less A plus 2E, and the gate area the ring plus A x E.
    """
    outer = d + 2 * lm
    octagon_area = outer**2 - 2 * outer_cut**2
    drain_area = d**2 - 2 * c**2
    source_edge = 4 * (outer - 2 * outer_cut) + 4 * SQRT2 * outer_cut - strip + 2 * extent
    side = outer + 2 * extent
    return {"drain_area": drain_area,
            "drain_edge": 4 * (d - 2 * c) + 4 * SQRT2 * c,
            "source_edge": source_edge,
            "gate_area": octagon_area - drain_area + strip * extent,
            "source_area": side**2 - octagon_area - strip * extent,
            "source_perimeter": 4 * side - strip + source_edge}


BY_HAND = {"unit": by_hand(d=0.28, c=0.03, lm=0.15, outer_cut=0.115, strip=0.15, extent=0.285),
           "differ": by_hand(d=0.36, c=0.045, lm=0.20, outer_cut=0.15, strip=0.17, extent=0.31)}


def test_hand_figures_of_the_unit_table():
    # 0.88 + 0.1697; 2.0505 - 0.15 + 0.57; 0.23335 + 0.04275
    hand = BY_HAND["unit"]
    assert hand["drain_edge"] == pytest.approx(1.049706, abs=1e-6)
    assert hand["source_edge"] == pytest.approx(2.470538, abs=1e-6)
    assert hand["gate_area"] == pytest.approx(0.2761, abs=1e-9)
    assert hand["source_area"] == pytest.approx(0.9698, abs=1e-9)


@pytest.mark.parametrize("name, table", [("unit", cells.UNIT_ELT_FILE),
                                         ("differ", cells.ROOT / "tests/cases/unit_elt_all_differ.toml")])
def test_drawn_figures_by_hand(drawn, name, table):
    unit = geometry.UnitElt.load(table)
    read = layout.drawn_figures(drawn[name])
    for figure, value in BY_HAND[name].items():
        assert read[figure] == pytest.approx(value, abs=1e-9), figure
        assert getattr(unit, figure) == pytest.approx(value, abs=1e-9), figure
    assert read["drain_perimeter"] == pytest.approx(BY_HAND[name]["drain_edge"], abs=1e-9)


@pytest.mark.parametrize("name", ["unit", "differ"])
def test_gate_polygon_by_shoelace(drawn, name):
    # the ring and the strip over the source are one polygon around the drain
    hull, hole = gate_points(drawn[name])
    assert len(hole) == 8 and len(hull) == 12
    assert shoelace(hull) - shoelace(hole) == pytest.approx(BY_HAND[name]["gate_area"], abs=1e-9)
    assert shoelace(hole) == pytest.approx(BY_HAND[name]["drain_area"], abs=1e-9)
    assert perimeter(hole) == pytest.approx(BY_HAND[name]["drain_edge"], abs=1e-9)


@pytest.mark.parametrize("name, table", [("unit", cells.UNIT_ELT_FILE),
                                         ("differ", cells.ROOT / "tests/cases/unit_elt_all_differ.toml")])
def test_table_figures_equal_the_drawn_polygons(drawn, name, table):
    unit = geometry.UnitElt.load(table)
    figures = layout.drawn_figures(drawn[name])
    for figure, value in figures.items():
        assert getattr(unit, figure) == pytest.approx(value, abs=1e-9), figure


def test_gate_that_is_not_a_closed_ring_is_refused(tmp_path):
    # a diffusion square crossed by a straight poly line: two channels and no drain inside
    drawn = kdb.Layout()
    drawn.dbu = 0.001
    cell = drawn.create_cell(layout.CELL)
    cell.shapes(drawn.layer(*DIFFUSION)).insert(kdb.Box(0, 0, 1000, 1000))
    cell.shapes(drawn.layer(*POLY)).insert(kdb.Box(400, -200, 550, 1200))
    path = tmp_path / "line.gds"
    drawn.write(str(path))
    with pytest.raises(layout.LayoutError, match="not one closed ring"):
        layout.drawn_figures(path)


def test_diffusion_outside_the_gate_in_two_pieces_is_refused(drawn, tmp_path):
    # the drawn unit ELT with a second diffusion island beside it, which is no source of the ring
    layout_copy = kdb.Layout()
    layout_copy.read(str(drawn["unit"]))
    cell = layout_copy.cell(layout.CELL)
    cell.shapes(layout_copy.layer(*DIFFUSION)).insert(kdb.Box(3000, 3000, 3500, 3500))
    path = tmp_path / "island.gds"
    layout_copy.write(str(path))
    with pytest.raises(layout.LayoutError, match="not one source"):
        layout.drawn_figures(path)


def test_perimeter_width_by_hand():
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    inner = 4 * 0.22 + 4 * SQRT2 * 0.03
    outer = 4 * 0.35 + 4 * SQRT2 * 0.115
    assert unit.perimeter_width == pytest.approx((inner + outer) / 2, abs=1e-12)
    assert round(unit.perimeter_width, 4) == 1.5501


def test_perimeter_width_of_the_table_whose_values_all_differ():
    unit = geometry.UnitElt.load(cells.ROOT / "tests/cases/unit_elt_all_differ.toml")
    assert unit.perimeter_width == pytest.approx((BY_HAND["differ"]["drain_edge"]
                                                  + 4 * 0.46 + 4 * SQRT2 * 0.15) / 2, abs=1e-12)
    assert BY_HAND["differ"]["gate_area"] == pytest.approx(0.45975, abs=1e-9)


# ---------------------------------------------------------------------------
# gate pad against the rules
# ---------------------------------------------------------------------------

def layer_region(path, name: str) -> kdb.Region:
    drawn = kdb.Layout()
    drawn.read(str(path))
    cell = drawn.cell(layout.CELL)
    return kdb.Region(cell.begin_shapes_rec(drawn.layer(*layout.LAYERS[name]))).merged()


def boxes(region: kdb.Region) -> list[tuple[float, ...]]:
    return sorted(tuple(value / 1000.0 for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region.each()))


# Worked from each table: the diffusion edge lies at d/2 + Lm + E, the gate licon starts
# gate_pad_space beyond it, and the poly pad is the licon grown by 0.05 along the strip
# (licon.8) and by poly_enclosure across it; npc grows the licon by npc_enclosure.
PAD_BY_HAND = {
    # edge 0.14 + 0.15 + 0.285 = 0.575, licon 0.765 to 0.935
    "unit": {"licon": (0.765, -0.085, 0.935, 0.085), "poly_outside": (0.575, -0.165, 0.985, 0.165),
             "npc": (0.665, -0.185, 1.035, 0.185)},
    # edge 0.18 + 0.20 + 0.31 = 0.69, licon 0.88 to 1.05
    "differ": {"licon": (0.88, -0.085, 1.05, 0.085), "poly_outside": (0.69, -0.165, 1.10, 0.165),
               "npc": (0.78, -0.185, 1.15, 0.185)},
}


@pytest.mark.parametrize("name", ["unit", "differ"])
def test_gate_pad_size_and_place_by_hand(drawn, name):
    poly, diffusion = layer_region(drawn[name], "poly"), layer_region(drawn[name], "diff")
    hand = PAD_BY_HAND[name]
    (gate_licon,) = boxes(layer_region(drawn[name], "licon") & poly)
    assert gate_licon == pytest.approx(hand["licon"], abs=1e-9)
    # the strip beyond the diffusion and the pad are one shape
    assert boxes(poly - diffusion) == [pytest.approx(hand["poly_outside"], abs=1e-9)]
    assert boxes(layer_region(drawn[name], "npc")) == [pytest.approx(hand["npc"], abs=1e-9)]


def test_diagonal_gate_length_not_below_lm():
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    assert unit.diagonal_length >= unit.lm
    assert round(unit.diagonal_length, 4) == 0.152


@pytest.mark.parametrize("table, named", [("unit_elt_off_grid.toml", "d = 0.2825"),
                                          ("unit_elt_odd_side.toml", "half of it")])
def test_table_off_the_grid_is_refused(cases, tmp_path, table, named):
    with pytest.raises(layout.LayoutError, match=named):
        layout.write_gds(cases / table, tmp_path / "refused.gds")


def test_layout_command_prints_table_and_drawn(capsys):
    assert cli.main(["layout"]) == 0
    out = capsys.readouterr().out
    assert "gate_area" in out and "0.27610" in out


# ---------------------------------------------------------------------------
# Magic extraction
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extraction(kit, tmp_path_factory):
    return extract.unit_elt(kit, cells.UNIT_ELT_FILE, tmp_path_factory.mktemp("extract") / "build")


def test_magic_w_times_l_against_the_drawn_gate_area(extraction):
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    area = extraction.w * extraction.l
    print(f"Magic W {extraction.w} um, L {extraction.l} um, W*L {area:.5f} um2 against the drawn "
          f"{unit.gate_area:.5f} um2 ({area / unit.gate_area - 1:+.1%})")
    assert extraction.l == pytest.approx(unit.lm)
    # a ring's effective width lies below its area over Lm, and never by half
    assert 0.5 * unit.gate_area < area < unit.gate_area


def test_magic_junctions_against_the_drawn_table(extraction):
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    assert extraction.ad == pytest.approx(unit.drain_area, rel=0.005)
    assert extraction.as_ == pytest.approx(unit.source_area, rel=0.005)
    # Magic rounds the length of each 45 degree edge
    assert extraction.pd == pytest.approx(unit.drain_perimeter, rel=0.015)
    assert extraction.ps == pytest.approx(unit.source_perimeter, rel=0.015)


def test_magic_finds_every_coupling_between_the_ports(extraction):
    assert set(extraction.capacitances) == {"B-D", "B-G", "B-S", "D-G", "D-S", "G-S"}
    assert all(value > 0.0 for value in extraction.capacitances.values())


@pytest.mark.parametrize("case, named", [("extraction_pfet.spice", "named the device sky130_fd_pr__pfet_01v8"),
                                         ("extraction_empty.spice", "found no device"),
                                         ("extraction_two_devices.spice", "found 2 devices"),
                                         ("extraction_garbled_width.spice", "lacks a number for")])
def test_extraction_that_does_not_hold_the_device_fails(cases, case, named):
    with pytest.raises(extract.ExtractError, match=named):
        extract.parse((cases / case).read_text())


def test_source_listed_first_keeps_drain_figures_on_the_drain(cases):
    figures = extract.parse((cases / "extraction_source_first.spice").read_text())
    assert (figures.ad, figures.pd, figures.as_, figures.ps) == (0.0766, 1.04, 0.927, 6.61)
    # two capacitors between the same pair add up
    assert figures.capacitances == {"D-S": pytest.approx(0.09892e-15)}


def test_missing_magic_fails(kit, tmp_path, monkeypatch, drawn):
    monkeypatch.setattr(extract, "MAGIC", "magic-not-installed")
    with pytest.raises(extract.ExtractError, match="not on PATH"):
        extract.run_magic(kit, drawn["unit"], layout.CELL, tmp_path)


def test_other_magic_series_fails(kit, tmp_path, monkeypatch, drawn):
    monkeypatch.setattr(extract, "MAGIC_SERIES", "9.9.")
    with pytest.raises(extract.ExtractError, match="Magic 9.9 is required"):
        extract.run_magic(kit, drawn["unit"], layout.CELL, tmp_path)


def test_gds_without_the_cell_fails(kit, tmp_path, drawn):
    with pytest.raises(extract.ExtractError, match="cell no_such_cell not in"):
        extract.run_magic(kit, drawn["unit"], "no_such_cell", tmp_path)
