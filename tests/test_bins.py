# ---------------------------------------------------------------------------
# test_bins.py : own bin table against ngspice's choice
# ---------------------------------------------------------------------------
from decimal import Decimal

import pytest

from mlp import bins, cells, kit as kits
from mlp.bins import Bin, BinError

NFET = bins.NFET
PFET = "sky130_fd_pr__pfet_01v8_hvt"
TWIN = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def tables(kit):
    return {NFET: bins.read_bins(kit, NFET), PFET: bins.read_bins(kit, PFET)}


def agree(kit, tables, folder, device, w, l):
    """Names of the table's bin and ngspice's bin for one size."""
    chosen = bins.table_bin(tables[device], w, l)
    return (chosen.name if chosen else None), bins.ngspice_bin(kit, "tt", device, w, l, folder)


# ---------------------------------------------------------------------------
# bins of the model file
# ---------------------------------------------------------------------------

def test_both_models_have_the_same_grid_of_48_bins(tables):
    nfet, pfet = tables[NFET], tables[PFET]
    assert len(nfet) == len(pfet) == 48
    assert nfet[39] == Bin("nshort_model.40", lmin=150, lmax=180, wmin=550, wmax=1000)
    assert pfet[47] == Bin("phighvt_model.48", lmin=150, lmax=180, wmin=420, wmax=550)
    limits = [(b.lmin, b.lmax, b.wmin, b.wmax) for b in nfet]
    assert limits == [(b.lmin, b.lmax, b.wmin, b.wmax) for b in pfet]
    assert min(b.wmin for b in nfet) == 420 and min(b.lmin for b in nfet) == 150


# ---------------------------------------------------------------------------
# table against ngspice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("device, w, l, expected", [
    (NFET, 0.42, 0.15, "nshort_model.48"),
    (NFET, 0.4195, 0.15, "nshort_model.48"),
    (NFET, 0.419, 0.15, None),
    (NFET, 1.0, 0.15, "nshort_model.40"),
    (NFET, 1.0, 0.18, "nshort_model.40"),
    (PFET, 0.42, 0.15, "phighvt_model.48"),
])
def test_edge_sizes_take_the_bin_ngspice_takes(kit, tables, tmp_path, device, w, l, expected):
    assert agree(kit, tables, tmp_path, device, w, l) == (expected, expected)


# sizes inside the 1 nm band and just past it, around nshort_model.48 and .40
@pytest.mark.parametrize("w, l, expected", [
    (0.4191, 0.15, "nshort_model.48"),
    (0.4189, 0.15, None),
    (0.5491, 0.15, "nshort_model.48"),
    (0.5509, 0.15, "nshort_model.48"),
    (0.5511, 0.15, "nshort_model.40"),
    (0.42, 0.1489, None),
    (0.42, 0.1811, "nshort_model.47"),
    (1.0009, 0.15, "nshort_model.40"),
    (1.0011, 0.15, "nshort_model.32"),
    (1.0, 0.1809, "nshort_model.40"),
    (1.0, 0.1811, "nshort_model.39"),
])
def test_sizes_past_an_edge_move_as_in_ngspice(kit, tables, tmp_path, w, l, expected):
    assert agree(kit, tables, tmp_path, NFET, w, l) == (expected, expected)


@pytest.mark.xfail(reason="listed miss: ngspice settles a size exactly 1 nm past an edge by double rounding, "
                          "the table counts it outside", strict=True)
@pytest.mark.parametrize("w, l", [(1.0, 0.149), (1.0, 0.181), (0.551, 0.15)])
def test_sizes_exactly_one_nanometre_past_an_edge(kit, tables, tmp_path, w, l):
    table, ngspice = agree(kit, tables, tmp_path, NFET, w, l)
    assert table == ngspice


