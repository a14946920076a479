# ---------------------------------------------------------------------------
# test_derived_netlists.py : ELT netlists derived from the twins' subcircuits
# ---------------------------------------------------------------------------
import re

import pytest

from mlp import cells
from mlp.cells import CellError, KitDevice

ELT_CELLS = ["elt_inv_x1", "elt_inv_x4", "elt_nand2", "elt_nor2", "elt_mux2"]
PFET = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module", params=ELT_CELLS)
def derived(request, kit):
    cell = cells.load(request.param, kit)
    return cell, cells.netlist_text(cell, "eq1", kit), cells.kit_devices(kit, cell.twin)


def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_device_counts_equal_the_twin(derived):
    cell, text, twin = derived
    lines = instances(text)
    assert len(lines) == len(twin)
    assert sum(words[5] == cells.NFET for words in lines) == sum(item.model == cells.NFET for item in twin)
    assert [words[0] for words in lines] == [item.name for item in twin]


def test_no_multiplier(derived):
    _, text, _ = derived
    assert not re.search(r"\bm\s*=", text, re.I)


def test_ports_and_pmos_lines_are_the_kit_s(derived, kit):
    cell, text, twin = derived
    assert text.splitlines()[1] == f".subckt {cell.name} {' '.join(cells.subckt_ports(kit, cell.twin))}"
    kept = {item.line for item in twin if item.model != cells.NFET}
    assert kept <= set(text.splitlines())
    assert all(item.model in (cells.NFET, PFET) for item in twin)


def test_vgnd_is_always_outside(derived):
    _, text, twin = derived
    for words in instances(text):
        if words[5] != cells.NFET:
            continue
        drain, source = words[1], words[3]
        assert drain != "VGND"
        assert re.search(r"\bad=0\.0766", " ".join(words)) and re.search(r"\bas=0\.9698", " ".join(words))
    grounded = [item for item in twin if item.model == cells.NFET and "VGND" in (item.drain, item.source)]
    assert grounded


def test_stack_of_nand2_puts_the_inner_diffusion_toward_the_output(kit):
    text = cells.netlist_text(cells.load("elt_nand2", kit), "eq1", kit)
    nodes = {words[2]: (words[1], words[3]) for words in instances(text) if words[5] == cells.NFET}
    assert nodes == {"A": ("Y", "a_113_47#"), "B": ("a_113_47#", "VGND")}


def test_mux2_inner_diffusions(kit):
    text = cells.netlist_text(cells.load("elt_mux2", kit), "eq1", kit)
    nodes = {words[0]: (words[1], words[3]) for words in instances(text) if words[5] == cells.NFET}
    assert nodes["X1"] == ("a_76_199#", "a_439_47#")
    assert nodes["X5"] == ("a_76_199#", "a_218_47#")
    assert nodes["X7"] == ("X", "VGND")
    assert nodes["X11"] == ("a_439_47#", "VGND")


def nfet(name, drain, gate, source):
    return KitDevice(name, drain, gate, source, "VNB", cells.NFET, "")


def test_finger_between_two_nodes_equally_near_ground_is_refused():
    devices = [nfet("X0", "n1", "A", "VGND"), nfet("X1", "n2", "B", "VGND"), nfet("X2", "n1", "C", "n2")]
    distances = cells.ground_distances(devices)
    with pytest.raises(CellError, match="equally near VGND"):
        cells.elt_terminals(devices[2], distances, "made_up")


def test_finger_with_no_path_to_ground_is_refused():
    devices = [nfet("X0", "Y", "A", "VGND"), nfet("X1", "p", "B", "q")]
    with pytest.raises(CellError, match="no NMOS path"):
        cells.elt_terminals(devices[1], cells.ground_distances(devices), "made_up")


def test_ground_distances_in_either_terminal_order():
    forward = [nfet("X0", "Y", "A", "n1"), nfet("X1", "n1", "B", "VGND")]
    backward = [nfet("X0", "n1", "A", "Y"), nfet("X1", "VGND", "B", "n1")]
    for devices in (forward, backward):
        distances = cells.ground_distances(devices)
        assert distances == {"VGND": 0, "n1": 1, "Y": 2}
        assert cells.elt_terminals(devices[0], distances, "made_up") == ("Y", "n1")
        assert cells.elt_terminals(devices[1], distances, "made_up") == ("n1", "VGND")
