# ---------------------------------------------------------------------------
# test_assemble.py : libraries from per-cell files, and libs/ from a build
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from mlp import cells, cli, liberty, mapping

ROOT = Path(__file__).resolve().parents[1]
EQ1 = ROOT / "libs" / "tt" / "eq1"
TWIN = "sky130_fd_sc_hd__inv_1"


def test_a_library_of_one_cell_equals_the_one_the_writer_made(inv1_build):
    written = inv1_build / "lib" / "tt" / "library" / "mlp_plain_tt.lib"
    per_cell = liberty.cell_file(inv1_build / "libs", "tt", "plain", TWIN)
    assert liberty.assemble([per_cell], "mlp_plain_tt") == written.read_text()


def test_two_cells_keep_their_groups_and_templates_once(tmp_path):
    files = [EQ1 / "elt_nand2.lib", EQ1 / "elt_inv_x1.lib"]
    text = liberty.assemble(files, "mlp_eq1_tt")
    assert text.startswith("/* mlp_eq1_tt: written by mlp lib")
    assert 'library ("mlp_eq1_tt") {' in text
    assert text.index('cell ("elt_inv_x1")') < text.index('cell ("elt_nand2")')
    for path in files:
        _, header, templates, groups = liberty._parts(path)
        assert header in text
        for group in list(templates.values()) + list(groups.values()):
            assert text.count(group) == 1
    assert text.count("lu_table_template") == 2
    (tmp_path / "two.lib").write_text(text)
    assert sorted(mapping.library_cells(tmp_path / "two.lib")) == ["elt_inv_x1", "elt_nand2"]


def test_the_same_template_twice_is_kept_once(tmp_path):
    for name in ("elt_inv_x1", "elt_nand2"):
        shutil.copy(EQ1 / f"{name}.lib", tmp_path / f"{name}.lib")
    other = (EQ1 / "elt_inv_x1.lib").read_text().replace('cell ("elt_inv_x1")', 'cell ("elt_inv_copy")')
    (tmp_path / "elt_inv_copy.lib").write_text(other)
    text = liberty.assemble(sorted(tmp_path.glob("*.lib")), "mlp_eq1_tt")
    assert text.count("lu_table_template") == 2


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace('cell ("elt_inv_x1")', 'cell ("elt_nand2")'), "in two per-cell files"),
    (lambda text: text.replace('"0.01, ', '"0.011, ', 1), "differs from the one of the same name"),
    (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ps";'), "header differs"),
    (lambda text: text.rstrip().removesuffix("}"), "unbalanced"),
    (lambda text: text.replace('library ("', 'libary ("'), "no library group"),
    (lambda text: text.rstrip() + "\nextra ;\n", "after the library group"),
], ids=["cell twice", "template", "header", "unbalanced", "no library", "text after"])
def test_per_cell_files_that_do_not_fit_fail(tmp_path, change, reason):
    shutil.copy(EQ1 / "elt_nand2.lib", tmp_path / "a.lib")
    (tmp_path / "b.lib").write_text(change((EQ1 / "elt_inv_x1.lib").read_text()))
    (tmp_path / "c.lib").write_text((EQ1 / "elt_inv_x1.lib").read_text().replace(
        'cell ("elt_inv_x1")', 'cell ("elt_inv_copy")'))
    with pytest.raises(liberty.AssemblyError, match=reason):
        liberty.assemble(sorted(tmp_path.glob("*.lib")), "mlp_eq1_tt")


def test_text_inside_the_library_after_its_cells_fails(tmp_path):
    text = (EQ1 / "elt_inv_x1.lib").read_text()
    end = text.rstrip().rindex("}")
    (tmp_path / "a.lib").write_text(text[:end] + "    stray : 1;\n}\n")
    with pytest.raises(liberty.AssemblyError, match="unread text"):
        liberty.assemble([tmp_path / "a.lib"], "mlp_eq1_tt")


def test_no_files_or_a_missing_file_fails(tmp_path):
    with pytest.raises(liberty.AssemblyError, match="no per-cell files"):
        liberty.assemble([], "mlp_eq1_tt")
    with pytest.raises(liberty.AssemblyError, match="absent.lib"):
        liberty.assemble([tmp_path / "absent.lib"], "mlp_eq1_tt")
    with pytest.raises(liberty.AssemblyError, match="no per-cell files of eq1"):
        liberty.assembled(tmp_path, "tt", "eq1", tmp_path / "out")


def test_assemble_command_writes_each_committed_method(build):
    assert cli.main(["lib", "--assemble", "--libs", str(ROOT / "libs")]) == 0
    folder = build / "lib" / "tt" / "assembled"
    for method, names in cli.STUDY.items():
        kept = [name for name in names if name not in cells.left_out(method, "tt")]
        assert sorted(mapping.library_cells(folder / f"mlp_{method}_tt.lib")) == sorted(kept)


# ---------------------------------------------------------------------------
# libs/ refreshed from a whole build
# ---------------------------------------------------------------------------

@pytest.fixture
def study_build(build, tmp_path, monkeypatch):
    """A build of two eq1 cells whose library holds elt_inv_x1 only, and an empty libs/."""
    monkeypatch.setattr(cli, "STUDY", {"eq1": ["elt_inv_x1", "elt_nand2"]})
    monkeypatch.setattr(cli, "COMMITTED", tmp_path / "libs")
    for name in ("elt_inv_x1", "elt_nand2"):
        target = liberty.cell_file(build / "libs", "tt", "eq1", name)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(EQ1 / f"{name}.lib", target)
    liberty.write(build / "lib" / "tt" / "library" / "mlp_eq1_tt.lib",
                  liberty.assemble([EQ1 / "elt_inv_x1.lib"], "mlp_eq1_tt"))
    return tmp_path / "libs" / "tt" / "eq1"


def test_refresh_fails_on_a_cell_that_the_library_lacks_and_nothing_lists(study_build):
    assert cli.main(["lib", "--refresh"]) == 1
    assert sorted(path.name for path in study_build.glob("*.lib")) == ["elt_inv_x1.lib"]


def test_refresh_keeps_a_left_out_cell_out_and_removes_a_stale_file(study_build, monkeypatch):
    monkeypatch.setattr(cells, "left_out", lambda method, corner: {"elt_nand2": "case"} if method == "eq1" else {})
    study_build.mkdir(parents=True)
    (study_build / "elt_stale.lib").write_text("stale\n")
    shutil.copy(EQ1 / "elt_nand2.lib", study_build / "elt_nand2.lib")
    assert cli.main(["lib", "--refresh"]) == 0
    assert sorted(path.name for path in study_build.glob("*.lib")) == ["elt_inv_x1.lib"]
    assert (study_build / "elt_inv_x1.lib").read_text() == (EQ1 / "elt_inv_x1.lib").read_text()


def test_refresh_without_a_built_library_fails(build, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "STUDY", {"eq1": ["elt_inv_x1"]})
    monkeypatch.setattr(cli, "COMMITTED", tmp_path / "libs")
    assert cli.main(["lib", "--refresh"]) == 1
    assert not (tmp_path / "libs" / "tt" / "eq1" / "elt_inv_x1.lib").exists()


def test_lib_without_a_method_or_action_is_refused():
    assert cli.main(["lib"]) == 2
