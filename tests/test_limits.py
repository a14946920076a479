# ---------------------------------------------------------------------------
# test_limits.py : point, extension and refinement limits of a transient
# ---------------------------------------------------------------------------
import dataclasses
from pathlib import Path

from mlp import char, scheduler, spice, store

# Limits are patched in this process before the engine forks, so its workers inherit them.


def run(point: spice.Point, folder: Path, probes: list[str]) -> tuple[dict, str | None]:
    """Stats of the point's run, or None, and the failure, or None."""
    engine = scheduler.Engine(folder / "run", store.Cache(folder / "cache"), jobs=1)
    results, failed = engine.run([spice.Job("limits", point.deck, [point], "arc", probes)])
    stats = engine.stats[0]["stats"].get(point.label) if engine.stats else None
    return stats, failed.get(point.key)


HELD = ["a", "vin#branch"]
LOADED = ["a", "y", "vin#branch"]


# ---------------------------------------------------------------------------
# MAX_POINTS
# ---------------------------------------------------------------------------

def test_time_points_at_and_past_the_limit(held_point, tmp_path, monkeypatch):
    stats, failure = run(held_point, tmp_path / "free", HELD)
    assert failure is None
    assert stats["runs"] == 1
    count = stats["points"]

    monkeypatch.setattr(spice, "MAX_POINTS", count)
    stats, failure = run(held_point, tmp_path / "at", HELD)
    assert failure is None
    assert stats["points"] == count

    monkeypatch.setattr(spice, "MAX_POINTS", count - 1)
    stats, failure = run(held_point, tmp_path / "past", HELD)
    assert stats is None
    assert f"{count} time points, over the limit {count - 1}" in failure


# ---------------------------------------------------------------------------
# MAX_EXTENSIONS
# ---------------------------------------------------------------------------

def test_stop_time_needing_every_extension_passes(held_point, tmp_path):
    ramp_end = char.RAMP_DELAY + held_point.settle["ramp"]
    # three doublings reach 8/6 of the ramp's end
    short = dataclasses.replace(held_point, stop=ramp_end / 6.0)
    stats, failure = run(short, tmp_path, HELD)
    assert failure is None
    assert stats["extensions"] == spice.MAX_EXTENSIONS == 3


def test_stop_time_far_too_short_fails(held_point, tmp_path):
    ramp_end = char.RAMP_DELAY + held_point.settle["ramp"]
    # three doublings reach 8/10 of the ramp's end
    short = dataclasses.replace(held_point, stop=ramp_end / 10.0)
    stats, failure = run(short, tmp_path, HELD)
    assert stats is None
    assert "not settled after 3 doublings" in failure


def test_one_extension_past_a_lowered_limit_fails(held_point, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "MAX_EXTENSIONS", 2)
    ramp_end = char.RAMP_DELAY + held_point.settle["ramp"]
    short = dataclasses.replace(held_point, stop=ramp_end / 6.0)
    stats, failure = run(short, tmp_path, HELD)
    assert stats is None
    assert "not settled after 2 doublings" in failure


# ---------------------------------------------------------------------------
# MAX_REFINEMENTS
# ---------------------------------------------------------------------------

def test_refinements_at_and_past_the_limit(loaded_point, tmp_path, monkeypatch):
    # the first step comes from the expected edge (char.first_step); ten times it falls short of the edge
    loaded_point = dataclasses.replace(loaded_point, tmax=10 * loaded_point.tmax)
    stats, failure = run(loaded_point, tmp_path / "free", LOADED)
    assert failure is None
    needed = stats["refinements"]
    assert needed >= 1, "the reference point at ten times its step no longer asks for a finer run"

    monkeypatch.setattr(spice, "MAX_REFINEMENTS", needed)
    stats, failure = run(loaded_point, tmp_path / "at", LOADED)
    assert failure is None
    assert stats["refinements"] == needed

    monkeypatch.setattr(spice, "MAX_REFINEMENTS", needed - 1)
    stats, failure = run(loaded_point, tmp_path / "past", LOADED)
    assert stats is None
    assert "under-resolved" in failure


# ---------------------------------------------------------------------------
# MAX_NUDGES
# ---------------------------------------------------------------------------

def failing_tran(monkeypatch, failures: int):
    """ngspice's own command, with the first `failures` transients refused as ngspice refuses them."""
    command = spice._command
    count = {"tran": 0}

    def patched(text: str) -> str:
        if text.startswith("tran ") and count["tran"] < failures:
            count["tran"] += 1
            raise spice.SpiceError(f"ngspice: {text}: Command '{text}' failed")
        return command(text)

    monkeypatch.setattr(spice, "_command", patched)


def test_transient_refused_once_runs_again_a_little_longer(held_point, tmp_path, monkeypatch):
    failing_tran(monkeypatch, spice.MAX_NUDGES)
    stats, failure = run(held_point, tmp_path, HELD)
    assert failure is None
    assert (stats["nudges"], stats["runs"]) == (1, 2)


def test_transient_refused_past_the_limit_fails(held_point, tmp_path, monkeypatch):
    failing_tran(monkeypatch, spice.MAX_NUDGES + 1)
    stats, failure = run(held_point, tmp_path, HELD)
    assert stats is None
    assert "failed" in failure
