# ---------------------------------------------------------------------------
# test_methods.py : width methods of the unit ELT in cell netlists
# ---------------------------------------------------------------------------
import re

import pytest

from mlp import bins, cells, char, cli, device, geometry, kit as kits, layout, scheduler, spice, store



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
    assert width_of(netlists["perimeter"]) == pytest.approx(1.550122, abs=1e-6)
    fitted = unit.aspect(geometry.ALPHA_FITTED, kit.nfet_lint("tt")).width
    assert width_of(netlists["eq1fit"]) == pytest.approx(fitted, abs=1e-6)
    assert width_of(netlists["split"]) == pytest.approx(fitted, abs=1e-6)


def test_magic_netlist_carries_the_extracted_width(folder, netlists):
    extracted = (folder / "extract" / "unit_elt" / "unit_elt.spice").read_text()
    assert width_of(netlists["magic"]) == pytest.approx(float(re.search(r" w=([0-9.]+)", extracted).group(1)))


def test_split_capacitor_is_the_rest_of_the_drawn_area(kit, folder, netlists):
    drawn = layout.drawn_figures(folder / "gds" / f"{layout.CELL}.gds")
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    per_area = device.area_capacitance(kit, "tt", folder, engine)["capacitance"]
    (value,) = re.findall(r"^CX0 A VGND (\S+)$", netlists["split"], re.M)
    rest = drawn["gate_area"] - width_of(netlists["split"]) * 0.15
    assert float(value) == pytest.approx(rest * per_area, rel=1e-5)
    # the rest of 0.2761 um2 (ring and strip) less 1.4587 x 0.15 um2, at about 6.2 fF/um2, is about 0.36 fF
    assert 0.25e-15 < float(value) < 0.5e-15
    for method in ("eq1", "eq1fit", "magic", "perimeter"):
        assert not re.search(r"^C", netlists[method], re.M), method


def test_split_corrections_follow_the_drawn_edges(kit, folder, netlists):
    # elt_inv_x1's NMOS has its drain on Y and its source on VGND
    drawn = layout.drawn_figures(folder / "gds" / f"{layout.CELL}.gds")
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    width = width_of(netlists["split"])
    overlap = device.overlap_per_length(kit, "tt", f"X0 d g s b {cells.NFET} w={width} l=0.15", folder, engine)
    (drain,) = re.findall(r"^CX0_d A Y (\S+)$", netlists["split"], re.M)
    (source,) = re.findall(r"^CX0_s A VGND (\S+)$", netlists["split"], re.M)
    assert float(drain) == pytest.approx((drawn["drain_edge"] - width) * overlap["drain"], rel=1e-5)
    assert float(source) == pytest.approx((drawn["source_edge"] - width) * overlap["source"], rel=1e-5)
    # 1.0497 um of drain edge and 2.4705 um of source edge against W 1.4587 um, at about 0.25 fF/um
    assert -0.12e-15 < float(drain) < -0.08e-15
    assert 0.22e-15 < float(source) < 0.28e-15


def test_split_drive_within_1_percent_of_eq1fit(kit, folder):
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    lines = {method: cells.unit_elt_lines(method, kit, folder)[0] for method in ("eq1fit", "split")}
    table = device.device_table(kit, "tt", lines, folder, engine)
    error, passed = device.drive_verdict(table["split"]["drain_current"], table["eq1fit"]["drain_current"])
    print(f"split {table['split']['drain_current'] * 1e6:.3f} uA, eq1fit "
          f"{table['eq1fit']['drain_current'] * 1e6:.3f} uA, {error:+.4%}")
    assert passed

    # with drain, source and body at 0 V every capacitor of split takes its C x VDD
    elt = cells.unit_elt_lines("split", kit, folder)[1]
    capacitance = elt["rest"] + sum(elt["corrections"].values())
    extra = table["split"]["gate_charge"] - table["eq1fit"]["gate_charge"]
    assert extra == pytest.approx(capacitance * kits.corner("tt").vdd, rel=0.01)


def test_split_terminal_benches_hold_the_drawn_edges(kit, folder):
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    lines, elt = cells.unit_elt_lines("split", kit, folder)
    verdicts = device.terminal_benches(kit, "tt", lines, elt["rest"], elt["edges"], elt["l"], folder, engine)
    for terminal, verdict in verdicts.items():
        print(f"{terminal}: split {verdict['split'] * 1e15:.5f} fC, device of the edge "
              f"{verdict['reference'] * 1e15:.5f} fC, {verdict['error']:+.4%}")
        assert verdict["passed"], terminal


