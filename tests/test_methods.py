# ---------------------------------------------------------------------------
# test_methods.py : width methods of the unit ELT in cell netlists
# ---------------------------------------------------------------------------
import re

import pytest

from mlp import bins, cells, char, cli, device, geometry, kit as kits, spice

DRIVE_BOUND = 0.01           # split against eq1fit DC drive


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("methods") / "build"


@pytest.fixture(scope="module")
def netlists(kit, folder):
    cell = cells.load("elt_inv_x1", kit)
    return {method: cells.write_netlist(cell, method, kit, folder).read_text() for method in cells.METHODS}


def width_of(netlist: str) -> float:
    (width,) = re.findall(r"^X0 .* w=([0-9.]+) ", netlist, re.M)
    return float(width)


# ---------------------------------------------------------------------------
# device rules
# ---------------------------------------------------------------------------

def test_every_method_netlist_lies_inside_the_bins(kit, netlists):
    for method, text in netlists.items():
        assert bins.check_netlist(kit, text, "elt_inv_x1", method) == [], method


def test_perimeter_and_eq1fit_widths(kit, netlists):
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    assert width_of(netlists["perimeter"]) == pytest.approx(1.400122, abs=1e-6)
    fitted = unit.aspect(geometry.ALPHA_FITTED, kit.nfet_lint("tt")).width
    assert width_of(netlists["eq1fit"]) == pytest.approx(fitted, abs=1e-6)
    assert width_of(netlists["split"]) == pytest.approx(fitted, abs=1e-6)


def test_magic_netlist_carries_the_extracted_width(folder, netlists):
    extracted = (folder / "extract" / "unit_elt" / "unit_elt.spice").read_text()
    assert width_of(netlists["magic"]) == pytest.approx(float(re.search(r" w=([0-9.]+)", extracted).group(1)))


def test_split_capacitor_is_the_rest_of_the_drawn_area(kit, folder, netlists):
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    engine = spice.Engine(folder / "run", spice.Cache(folder / "cache"), 2)
    per_area = device.area_capacitance(kit, "tt", folder, engine)["capacitance"]
    (value,) = re.findall(r"^CX0 A VGND (\S+)$", netlists["split"], re.M)
    rest = unit.gate_area - width_of(netlists["split"]) * unit.lm
    assert float(value) == pytest.approx(rest * per_area, rel=1e-5)
    # the rest of 0.23335 um2 less 1.4587 x 0.15 um2, near Cox's 8.3 fF/um2, is about 0.1 fF
    assert 0.05e-15 < float(value) < 0.2e-15
    for method in ("eq1", "eq1fit", "magic", "perimeter"):
        assert not re.search(r"^C", netlists[method], re.M), method


def test_split_drive_within_1_percent_of_eq1fit(kit, folder):
    engine = spice.Engine(folder / "run", spice.Cache(folder / "cache"), 2)
    lines = {method: cells.unit_elt_lines(method, kit, folder)[0] for method in ("eq1fit", "split")}
    table = device.device_table(kit, "tt", lines, folder, engine)
    ratio = table["split"]["drain_current"] / table["eq1fit"]["drain_current"]
    print(f"split {table['split']['drain_current'] * 1e6:.3f} uA, eq1fit "
          f"{table['eq1fit']['drain_current'] * 1e6:.3f} uA")
    assert abs(ratio - 1.0) <= DRIVE_BOUND

    # the extra gate charge is the capacitor's over the full swing
    capacitance = cells.unit_elt_lines("split", kit, folder)[1]["rest"]
    extra = table["split"]["gate_charge"] - table["eq1fit"]["gate_charge"]
    assert extra == pytest.approx(capacitance * kits.corner("tt").vdd, rel=0.01)


# ---------------------------------------------------------------------------
# refusals
# ---------------------------------------------------------------------------

def test_netlist_with_a_device_below_every_bin_is_refused(kit, cases, tmp_path):
    cell = cells.load("elt_inv_x1", kit)
    narrow = cases / "unit_elt_narrow.toml"
    text = cells.netlist_text(cell, "perimeter", kit, unit_path=narrow)
    (miss,) = bins.check_netlist(kit, text, cell.name, "perimeter")
    assert (miss.cell, miss.method, miss.device) == ("elt_inv_x1", "perimeter", "X0")
    with pytest.raises(cells.CellError, match="(?s)outside every model bin.*elt_inv_x1 perimeter X0 .* W 0.36 um"):
        cells.write_netlist(cell, "perimeter", kit, tmp_path, unit_path=narrow)
    assert not cells.netlist_path(tmp_path, "perimeter", cell.name).exists()


@pytest.mark.parametrize("method, named", [("magic", "Magic extraction"), ("split", "gate capacitance per area")])
def test_drawn_method_without_its_figures_is_refused(method, named):
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    with pytest.raises(cells.CellError, match=named):
        cells.elt_device(unit, method, 0.0119)


def test_drawn_method_without_a_build_folder_is_refused(kit):
    cell = cells.load("elt_inv_x1", kit)
    with pytest.raises(cells.CellError, match="build folder"):
        cells.netlist_text(cell, "magic", kit)


def test_study_lists_every_bin_miss_and_goes_on(kit, monkeypatch, capsys, build):
    def outside(kit, text, cell, method):
        return [bins.Miss(cell, method, "XMN0", cells.NFET, bins.size_um("0.41"), bins.size_um("0.15"))]

    monkeypatch.setattr(cli, "SAMPLE", {"eq1": ["elt_inv_x1"], "eq1fit": ["elt_inv_x1"]})
    monkeypatch.setattr(cells.bins, "check_netlist", outside)
    stale = char.measurement_path(build, "tt", "eq1", "elt_inv_x1")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")

    assert cli.main(["study", "--kit", "sky130A"]) == 1
    out = capsys.readouterr().out
    assert "left out, devices outside every model bin (2):" in out
    assert "elt_inv_x1 eq1 XMN0" in out and "elt_inv_x1 eq1fit XMN0" in out
    assert not stale.exists()
    assert not (build / "lib").exists()
