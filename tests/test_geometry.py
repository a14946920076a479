# ---------------------------------------------------------------------------
# test_geometry.py : Eq. 1 and junction figures, guards and mlp aspect
# ---------------------------------------------------------------------------
import math
import re
import tomllib

import pytest

from mlp import cells, cli, geometry

# the study's geometry (d, c, alpha, A) at the example's L and LD
STUDY = {"d": 0.54, "c": 0.1 / math.sqrt(2.0), "alpha": 0.05, "strip": 0.18, "L": 0.21, "LD": 0.014}
EXAMPLE = {"d": 0.54, "c": 0.0707, "alpha": 0.05, "strip": 0.18, "L": 0.21, "LD": 0.014}


def aspect_command(values: dict) -> list[str]:
    return ["aspect"] + [f"--{name}={value!r}" for name, value in values.items()]


def printed(text: str) -> dict[str, float]:
    """Rows of `mlp aspect` by name."""
    rows = {}
    for line in text.splitlines():
        match = re.match(r"\s+(\S.*?)\s{2,}(-?[0-9.]+)", line)
        if match:
            rows[match.group(1)] = float(match.group(2))
    return rows


def figures(values: dict) -> geometry.Aspect:
    return geometry.aspect(values["d"], values["c"], values["alpha"], values["strip"], values["L"], values["LD"])


# ---------------------------------------------------------------------------
# stated figures
# ---------------------------------------------------------------------------

def test_k_is_7_14_at_0_21_um_and_7_94_at_3_um():
    assert round(geometry.k_factor(0.18, 0.21), 2) == 7.14
    assert round(geometry.k_factor(0.18, 3.0), 2) == 7.94
    assert round(figures(STUDY | {"L": 3.0}).k, 2) == 7.94


def test_k_printed_by_mlp_aspect(capsys):
    assert cli.main(aspect_command(STUDY)) == 0
    assert round(printed(capsys.readouterr().out)["K = 8 - A/L"], 2) == 7.14
    assert cli.main(aspect_command(STUDY | {"L": 3.0})) == 0
    assert round(printed(capsys.readouterr().out)["K = 8 - A/L"], 2) == 7.94


def test_leff_bound_is_4_40_um_with_the_study_values(capsys):
    assert round(geometry.leff_limit(STUDY["d"], STUDY["c"], STUDY["alpha"]), 2) == 4.40
    assert cli.main(aspect_command(STUDY)) == 0
    rows = printed(capsys.readouterr().out)
    assert round(rows["length limit, Leff"], 2) == 4.40
    assert rows["length limit, drawn L"] == pytest.approx(rows["length limit, Leff"] + STUDY["LD"], abs=1e-4)


def test_aspect_bound_is_2_23_with_the_study_values(capsys):
    assert round(figures(STUDY).aspect_limit, 2) == 2.23
    assert round(geometry.ASPECT_LIMIT, 4) == 2.2348
    assert cli.main(aspect_command(STUDY)) == 0
    assert round(printed(capsys.readouterr().out)["aspect limit (W/L)eff"], 2) == 2.23


def test_example_13_91_against_a_hand_calculation(capsys):
    d, c, alpha, strip, length, ld = (EXAMPLE[name] for name in ("d", "c", "alpha", "strip", "L", "LD"))

    # Eq. 1 written out term by term
    leff = length - ld
    inner = d - 2.0 * c
    k = 8.0 - strip / length
    edges = 4.0 * 2.0 * alpha / math.log(d / (d - 2.0 * alpha * leff))
    cuts = 3.0 * (d - inner) / (2.0 * leff)
    corners = k * (1.0 - alpha) / (0.5 * math.sqrt(alpha**2 + 2.0 * alpha + 5.0) * math.log(1.0 / alpha))
    total = edges + cuts + corners

    assert round(leff, 3) == 0.196
    assert round(edges, 3) == 10.819
    assert round(cuts, 3) == 1.082
    assert round(corners, 3) == 2.006
    assert round(total, 2) == 13.91
    assert round(total * leff, 3) == 2.726

    product = figures(EXAMPLE)
    assert product.edge_term == pytest.approx(edges, rel=1e-12)
    assert product.corner_cut_term == pytest.approx(cuts, rel=1e-12)
    assert product.corner_term == pytest.approx(corners, rel=1e-12)
    assert product.aspect == pytest.approx(total, rel=1e-12)
    assert product.width == pytest.approx(total * leff, rel=1e-12)

    assert cli.main(aspect_command(EXAMPLE)) == 0
    rows = printed(capsys.readouterr().out)
    assert round(rows["(W/L)eff"], 2) == 13.91
    assert round(rows["equivalent W = (W/L)eff * Leff"], 3) == 2.726


