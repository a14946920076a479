# ---------------------------------------------------------------------------
# test_ramp_end.py : arc runs ending at and just past the ramp
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mlp import measure

VDD = 1.8
PIN = 2e-15
POINTS = 2501                 # 0.1 ps steps from 0 to the ramp's end
PAST = 1e-15                  # last point a hundredth of a step beyond the ramp's end

THRESHOLDS = {"input_threshold": {"rise": 0.5, "fall": 0.5}, "output_threshold": {"rise": 0.5, "fall": 0.5},
              "slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8},
              "slew_derate": 1.0}

# input ramp 50 to 250 ps, 50 % at 150 ps; output edges unequal in the two senses
EDGES = {
    # output falls from 160 to 220 ps: 50 % at 190 ps, 80 % at 172 ps, 20 % at 208 ps
    "rising": {"input_rises": True, "output_rises": False, "output": (160e-12, 220e-12),
               "delay": 40e-12, "transition": 36e-12},
    # output rises from 170 to 220 ps: 50 % at 195 ps, 20 % at 180 ps, 80 % at 210 ps
    "falling": {"input_rises": False, "output_rises": True, "output": (170e-12, 220e-12),
                "delay": 45e-12, "transition": 30e-12},
}


def settle(edge: str) -> dict:
    return {"vdd": VDD, "ramp_start": 50e-12, "ramp": 200e-12, "input_rises": EDGES[edge]["input_rises"],
            "output_rises": EDGES[edge]["output_rises"], "input": "a", "output": "y",
            "current": "vin#branch"} | THRESHOLDS


def ramp_end(edge: str) -> float:
    # summed as arc sums it, so that the last point lies exactly on it
    return settle(edge)["ramp_start"] + settle(edge)["ramp"]


def waves(edge: str, past: bool) -> dict:
    """The output has switched and settled at its rail well inside the ramp, so only the run's end
    decides whether the point is measured."""
    end = ramp_end(edge)
    time = np.linspace(0.0, end, POINTS)
    if past:
        time = np.append(time, end + PAST)
    rises = EDGES[edge]["input_rises"]
    low, high = (0.0, VDD) if rises else (VDD, 0.0)
    pin = np.interp(time, [0.0, 50e-12, end], [low, low, high])
    start, stop = EDGES[edge]["output"]
    out = np.interp(time, [0.0, start, stop, end + PAST], [high, high, low, low])
    into_pin = np.where((time >= 50e-12) & (time <= end), (high - low) * PIN / 200e-12, 0.0)
    # the source's branch current runs from + through the source, against the pin's current
    return {"time": time, "a": pin, "y": out, "vin#branch": -into_pin}


@pytest.mark.parametrize("edge", EDGES)
def test_last_point_just_past_the_ramp_end_is_measured(edge):
    run = waves(edge, past=True)
    assert run["time"][-2] == ramp_end(edge) < run["time"][-1]
    result = measure.arc(run, settle(edge))
    assert result is not None
    assert result["delay"] == pytest.approx(EDGES[edge]["delay"], rel=1e-9)
    assert result["transition"] == pytest.approx(EDGES[edge]["transition"], rel=1e-9)
    assert result["ramp_capacitance"] == pytest.approx(PIN, rel=1e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_last_point_exactly_at_the_ramp_end_is_refused(edge):
    run = waves(edge, past=False)
    assert run["time"][-1] == ramp_end(edge)
    assert measure.arc(run, settle(edge)) is None
