# ---------------------------------------------------------------------------
# test_geometry.py : Eq. 1 figures, guards and mlp aspect
# ---------------------------------------------------------------------------
import math
import re

import pytest

from mlp import cli, geometry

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
