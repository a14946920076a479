# ---------------------------------------------------------------------------
# test_left_out.py : cells kept out of a library, and their rows
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from mlp import cells

ROOT = Path(__file__).resolve().parents[1]


def test_a_left_out_cell_needs_a_reason(cases):
    with pytest.raises(cells.CellError, match="has no reason"):
        cells.left_out("extracted", "tt", cases / "left_out_no_reason.toml")


def test_a_garbled_file_fails(cases):
    with pytest.raises(cells.CellError, match="left-out cells"):
        cells.left_out("extracted", "tt", cases / "left_out_garbled.toml")


def test_other_methods_and_corners_keep_every_cell():
    assert cells.left_out("eq1", "tt") == {}
    assert cells.left_out("extracted", "ss") == {}


@pytest.mark.parametrize("method", ["plain", "extracted", "eq1", "eq1fit", "magic", "perimeter", "split"])
def test_left_out_cells_have_no_committed_file_and_a_pending_row(method):
    pending = (ROOT / "signoff" / "pending").read_text()
    for name in cells.left_out(method, "tt"):
        assert not (ROOT / "libs" / "tt" / method / f"{name}.lib").exists()
        assert f":liberty:{name}/tt/present" in pending
