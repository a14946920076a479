# ---------------------------------------------------------------------------
# test_committed.py : checks that read a committed file and nothing else
# ---------------------------------------------------------------------------
from mlp import cli


def test_playback_and_mapping_read_the_committed_file(build):
    """On a build folder with netlists only, elt_mux2 eq1 plays back and maps from libs/ alone."""
    assert cli.main(["netlist", "--method", "eq1", "--cell", "elt_mux2"]) == 0
    assert cli.main(["playback", "--method", "eq1", "--cell", "elt_mux2", "--jobs", "2"]) == 0
    assert cli.main(["map", "--method", "eq1", "--cell", "elt_mux2"]) == 0
    assert not (build / "meas").exists()
    assert not (build / "libs").exists()


def test_playback_of_a_cell_with_no_committed_file_fails(build):
    """The extracted ebufn_1 is left out, so it has no committed file to play back."""
    assert cli.main(["playback", "--method", "extracted", "--cell", "sky130_fd_sc_hd__ebufn_1"]) == 1


def test_a_check_that_compared_nothing_fails_unless_it_named_a_left_out_cell(capsys):
    assert cli._verdict("capacitance playback eq1", []) == 1
    assert "no point compared" in capsys.readouterr().out
    assert cli._verdict("midpoint sweep plain", [], skipped=1) == 0
    assert "1 left-out cells named and not judged" in capsys.readouterr().out
