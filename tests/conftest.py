# ---------------------------------------------------------------------------
# conftest.py : kit, build folders and the shared inv_1 runs
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from mlp import cells, char, cli, kit as kits, scheduler, spice, store

ROOT = Path(__file__).resolve().parents[1]
TWIN = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    # Every command writes into the test's own folder, never into build/ of the work tree.
    folder = tmp_path / "build"
    monkeypatch.setattr(cli, "BUILD", folder)
    return folder


@pytest.fixture(scope="session")
def cases():
    return Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def folder(tmp_path_factory, request):
    """A build folder shared by one test module's runs."""
    return tmp_path_factory.mktemp(request.module.__name__.rsplit(".", 1)[-1]) / "build"


@pytest.fixture(scope="module")
def engine(folder):
    return scheduler.Engine(folder / "run", store.Cache(folder / "cache"), 2)


@pytest.fixture(scope="session")
def kit():
    return kits.Kit.open("sky130A")


@pytest.fixture(scope="session")
def bench(kit, tmp_path_factory):
    """inv_1 plain testbench and its refined grid, netlist in a session folder."""
    folder = tmp_path_factory.mktemp("bench")
    cell = cells.load(TWIN, kit)
    netlist = cells.write_netlist(cell, "plain", kit, folder)
    header = kits.read_header(kit.liberty("tt"))
    return char.Bench(kit, cell, "plain", kits.corner("tt"), header, netlist), char.cell_grid(kit, cell, "tt")


def _point(bench, held: bool) -> spice.Point:
    testbench, grid = bench
    row, column = grid.reference
    if held:
        point = testbench.point("rise:held", "A", {}, True, None, grid.slews[row], None, hold=0.0)
    else:
        point = testbench.point(f"rise:{row}:{column}", "A", {}, True, False, grid.slews[row], grid.loads[column])
    point.key = store.point_key(point.deck, testbench.netlist.parent, "tests")
    return point


@pytest.fixture
def loaded_point(bench):
    """Rising input at the reference slew and load."""
    return _point(bench, held=False)


@pytest.fixture
def held_point(bench):
    """Rising input at the reference slew, output held low."""
    return _point(bench, held=True)


@pytest.fixture(scope="session")
def inv1_build(tmp_path_factory):
    """One full plain characterisation of inv_1 on two workers."""
    folder = tmp_path_factory.mktemp("inv1") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cli, "BUILD", folder)
        status = cli.main(["char", "--cell", TWIN, "--method", "plain", "--jobs", "2"])
    assert status == 0, "mlp char of inv_1 plain failed"
    return folder
