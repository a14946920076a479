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


def ring_points(path) -> tuple[list, list]:
    """Hull and hole of the gate ring (poly over diffusion) of a GDS, in um."""
    drawn = kdb.Layout()
    drawn.read(str(path))
    cell = drawn.cell(layout.CELL)
    diffusion = kdb.Region(cell.begin_shapes_rec(drawn.layer(*DIFFUSION)))
    poly = kdb.Region(cell.begin_shapes_rec(drawn.layer(*POLY)))
    (ring,) = list((diffusion & poly).each())
    hull = [(point.x / 1000.0, point.y / 1000.0) for point in ring.each_point_hull()]
    hole = [(point.x / 1000.0, point.y / 1000.0) for point in ring.each_point_hole(0)]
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

def test_unit_elt_gate_ring_by_hand(drawn):
    hull, hole = ring_points(drawn["unit"])
    assert len(hull) == len(hole) == 8

    # d 0.28, c 0.03, Lm 0.15, outer cut leg 0.03 + 0.085
    drain = 0.28**2 - 2 * 0.03**2
    outer = 0.58**2 - 2 * 0.115**2
    assert shoelace(hole) == pytest.approx(drain, abs=1e-9)
    assert shoelace(hull) - shoelace(hole) == pytest.approx(outer - drain, abs=1e-9)
    assert outer - drain == pytest.approx(0.23335, abs=1e-9)
    assert perimeter(hole) == pytest.approx(4 * 0.22 + 4 * math.sqrt(2) * 0.03, abs=1e-9)
    assert perimeter(hull) == pytest.approx(4 * 0.35 + 4 * math.sqrt(2) * 0.115, abs=1e-9)

    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    assert unit.gate_area == pytest.approx(shoelace(hull) - shoelace(hole), abs=1e-9)
    assert unit.drain_area == pytest.approx(shoelace(hole), abs=1e-9)
    assert unit.drain_perimeter == pytest.approx(perimeter(hole), abs=1e-9)
    assert unit.outer_perimeter == pytest.approx(perimeter(hull), abs=1e-9)


def test_unit_elt_source_junction_by_hand():
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    side = 0.58 + 2 * 0.285
    outer = 0.58**2 - 2 * 0.115**2
    assert unit.source_area == pytest.approx(side**2 - outer - 0.30 * 0.285, abs=1e-9)
    assert unit.source_area == pytest.approx(0.92705, abs=1e-9)
    octagon = 4 * 0.35 + 4 * math.sqrt(2) * 0.115
    assert unit.source_perimeter == pytest.approx(4 * side + octagon + 2 * 0.285 - 2 * 0.30, abs=1e-9)


@pytest.mark.parametrize("name, table", [("unit", cells.UNIT_ELT_FILE),
                                         ("differ", cells.ROOT / "tests/cases/unit_elt_all_differ.toml")])
def test_table_figures_equal_the_drawn_polygons(drawn, name, table):
    unit = geometry.UnitElt.load(table)
    figures = layout.drawn_figures(drawn[name])
    for figure, value in figures.items():
        assert getattr(unit, figure) == pytest.approx(value, abs=1e-9), figure


def test_table_whose_values_all_differ_by_hand(drawn):
    # d 0.36, c 0.045, Lm 0.20, outer cut leg 0.15, source extent 0.31, gap 0.33
    unit = geometry.UnitElt.load(cells.ROOT / "tests/cases/unit_elt_all_differ.toml")
    outer = 0.76**2 - 2 * 0.15**2
    side = 0.76 + 2 * 0.31
    assert unit.drain_area == pytest.approx(0.36**2 - 2 * 0.045**2, abs=1e-12)
    assert unit.drain_perimeter == pytest.approx(4 * 0.27 + 4 * math.sqrt(2) * 0.045, abs=1e-12)
    assert unit.source_area == pytest.approx(side**2 - outer - 0.33 * 0.31, abs=1e-12)
    octagon = 4 * (0.76 - 0.30) + 4 * math.sqrt(2) * 0.15
    assert unit.source_perimeter == pytest.approx(4 * side + octagon + 2 * 0.31 - 2 * 0.33, abs=1e-12)
    assert unit.perimeter_width == pytest.approx((unit.drain_perimeter + octagon) / 2 - 0.17, abs=1e-12)


def test_perimeter_width_by_hand():
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    inner = 4 * 0.22 + 4 * math.sqrt(2) * 0.03
    outer = 4 * 0.35 + 4 * math.sqrt(2) * 0.115
    assert unit.perimeter_width == pytest.approx((inner + outer) / 2 - 0.15, abs=1e-12)
    assert round(unit.perimeter_width, 4) == 1.4001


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
    assert "gate_area" in out and "0.23335" in out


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
