# ---------------------------------------------------------------------------
# test_wires.py : met1 wire figures, SPEF and SPICE writers
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from mlp import kit as kits, wires

# figures of the kit's nominal tech LEF, layer met1
WIDTH = 0.14                 # um
RPERSQ = 0.125               # ohm/square
CPERSQDIST = 25.7784e-6      # pF/um^2
EDGE = 40.567e-6             # pF/um
C_PER_UM = 84.742976e-18     # F/um, CPERSQDIST*WIDTH + 2*EDGE
R_PER_UM = 0.892857143       # ohm/um, RPERSQ/WIDTH

LENGTH = 20.0                # um per sink
FAN = wires.Net("fan", "drive/Y", ("load1/A", "load2/A", "load3/A"))
STA_GOAL = 1e-3
STA_GUARD = 120              # s


@pytest.fixture(scope="module")
def met1(kit):
    return wires.metal(wires.tech_lef(kit))


def near(value, rel):
    # pytest.approx alone would pass any two figures in farads on its 1e-12 absolute floor
    return pytest.approx(value, rel=rel, abs=0.0)


def node(pin):
    return "n_" + pin.replace("/", "_")


# ---------------------------------------------------------------------------
# figures against the hand calculation
# ---------------------------------------------------------------------------

def test_fanout_net_against_hand_calculation(met1):
    assert met1.layer == "met1" and met1.width == WIDTH
    assert met1.r_per_um == near(R_PER_UM, 1e-6)
    assert met1.c_per_um == near(C_PER_UM, 1e-6)

    parts = wires.branches(FAN, met1, LENGTH)
    assert [branch.sink for branch in parts] == list(FAN.sinks)
    assert sum(branch.r for branch in parts) == near(3 * LENGTH * R_PER_UM, 1e-6)
    assert wires.net_capacitance(FAN, met1, LENGTH) == near(5.08457856e-15, 1e-6)


# ---------------------------------------------------------------------------
# OpenSTA reads the SPEF
# ---------------------------------------------------------------------------

def test_opensta_reports_the_wire_capacitance(kit, met1, cases, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not found on PATH"

    nets = [wires.Net("a", "a", ("drive/A",)), FAN]
    nets += [wires.Net(f"y{k}", f"load{k}/Y", (f"y{k}",)) for k in (1, 2, 3)]
    ports = {"a": "I", "y1": "O", "y2": "O", "y3": "O"}
    spef = tmp_path / "wires_fanout.spef"
    spef.write_text(wires.spef_text("wires_fanout", nets, met1, LENGTH, ports))
    script = tmp_path / "report.tcl"
    script.write_text("\n".join([
        f"read_liberty {kit.liberty('tt')}",
        f"read_verilog {cases / 'wires_fanout.v'}",
        "link_design wires_fanout",
        "puts spef-start",
        f"read_spef {spef}",
        "puts spef-end",
        "set_cmd_units -capacitance fF",
        "report_net -digits 6 fan",
        "report_parasitic_annotation",
        "",
    ]))
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=STA_GUARD, cwd=tmp_path)
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0, output

    reading = output[output.index("spef-start"):output.index("spef-end")]
    assert not re.search(r"^\s*(Warning|Error)", reading, re.M), reading
    assert not re.search(r"^\s*Error", output, re.M), output
    assert "Found 0 unannotated drivers." in output

    # a corner range prints as low-high
    wire = re.search(r"^\s*Wire capacitance:\s*([0-9.]+)(?:-([0-9.]+))?\s*$", output, re.M)
    assert wire, "no 'Wire capacitance' line in report_net"
    expected = 3 * LENGTH * C_PER_UM / 1e-15
    for value in filter(None, wire.groups()):
        assert float(value) == near(expected, STA_GOAL)


# ---------------------------------------------------------------------------
# SPEF and SPICE carry the same R and C
# ---------------------------------------------------------------------------

def _spef_figures(text):
    caps, resistors, totals = {}, {}, {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            net, totals[words[1]] = words[1], float(words[2]) * 1e-15
        elif words[0].startswith("*"):
            section = words[0]
        elif section == "*CAP":
            caps[node(words[1].replace(":", "/"))] = float(words[2]) * 1e-15
            totals[net] -= float(words[2]) * 1e-15
        elif section == "*RES":
            resistors[node(words[1].replace(":", "/")), node(words[2].replace(":", "/"))] = float(words[3])
    return caps, resistors, totals


def _spice_figures(lines):
    caps, resistors = {}, {}
    for line in lines:
        name, first, second, value = line.split()
        if name.startswith("rw_"):
            assert (first, second) not in resistors
            resistors[first, second] = float(value)
        else:
            assert name.startswith("cw_") and second == "0", line
            caps[first] = caps.get(first, 0.0) + float(value)
    return caps, resistors


def test_spef_and_spice_carry_the_same_rc(met1):
    nets = [FAN, wires.Net("b", "drive2/X", ("q", "load4/B"))]
    spef = wires.spef_text("two", nets, met1, LENGTH, {"q": "O"})
    lines = wires.spice_lines(nets, met1, LENGTH, node)

    names = [line.split()[0] for line in lines]
    assert len(lines) == 3 * 5 and len(set(names)) == len(names)
    spef_caps, spef_resistors, leftover = _spef_figures(spef)
    spice_caps, spice_resistors = _spice_figures(lines)
    assert all(abs(value) < 1e-21 for value in leftover.values()), leftover

    assert spef_resistors.keys() == spice_resistors.keys() and len(spef_resistors) == 5
    for pair, value in spef_resistors.items():
        assert spice_resistors[pair] == near(value, 1e-5)
        assert value == near(LENGTH * R_PER_UM, 1e-6)
    assert spef_caps.keys() == spice_caps.keys()
    for pin, value in spef_caps.items():
        assert spice_caps[pin] == near(value, 1e-5)
    assert spef_caps[node("drive/Y")] == near(1.5 * LENGTH * C_PER_UM, 1e-6)
    assert spef_caps[node("q")] == near(0.5 * LENGTH * C_PER_UM, 1e-6)


# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, item", [
    ("wires_missing.lef", "cannot read"),
    ("wires_no_met1.lef", "layer met1"),
    ("wires_no_units.lef", "UNITS"),
    ("wires_garbled.lef", "EDGECAPACITANCE"),
])
def test_bad_tech_lef(cases, name, item):
    with pytest.raises(wires.WireError, match=rf"{name}.*{item}|{item}.*{name}"):
        wires.metal(cases / name)


@pytest.mark.parametrize("net, length", [
    (wires.Net("fan", "drive/Y", ()), LENGTH),
    (FAN, 0.0),
    (wires.Net("fan", "drive/Y", ("load1/A", "load1/A")), LENGTH),
])
def test_bad_net(met1, net, length):
    with pytest.raises(wires.WireError, match="net fan"):
        wires.branches(net, met1, length)


def test_shortest_length_passes(met1):
    assert wires.net_capacitance(FAN, met1, 1e-3) == near(3e-3 * C_PER_UM, 1e-6)


def test_port_direction_must_match(met1):
    with pytest.raises(wires.WireError, match="port q"):
        wires.spef_text("one", [wires.Net("b", "drive2/X", ("q",))], met1, LENGTH, {"q": "I"})


def test_wrong_kit():
    with pytest.raises(kits.KitError) as error:
        kits.Kit.open("nokit")
    assert "nokit" in str(error.value) and "\n" not in str(error.value)
