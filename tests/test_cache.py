# ---------------------------------------------------------------------------
# test_cache.py : cache key coverage and failed runs kept out of it
# ---------------------------------------------------------------------------
import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from mlp import cells, char, kit as kits, scheduler, spice, store

KIT = Path("/opt/pdk/sky130A")
ROOT = Path(__file__).resolve().parents[1]
TT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def kit_copy(root: Path) -> kits.Kit:
    """The combined model tree copied under root; cell files and primitives linked."""
    kit = root / "sky130A"
    shutil.copytree(KIT / "libs.tech/combined", kit / "libs.tech/combined")
    library = kit / "libs.ref/sky130_fd_sc_hd"
    (library / "lib").mkdir(parents=True)
    (library / "spice").symlink_to(KIT / "libs.ref/sky130_fd_sc_hd/spice")
    (library / "lib" / TT_LIBERTY).symlink_to(KIT / "libs.ref/sky130_fd_sc_hd/lib" / TT_LIBERTY)
    # corners/tt.spice reads ../../../libs.ref/sky130_fd_pr
    (kit / "libs.ref/sky130_fd_pr").symlink_to(KIT / "libs.ref/sky130_fd_pr")
    return kits.Kit.open("sky130A", root=kit)


def append_comment(path: Path) -> None:
    with path.open("a") as handle:
        handle.write("* edited by the cache test\n")


def cached_files(cache: store.Cache) -> list[Path]:
    return sorted(cache.root.rglob("*.json")) if cache.root.exists() else []


# ---------------------------------------------------------------------------
# key
# ---------------------------------------------------------------------------

def test_changed_include_in_a_kit_copy_misses(tmp_path):
    kit = kit_copy(tmp_path / "pdk")
    cell = cells.load("sky130_fd_sc_hd__inv_1", kit)
    netlist = cells.write_netlist(cell, "plain", kit, tmp_path / "build")
    bench = char.Bench(kit, cell, "plain", kits.corner("tt"), kits.read_header(kit.liberty("tt")), netlist)
    deck = bench.point("rise", "A", {}, True, False, 0.122474, 0.00952062).deck
    combined = kit.model_library.parent
    read = store.included_files(deck, netlist.parent)
    assert combined / "continuous/parameters_fet_tt.spice" in read
    assert combined / "corners/tt/nonfet.spice" in read

    first = store.point_key(deck, netlist.parent, "engine")
    assert store.point_key(deck, netlist.parent, "engine") == first

    # one file the section names, then one that corners/tt.spice reads
    append_comment(combined / "continuous/parameters_fet_tt.spice")
    second = store.point_key(deck, netlist.parent, "engine")
    assert second != first
    append_comment(combined / "corners/tt/nonfet.spice")
    assert store.point_key(deck, netlist.parent, "engine") not in (first, second)


def test_edited_measurement_module_misses(tmp_path):
    copy = tmp_path / "measure.py"
    shutil.copy(Path(char.__file__).with_name("measure.py"), copy)
    before = store.engine_digest([copy], "header")
    assert store.engine_digest([copy], "header") == before
    append_comment(copy)
    assert store.engine_digest([copy], "header") != before


KEYS = """
import json, sys
from pathlib import Path
from mlp import cells, char, kit as kits
kit = kits.Kit.open("sky130A")
cell = cells.load("sky130_fd_sc_hd__inv_1", kit)
bench, grid, key = char.prepare(kit, cell, "plain", "tt", Path(sys.argv[1]))
jobs, roles = char.build_jobs(bench, grid, key, 1, reference_only=True)
print(json.dumps(sorted(str(role) + " " + point for role, point in roles.items())))
"""


def keys_of(root: Path, build: Path) -> list[str]:
    """The cache keys of inv_1's reference points, computed by the copy of the project at `root`."""
    run = subprocess.run([sys.executable, "-c", KEYS, str(build)], capture_output=True, text=True, timeout=300,
                         env={**os.environ, "PYTHONPATH": str(root / "src")})
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout.splitlines()[-1])