def test_split_with_drain_and_source_corrections_exchanged_fails_the_benches(kit, folder):
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    _, elt = cells.unit_elt_lines("split", kit, folder)
    exchanged = dict(elt, corrections={"drain": elt["corrections"]["source"],
                                       "source": elt["corrections"]["drain"]})
    lines = cells.elt_lines("XM0", "d", "g", "s", "b", exchanged)
    verdicts = device.terminal_benches(kit, "tt", lines, elt["rest"], elt["edges"], elt["l"], folder, engine)
    assert not verdicts["drain"]["passed"] and not verdicts["source"]["passed"]
    assert verdicts["drain"]["error"] > 0.5 and verdicts["source"]["error"] < -0.2


@pytest.mark.parametrize("terminal", ["drain", "source"])
@pytest.mark.parametrize("share, passed", [(0.0098, True), (0.0102, False), (-0.0098, True), (-0.0102, False)])
def test_correction_moved_by_about_one_percent_of_the_edge_charge(kit, folder, terminal, share, passed):
    # The benches meet the drawn edges within about 0.004 %, so a correction moved by 0.98 % of the
    # edge's charge passes and one moved by 1.02 % fails.
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)
    _, elt = cells.unit_elt_lines("split", kit, folder)
    moved = share * elt["edges"][terminal] * elt["overlap"][terminal]
    changed = dict(elt, corrections=dict(elt["corrections"], **{terminal: elt["corrections"][terminal] + moved}))
    lines = cells.elt_lines("XM0", "d", "g", "s", "b", changed)
    verdicts = device.terminal_benches(kit, "tt", lines, elt["rest"], elt["edges"], elt["l"], folder, engine)
    assert verdicts[terminal]["passed"] == passed
    other = "source" if terminal == "drain" else "drain"
    assert verdicts[other]["passed"]


@pytest.mark.parametrize("bound, status", [(device.BENCH_BOUND, 0), (1e-7, 1)], ids=["one-percent", "past"])
def test_device_command_fails_on_a_bench_miss(monkeypatch, capsys, bound, status):
    # the benches meet each drawn edge within about 0.004 %, so a bound of 1e-5 % fails both
    monkeypatch.setattr(device, "BENCH_BOUND", bound)
    assert cli.main(["device"]) == status
    out = capsys.readouterr().out
    assert "| drain | 1.0497 | -0.10" in out and "| source | 2.4705 | +0.24" in out
    assert ("device check FAILED" in out) == bool(status)


@pytest.mark.parametrize("terminal", ["drain", "source"])
def test_correction_that_leaves_a_negative_overlap_is_refused(kit, folder, terminal):
    _, elt = cells.unit_elt_lines("split", kit, folder)
    # W x overlap per length plus the correction, just below zero
    floor = -elt["w"] * elt["overlap"][terminal]
    for correction, refused in ((floor * 0.999, False), (floor * 1.001, True)):
        changed = dict(elt, corrections=dict(elt["corrections"], **{terminal: correction}))
        if refused:
            with pytest.raises(cells.CellError, match=f"gate-to-{terminal} overlap at .* not positive"):
                cells.elt_lines("X0", "Y", "A", "VGND", "VNB", changed)
        else:
            assert len(cells.elt_lines("X0", "Y", "A", "VGND", "VNB", changed)) == 4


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


@pytest.mark.parametrize("method, drawn, named", [
    ("magic", None, "Magic extraction"),
    ("split", None, "gate capacitance per area"),
    ("split", {"area_capacitance": 6.2e-15}, "overlap per length and the figures of the drawn layout"),
], ids=["magic", "split-no-area", "split-no-layout"])
def test_drawn_method_without_its_figures_is_refused(method, drawn, named):
    unit = geometry.UnitElt.load(cells.UNIT_ELT_FILE)
    with pytest.raises(cells.CellError, match=named):
        cells.elt_device(unit, method, 0.0119, drawn)


def test_drawn_method_without_a_build_folder_is_refused(kit):
    cell = cells.load("elt_inv_x1", kit)
    with pytest.raises(cells.CellError, match="build folder"):
        cells.netlist_text(cell, "magic", kit)


def test_study_lists_every_bin_miss_and_goes_on(kit, monkeypatch, capsys, build):
    def outside(kit, text, cell, method):
        return [bins.Miss(cell, method, "XMN0", cells.NFET, bins.size_um("0.41"), bins.size_um("0.15"))]

    monkeypatch.delenv("MLP_BUILD", raising=False)
    monkeypatch.setattr(cli, "STUDY", {"eq1": ["elt_inv_x1"], "eq1fit": ["elt_inv_x1"]})
    monkeypatch.setattr(cells.bins, "check_netlist", outside)
    stale = char.measurement_path(build, "tt", "eq1", "elt_inv_x1")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")

    assert cli.main(["study", "--kit", "sky130A"]) == 1
    out = capsys.readouterr().out
    for method in ("eq1", "eq1fit"):
        assert f"FAILED elt_inv_x1 {method}: devices outside every model bin: elt_inv_x1 {method} XMN0" in out
        assert f"FAILED {method} library: no measurements" in out
    assert not stale.exists()
    assert not (build / "lib").exists()
    assert (build / "reports" / "study.md").is_file()