def test_float_sizes_are_read_from_their_text(tables):
    assert 0.42 * 1e-6 < 4.2e-7
    assert bins.table_bin(tables[PFET], 0.42, 0.15).name == "phighvt_model.48"
    assert bins.size_um(0.42) == Decimal("0.42")
    assert bins.size_um("650000u") == Decimal("0.65")
    # numparam writes 8.001 back with 16 digits as 8.000999999999999
    assert bins.size_um("8.001") == Decimal("8.000999999999999")


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_last_defined_of_two_overlapping_bins_wins(order):
    narrow = Bin("model.1", lmin=150, lmax=180, wmin=550, wmax=1000)
    wide = Bin("model.2", lmin=150, lmax=180, wmin=1000, wmax=3000)
    table = [narrow, wide] if order == "narrow first" else [wide, narrow]
    assert bins.table_bin(table, 1.0, 0.15) == table[-1]
    assert bins.table_bin(table, 0.8, 0.15) == narrow
    assert bins.table_bin(table, 2.0, 0.15) == wide


# ---------------------------------------------------------------------------
# netlist check
# ---------------------------------------------------------------------------

def test_out_of_bin_device_is_listed_with_its_size(kit, cases):
    text = (cases / "bins_outside.sp").read_text()
    misses = bins.check_netlist(kit, text, "elt_inv_x1", "eq1")
    assert [(m.cell, m.method, m.device, m.model, m.w, m.l) for m in misses] == [
        ("elt_inv_x1", "eq1", "XMN0", NFET, Decimal("0.41"), Decimal("0.15"))]
    assert misses[0].line() == f"elt_inv_x1 eq1 XMN0 {NFET} W 0.41 um L 0.15 um: outside every bin"


def test_in_bin_netlists_list_nothing(kit, cases):
    assert bins.check_netlist(kit, (cases / "bins_inside.sp").read_text(), "elt_inv_x1", "eq1") == []
    twin = cells.netlist_text(cells.load(TWIN, kit), "plain", kit)
    assert bins.check_netlist(kit, twin, TWIN, "plain") == []


def test_netlist_with_no_device_line_fails(kit, cases):
    with pytest.raises(BinError, match="elt_inv_x1 split: no device line"):
        bins.check_netlist(kit, (cases / "bins_no_device.sp").read_text(), "elt_inv_x1", "split")


def test_netlist_with_one_device_line_is_checked(kit, cases):
    text = (cases / "bins_no_device.sp").read_text().replace(
        ".ends", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.458684 l=0.150000\n.ends")
    assert bins.check_netlist(kit, text, "elt_inv_x1", "split") == []


@pytest.mark.parametrize("name", ["bins_garbled_number.sp", "bins_garbled_no_length.sp"])
def test_garbled_device_line_fails(kit, cases, name):
    with pytest.raises(BinError, match="XMN0"):
        bins.check_netlist(kit, (cases / name).read_text(), "elt_inv_x1", "eq1")


# ---------------------------------------------------------------------------
# checks that cannot run
# ---------------------------------------------------------------------------

def test_missing_model_file_fails(kit, cases, tmp_path):
    empty = kits.Kit("sky130A", tmp_path / "nokit")
    with pytest.raises(kits.KitError, match="models_fet.spice"):
        bins.read_bins(empty)
    with pytest.raises(kits.KitError, match="models_fet.spice"):
        bins.check_netlist(empty, (cases / "bins_inside.sp").read_text(), "elt_inv_x1", "eq1")


def test_missing_subcircuit_fails(kit):
    with pytest.raises(BinError, match="sky130_fd_pr__nokit"):
        bins.read_bins(kit, "sky130_fd_pr__nokit")


@pytest.mark.parametrize("program, message", [
    ("nokit", "not on PATH"),
    ("true", "0 model lines"),
    ("false", "failed"),
])
def test_failed_ngspice_run_is_never_out_of_bin(kit, tmp_path, monkeypatch, program, message):
    monkeypatch.setattr(bins, "NGSPICE", program)
    with pytest.raises(BinError, match=message):
        bins.ngspice_bin(kit, "tt", NFET, 1.0, 0.15, tmp_path)


def test_unknown_corner_fails(kit, tmp_path):
    with pytest.raises(BinError, match="nokit"):
        bins.ngspice_bin(kit, "nokit", NFET, 1.0, 0.15, tmp_path)
