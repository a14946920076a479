# ---------------------------------------------------------------------------
# test_refusals.py : commands refused with exit status 2
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from mlp import cli

KIT = Path("/opt/pdk/sky130A")
TT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def refused(argv: list[str], capsys) -> str:
    status = cli.main(argv)
    error = capsys.readouterr().err
    assert status == 2, f"exit {status}, stderr: {error}"
    assert error.startswith("mlp: refused:")
    return error


# ---------------------------------------------------------------------------
# kit, cell, pin and method
# ---------------------------------------------------------------------------

def test_unknown_kit_nokit(capsys):
    error = refused(["netlist", "--kit", "nokit", "--method", "eq1"], capsys)
    assert "'nokit'" in error
    assert "sky130A" in error


def test_unknown_cell(capsys):
    error = refused(["char", "--cell", "elt_nosuch_x1", "--method", "eq1"], capsys)
    assert "unknown cell 'elt_nosuch_x1'" in error
    assert "elt_inv_x1" in error


def test_unknown_pin(capsys, build):
    error = refused(["cap", "--cell", "elt_inv_x1", "--pin", "Q", "--method", "eq1"], capsys)
    assert "no input pin 'Q'" in error
    assert not build.exists()


def test_unknown_method(capsys):
    error = refused(["cap", "--cell", "elt_inv_x1", "--pin", "A", "--method", "wide"], capsys)
    assert "unknown method 'wide'" in error


def test_twin_in_an_elt_method(capsys):
    error = refused(["char", "--cell", "sky130_fd_sc_hd__inv_1", "--method", "eq1"], capsys)
    assert "plain or extracted only, not 'eq1'" in error


def test_unknown_method_without_a_cell(capsys, build):
    refused(["netlist", "--method", "wide"], capsys)


# ---------------------------------------------------------------------------
# kit files
# ---------------------------------------------------------------------------

def partial_kit(root: Path, combined: list[str]) -> Path:
    """A kit tree under root holding the cell SPICE, the tt Liberty and the named combined files only."""
    kit = root / "sky130A"
    library = kit / "libs.ref/sky130_fd_sc_hd"
    (library / "lib").mkdir(parents=True)
    (library / "spice").symlink_to(KIT / "libs.ref/sky130_fd_sc_hd/spice")
    (library / "lib" / TT_LIBERTY).symlink_to(KIT / "libs.ref/sky130_fd_sc_hd/lib" / TT_LIBERTY)
    folder = kit / "libs.tech/combined"
    folder.mkdir(parents=True)
    for name in combined:
        (folder / name).symlink_to(KIT / "libs.tech/combined" / name)
    return root


def test_kit_without_the_combined_model_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(partial_kit(tmp_path, [])))
    error = refused(["netlist", "--method", "eq1"], capsys)
    assert "kit file missing" in error
    assert "sky130.lib.spice" in error


def test_kit_without_the_section_includes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(partial_kit(tmp_path, ["sky130.lib.spice"])))
    error = refused(["char", "--cell", "sky130_fd_sc_hd__inv_1", "--method", "plain"], capsys)
    assert "parameters_fet_tt.spice" in error


def test_kit_without_the_fet_models(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(partial_kit(tmp_path, ["sky130.lib.spice"])))
    error = refused(["netlist", "--method", "eq1"], capsys)
    assert "models_fet.spice" in error