# ---------------------------------------------------------------------------
# guards
# ---------------------------------------------------------------------------

REFUSED = {
    "alpha = 1":            ({"alpha": 1.0}, "alpha"),
    "alpha = 0":            ({"alpha": 0.0}, "alpha"),
    "LD = L":               ({"LD": 0.21}, "Leff"),
    "c = d/2":              ({"c": 0.27}, "c ="),
    "c negative":           ({"c": -0.0001}, "c ="),
    "A = 8L":               ({"strip": 8.0 * 0.21}, "strip A"),
    "Leff 4.401 um":        ({"L": 4.401 + 0.014}, "length limit"),
    # at the length bound (Leff 4.40 um) (W/L)eff meets the aspect limit near A = 4.667 um
    "aspect below limit":   ({"L": 4.414, "strip": 4.677}, "aspect limit"),
    # the architecture's case: alpha 0.01 at Leff 20 um gives 1.60
    "alpha 0.01 Leff 20 um": ({"alpha": 0.01, "L": 20.014}, "aspect limit"),
}


@pytest.mark.parametrize("change, named", REFUSED.values(), ids=REFUSED.keys())
def test_point_just_past_a_guard_exits_2(change, named, capsys):
    assert cli.main(aspect_command(STUDY | change)) == 2
    error = capsys.readouterr().err
    assert error.startswith("mlp: refused:")
    assert named in error

    with pytest.raises(geometry.GeometryError):
        figures(STUDY | change)


ACCEPTED = {
    "Leff 4.40 um":         {"L": 4.40 + 0.014},
    "aspect above limit":   {"L": 4.414, "strip": 4.657},
    "c = 0":                {"c": 0.0},
}


@pytest.mark.parametrize("change", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_point_just_inside_the_guards_is_accepted(change, capsys):
    assert cli.main(aspect_command(STUDY | change)) == 0
    assert capsys.readouterr().err == ""


# ---------------------------------------------------------------------------
# junction figures by hand
# ---------------------------------------------------------------------------

JUNCTION_TABLES = {
    "unit":   "cells/unit_elt.toml",
    "differ": "tests/cases/unit_elt_all_differ.toml",
}

# AD, AS in um2 and PD, PS in um, worked from the tables below
JUNCTIONS = {
    "unit":   {"AD": 0.0766,  "AS": 0.9698, "PD": 1.049706, "PS": 6.920538},
    "differ": {"AD": 0.12555, "AS": 1.3191, "PD": 1.334558, "PS": 8.488528},
}


def junctions_by_hand(table: dict) -> dict[str, float]:
    d, c, lm = table["d"], table["c"], table["lm"]
    extent, strip = table["source_extent"], table["strip"]

    # drain octagon
    drain_area = d**2 - 2 * c**2
    drain_perimeter = 4 * (d - 2 * c) + 4 * math.sqrt(2) * c

    # outer gate edge
    gate_outer = d + 2 * lm
    outer_cut = c + table["outer_cut_step"]
    outer_area = gate_outer**2 - 2 * outer_cut**2
    outer_perimeter = 4 * (gate_outer - 2 * outer_cut) + 4 * math.sqrt(2) * outer_cut

    # Source square less the octagon and the strip that crosses it. The strip takes its width off
    # the square and off the octagon, and adds its two sides of one extent each.
    side = gate_outer + 2 * extent
    source_area = side**2 - outer_area - strip * extent
    source_perimeter = 4 * side + outer_perimeter + 2 * extent - 2 * strip

    return {"AD": drain_area, "AS": source_area, "PD": drain_perimeter, "PS": source_perimeter}


@pytest.mark.parametrize("name", JUNCTION_TABLES)
def test_junction_figures_by_hand(name):
    path = cells.ROOT / JUNCTION_TABLES[name]
    table = tomllib.loads(path.read_text())["unit_elt"]
    assert table["c"] > 0.0, f"{path}: the hand calculation assumes cut corners"
    hand = junctions_by_hand(table)
    for figure, value in JUNCTIONS[name].items():
        assert hand[figure] == pytest.approx(value, abs=5e-7), figure

    unit = geometry.UnitElt.load(path)
    product = {"AD": unit.drain_area, "AS": unit.source_area,
               "PD": unit.drain_perimeter, "PS": unit.source_perimeter}
    for figure, value in hand.items():
        assert product[figure] == pytest.approx(value, rel=1e-9), figure


def test_table_for_the_junction_figures_has_no_equal_values():
    # equal dimensions can hide a term swapped for another, as lm and strip do in the unit table
    table = tomllib.loads((cells.ROOT / JUNCTION_TABLES["differ"]).read_text())["unit_elt"]
    values = [value for value in table.values() if isinstance(value, float)]
    assert len(values) == 6
    assert len(set(values)) == len(values)
