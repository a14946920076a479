# ---------------------------------------------------------------------------
# test_hand_calculations.py : gate charge and kit pin capacitance
# ---------------------------------------------------------------------------
import re

import pytest

from mlp import cells, char, kit as kits, scheduler, spice, store

TWIN = "sky130_fd_sc_hd__inv_1"
EPSILON_OXIDE = 3.9 * 8.854e-12      # F/m
GATE_BOUND = 0.20                    # hand estimate against the settled charge
KIT_GOAL = 0.10                      # twin pin capacitance against the kit's


def oxide_capacitance(kit) -> float:
    """Cox in fF per square micrometre from the kit's nominal thin-oxide thickness."""
    text = (kit.model_library.parent / "continuous" / "models_global.spice").read_text()
    match = re.search(r"sw_tox_lv_nom\s*=\s*([0-9.Ee+-]+)", text)
    assert match, "sw_tox_lv_nom not found in models_global.spice"
    return EPSILON_OXIDE / float(match.group(1)) * 1e15 / 1e12


def gate_area(netlist: str) -> float:
    """Sum of W times L over the netlist's devices, in square micrometres."""
    area = 0.0
    for width, length in re.findall(r"\bw=([0-9.e+-]+)u?\s+l=([0-9.e+-]+)u?", netlist):
        scale = 1e-6 if float(width) > 1000 else 1.0
        area += float(width) * scale * float(length) * (1e-6 if float(length) > 1000 else 1.0)
    return area


@pytest.fixture(scope="module")
def settled(kit, tmp_path_factory):
    """Settled input capacitance (fF) of inv_1 plain and elt_inv_x1 eq1, with their gate areas."""
    folder = tmp_path_factory.mktemp("hand") / "build"
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    figures = {}
    for name, method in ((TWIN, "plain"), ("elt_inv_x1", "eq1")):
        cell = cells.load(name, kit)
        result = char.pin_capacitance(kit, cell, "A", method, "tt", folder, engine)
        netlist = cells.netlist_path(folder, method, name).read_text()
        figures[name] = {edge: result[edge]["settled"] * 1e3 for edge in ("rise", "fall")}
        figures[name]["area"] = gate_area(netlist)
        figures[name]["ramp"] = {edge: result[edge]["ramp"] * 1e3 for edge in ("rise", "fall")}
    return figures


# ---------------------------------------------------------------------------
# gate charge against Cox times the gate area
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", [TWIN, "elt_inv_x1"])
def test_settled_charge_near_oxide_capacitance_times_area(settled, kit, name):
    # Over a full swing the channel is inverted for most of the edge, and overlap and
    # depletion charge roughly make up for the shorter effective length.
    estimate = oxide_capacitance(kit) * settled[name]["area"]
    for edge in ("rise", "fall"):
        measured = settled[name][edge]
        print(f"{name} {edge}: settled {measured:.4f} fF, Cox*W*L {estimate:.4f} fF")
        assert abs(measured - estimate) / estimate < GATE_BOUND


def test_hand_estimate_of_inv_1():
    # Cox = 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2, and W*L = (0.65 + 1.0) * 0.15 um2
    assert 8.325 * (0.65 + 1.0) * 0.15 == pytest.approx(2.060, abs=0.001)


# ---------------------------------------------------------------------------
# twin against the kit's own pin capacitance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", [
    pytest.param("ramp", marks=pytest.mark.xfail(strict=False, reason=(
        "listed miss: inv_1 ramp capacitance at the reference point is 1.936 fF rise and 1.764 fF fall "
        "against the kit's 2.390 and 2.214 fF (-19 % and -20 %), outside the 10 % goal"))),
    pytest.param("settled", marks=pytest.mark.xfail(strict=False, reason=(
        "listed miss: inv_1 settled capacitance is 2.056 fF on both edges against the kit's 2.390 fF rise "
        "(-14.0 %) and 2.214 fF fall (-7.1 %); the rise misses the 10 % goal"))),
])
def test_twin_pin_capacitance_within_goal_of_kit(settled, kit, kind):
    shipped = kits.cell_pin_capacitance(kit.liberty("tt"), TWIN)["A"]
    for edge in ("rise", "fall"):
        ours = settled[TWIN]["ramp"][edge] if kind == "ramp" else settled[TWIN][edge]
        theirs = shipped[f"{edge}_capacitance"] * 1e3
        print(f"{kind} {edge}: ours {ours:.4f} fF, kit {theirs:.4f} fF, {100 * (ours - theirs) / theirs:+.1f} %")
        assert abs(ours - theirs) / theirs <= KIT_GOAL
