# ---------------------------------------------------------------------------
# test_rerun_inputs.py : capacitance rerun on missing or bad inputs
# ---------------------------------------------------------------------------
import shutil

import pytest

from mlp import cells, checks, liberty
from mlp.checks import CheckError
from mlp.kit import KitError

TWIN = "sky130_fd_sc_hd__inv_1"


def test_rerun_missing_an_integral_fails(cases, tmp_path):
    with pytest.raises(CheckError, match="q_settled"):
        checks.batch_charge((cases / "rerun_without_settled.sp").read_text(), tmp_path)


def test_rerun_that_ngspice_refuses_fails(cases, tmp_path):
    with pytest.raises(CheckError):
        checks.batch_charge((cases / "rerun_broken.sp").read_text(), tmp_path)


def test_rerun_without_ngspice_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(checks, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(CheckError, match="not on PATH"):
        checks.batch_charge((cases / "rerun_without_settled.sp").read_text(), tmp_path)


@pytest.fixture
def copied_build(inv1_build, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(inv1_build / "meas", folder / "meas")
    shutil.copytree(inv1_build / "netlist", folder / "netlist")
    shutil.copytree(inv1_build / "libs", folder / "libs")
    return folder


def library_of(build):
    return liberty.cell_file(build / "libs", "tt", "plain", TWIN)


def test_rerun_without_the_netlist_fails(copied_build, kit):
    cells.netlist_path(copied_build, "plain", TWIN).unlink()
    with pytest.raises(CheckError, match="no netlist"):
        checks.capacitance_rerun(kit, cells.load(TWIN, kit), "plain", "tt", copied_build, library_of(copied_build))


def test_rerun_on_a_library_without_the_pin_capacitance_fails(copied_build, kit):
    library = library_of(copied_build)
    library.write_text(library.read_text().replace("rise_capacitance :", "rise_cap_removed :"))
    with pytest.raises(CheckError, match="rise_capacitance"):
        checks.capacitance_rerun(kit, cells.load(TWIN, kit), "plain", "tt", copied_build, library)


def test_rerun_on_a_missing_library_fails(copied_build, kit):
    library = library_of(copied_build)
    library.unlink()
    with pytest.raises(KitError, match="cannot read"):
        checks.capacitance_rerun(kit, cells.load(TWIN, kit), "plain", "tt", copied_build, library)


# ---------------------------------------------------------------------------
# the rerun's window: an output that ends outside SETTLED of its rail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("deviation, settled", [(0.0179, True), (0.0181, False)])
def test_rerun_output_just_inside_and_past_settled_at_the_end(kit, tmp_path, monkeypatch, deviation, settled):
    # 1 % of 1.8 V is 18 mV; a run whose output ends further from its rail is run longer, then fails
    from mlp import char, kit as kits

    cell = cells.load(TWIN, kit)
    netlist = cells.write_netlist(cell, "plain", kit, tmp_path)
    bench = char.Bench(kit, cell, "plain", kits.corner("tt"), kits.read_header(kit.liberty("tt")), netlist)
    printed = {"q_ramp": 1.0, "q_first": 0.5, "q_settled": 1.1, "window_end": 5e-9, "t_settled": 3e-10,
               "deviation_end": deviation}
    calls = []
    monkeypatch.setattr(checks, "batch_charge", lambda deck, folder: calls.append(deck) or dict(printed))
    run = checks.Run("A", (), True, 0.1, 0.01, target=0.0)
    if settled:
        assert checks.settled_charge(bench, run, tmp_path / "rerun") == printed
        assert len(calls) == 1
    else:
        with pytest.raises(CheckError, match="doublings"):
            checks.settled_charge(bench, run, tmp_path / "rerun")
        assert len(calls) == checks.RERUN_STRETCHES + 1