def test_a_change_to_the_pool_keeps_every_key_and_one_to_the_measurement_changes_them(tmp_path):
    """The scheduling and cache modules are outside the key; measure.py and spice.py are in it."""
    root = tmp_path / "project"
    for folder in ("src", "templates", "cells"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    build = tmp_path / "build"
    first = keys_of(root, build)
    assert len(first) >= 6 and keys_of(root, build) == first
    for name in ("scheduler.py", "store.py"):
        with (root / "src/mlp" / name).open("a") as handle:
            handle.write("# edited by the cache test\n")
    assert keys_of(root, build) == first
    for name, keyed in (("measure.py", first), ("spice.py", None)):
        with (root / "src/mlp" / name).open("a") as handle:
            handle.write("# edited by the cache test\n")
        found = keys_of(root, build)
        assert len(found) == len(first) and not set(found) & set(keyed or first), name
        first = found


def test_changed_header_values_miss():
    sources = char.MEASURE_SOURCES
    assert store.engine_digest(sources, "input_threshold_pct_rise=50.0") != \
        store.engine_digest(sources, "input_threshold_pct_rise=40.0")


def test_same_deck_with_another_step_or_measurement_misses(loaded_point, bench):
    base = bench[0].netlist.parent
    key = store.point_key(loaded_point.deck, base, "tests", loaded_point.identity)
    finer = dataclasses.replace(loaded_point, tmax=loaded_point.tmax / 5)
    held = dataclasses.replace(loaded_point, settle=loaded_point.settle | {"output_rises": None})
    assert store.point_key(loaded_point.deck, base, "tests", loaded_point.identity) == key
    assert store.point_key(finer.deck, base, "tests", finer.identity) != key
    assert store.point_key(held.deck, base, "tests", held.identity) != key


# ---------------------------------------------------------------------------
# failed runs
# ---------------------------------------------------------------------------

def run(point: spice.Point, folder: Path) -> tuple[dict, dict, store.Cache]:
    cache = store.Cache(folder / "cache")
    engine = scheduler.Engine(folder / "run", cache, jobs=1)
    job = spice.Job("cache", point.deck, [point], "arc", ["a", "vin#branch"])
    results, failed = engine.run([job])
    return results, failed, cache


def test_good_run_is_cached(held_point, tmp_path):
    results, failed, cache = run(held_point, tmp_path)
    assert failed == {}
    assert cache.get(held_point.key) == results[held_point.key]


def test_circuit_naming_a_missing_model_is_not_cached(held_point, bench, tmp_path):
    deck = held_point.deck.replace("xdut ", "xbroken a 0 sky130_fd_pr__nosuch_model\nxdut ", 1)
    assert deck != held_point.deck
    key = store.point_key(deck, bench[0].netlist.parent, "tests")
    point = dataclasses.replace(held_point, deck=deck, key=key)
    results, failed, cache = run(point, tmp_path)
    assert results == {}
    assert "nosuch_model" in failed[key]
    assert cache.get(key) is None
    assert cached_files(cache) == []


def test_run_past_the_point_limit_is_not_cached(held_point, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "MAX_POINTS", 10)
    results, failed, cache = run(held_point, tmp_path)
    assert results == {}
    assert "over the limit 10" in failed[held_point.key]
    assert cached_files(cache) == []


def test_a_nested_file_that_gains_an_include_changes_the_key(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".param b=1\n")
    (tmp_path / "c.spice").write_text(".param c=1\n")
    deck = "* deck\n.include a.spice\n.end\n"
    first = store.point_key(deck, tmp_path, "tests")
    assert store.included_files(deck, tmp_path) == [tmp_path / "a.spice", tmp_path / "b.spice"]
    (tmp_path / "b.spice").write_text(".param b=1\n.include c.spice\n")
    assert store.included_files(deck, tmp_path)[-1] == tmp_path / "c.spice"
    assert store.point_key(deck, tmp_path, "tests") != first
