# ---------------------------------------------------------------------------
# test_extracted.py : signoff's extracted twin netlists, read and checked
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from mlp import cells, extracted

INV = "sky130_fd_sc_hd__inv_1"
FIXTURES = Path(__file__).with_name("fixtures")
FIXTURE = FIXTURES / f"{INV}.spice"
KIT_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def place(source: Path, build: Path, cell: str = INV) -> Path:
    target = extracted.netlist_path(build, cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)
    return target


@pytest.fixture(scope="module")
def inv_kit(kit):
    text = cells.subckt_text(kit, INV)
    return cells.subckt_ports(kit, INV), extracted.transistors(text, "kit")


# ---------------------------------------------------------------------------
# handwritten cases
# ---------------------------------------------------------------------------

def test_netlist_path(build):
    assert extracted.netlist_path(build, INV) == build / "extracted" / f"{INV}.spice"


def test_kit_transistor_counts(kit, inv_kit):
    assert inv_kit == (KIT_PORTS, 2)
    assert extracted.transistors(cells.subckt_text(kit, "sky130_fd_sc_hd__mux2_1"), "kit") == 12


def test_good_netlist_reads_unchanged(build, cases):
    path = place(cases / "extracted_good.spice", build)
    text = extracted.read(build, INV, KIT_PORTS, 2)
    assert text == path.read_text()
    assert extracted.ports(text) == KIT_PORTS


def test_port_order_follows_the_netlist(build, cases):
    place(cases / "extracted_port_order.spice", build)
    text = extracted.read(build, INV, KIT_PORTS, 2)
    assert extracted.ports(text) == ["Y", "A", "VPWR", "VPB", "VNB", "VGND"]


def test_missing_netlist_names_the_command(build):
    with pytest.raises(extracted.ExtractedError,
                       match=rf"{INV}\.spice is missing; `signoff extract signoff/twins_extracted\.toml {INV}`"):
        extracted.read(build, INV, KIT_PORTS, 2)


@pytest.mark.parametrize("case, message", [
    ("extracted_wrong_name", rf"\.subckt is sky130_fd_sc_hd__inv_2, not {INV}"),
    ("extracted_missing_port", r"missing: VPB; extra: none"),
    ("extracted_device_short", rf"1 transistors, the kit's {INV} has 2"),
    ("extracted_garbled", r"line 4: parameter 'pd=' is not KEY=NUMBER"),
    ("extracted_include", r"line 3: \.include is not expected"),
])
def test_bad_netlist_is_refused(build, cases, case, message):
    place(cases / f"{case}.spice", build)
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read(build, INV, KIT_PORTS, 2)


# ---------------------------------------------------------------------------
# signoff's own netlist
# ---------------------------------------------------------------------------

def test_fixture_is_the_kit_cell(build, inv_kit):
    path = place(FIXTURE, build)
    kit_ports, kit_devices = inv_kit
    text = extracted.read(build, INV, kit_ports, kit_devices)
    assert text == path.read_text()
    assert extracted.ports(text) == kit_ports
    assert extracted.parse(text)[0].capacitors == 15


def test_run_extract_writes_the_fixture(build):
    (path,) = extracted.run_extract(extracted.CONFIG, [INV], build=build)
    assert path == extracted.netlist_path(build, INV)
    assert path.read_text() == FIXTURE.read_text().split("\n", 1)[1]


def test_run_extract_refuses_an_unknown_cell(build):
    with pytest.raises(extracted.ExtractedError, match="nokit_cell"):
        extracted.run_extract(extracted.CONFIG, ["nokit_cell"], build=build)
