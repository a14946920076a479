# ---------------------------------------------------------------------------
# test_measure.py : crossings, charge and arc figures on made waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mlp import measure
from mlp.measure import MeasureError

# ---------------------------------------------------------------------------
# crossing
# ---------------------------------------------------------------------------

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_rising_crossing():
    assert measure.crossing(TIME, TIME * 0.5, 0.8, rising=True) == pytest.approx(1.6)


def test_falling_crossing():
    assert measure.crossing(TIME, 2.0 - TIME * 0.5, 0.8, rising=False) == pytest.approx(2.4)


def test_first_crossing_after():
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=True, after=1.0) == pytest.approx(2.5)
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=False, after=2.0) == pytest.approx(3.5)


def test_crossing_in_the_interval_holding_after():
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=False, after=1.2) == pytest.approx(1.5)
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=True, after=0.2) == pytest.approx(0.5)


def test_no_crossing_is_none():
    assert measure.crossing(TIME, TRIANGLE, 1.5, rising=True) is None
    assert measure.crossing(TIME, TIME, 2.5, rising=False) is None
    assert measure.crossing(TIME, TRIANGLE, 0.5, rising=True, after=3.0) is None


# ---------------------------------------------------------------------------
# charge_between
# ---------------------------------------------------------------------------

UNEVEN = np.array([0.0, 0.5, 1.3, 2.0, 3.1, 4.0])


def linear_charge(start: float, end: float) -> float:
    """Integral of 2 + 3 t from start to end."""
    return 2.0 * (end - start) + 1.5 * (end**2 - start**2)


@pytest.mark.parametrize("start, end", [(0.0, 4.0), (0.35, 2.71), (1.3, 2.0), (3.2, 3.9), (1.0, 1.0)])
def test_charge_of_a_linear_current(start, end):
    current = 2.0 + 3.0 * UNEVEN
    assert measure.charge_between(UNEVEN, current, start, end) == pytest.approx(linear_charge(start, end),
                                                                                rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("start, end", [(-0.1, 2.0), (1.0, 4.1), (3.0, 1.0)])
def test_window_outside_the_run_raises(start, end):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.charge_between(UNEVEN, 2.0 + 3.0 * UNEVEN, start, end)


# ---------------------------------------------------------------------------
# arc
# ---------------------------------------------------------------------------

VDD = 1.8
STEP = 0.1e-12
SETTLE = {"vdd": VDD, "ramp_start": 50e-12, "ramp": 200e-12, "input_rises": True, "output_rises": False,
          "input": "a", "output": "y", "current": "vin#branch",
          "input_threshold": {"rise": 0.5, "fall": 0.5}, "output_threshold": {"rise": 0.5, "fall": 0.5},
          "slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8},
          "slew_derate": 1.0}
PIN = 2e-15


def waves(output_end: float = 0.0, step: float = STEP, input_high: float = VDD) -> dict:
    """Input ramp 50 to 250 ps into a 2 fF pin; output falls linearly from 200 to 500 ps."""
    time = np.arange(0.0, 1e-9 + step / 2, step)
    pin = np.interp(time, [0.0, 50e-12, 250e-12, 1e-9], [0.0, 0.0, input_high, input_high])
    out = np.interp(time, [0.0, 200e-12, 500e-12, 1e-9], [VDD, VDD, output_end, output_end])
    into_pin = np.where((time >= 50e-12) & (time <= 250e-12), PIN * input_high / 200e-12, 0.0)
    # the source's branch current runs from + through the source, against the pin's current
    return {"time": time, "a": pin, "y": out, "vin#branch": -into_pin}


def test_arc_delay_and_transition():
    result = measure.arc(waves(), SETTLE)
    # input 50 % at 150 ps, output 50 % at 350 ps, 80 % at 260 ps and 20 % at 440 ps
    assert result["delay"] == pytest.approx(200e-12, rel=1e-9)
    assert result["transition"] == pytest.approx(180e-12, rel=1e-9)
    assert "finer_tmax" not in result


def test_arc_pin_capacitance():
    result = measure.arc(waves(), SETTLE)
    for name in ("receiver_capacitance1", "receiver_capacitance2", "ramp_capacitance", "settled_capacitance"):
        assert result[name] == pytest.approx(PIN, rel=1e-3), name


def test_coarse_output_edge_asks_for_a_finer_run():
    result = measure.arc(waves(step=10e-12), SETTLE)
    assert result["finer_tmax"] < 10e-12


def test_output_not_settled_is_none():
    assert measure.arc(waves(output_end=0.5), SETTLE) is None


def test_run_ending_inside_the_ramp_is_none():
    short = {name: wave[:2000] for name, wave in waves().items()}
    assert measure.arc(short, SETTLE) is None


def test_input_never_crossing_raises():
    with pytest.raises(MeasureError, match="input never crosses"):
        measure.arc(waves(input_high=0.6), SETTLE)


# ---------------------------------------------------------------------------
# settled window: ends on the pin's own charge
# ---------------------------------------------------------------------------

def creeping(share: float, output_end: float = 0.0) -> dict:
    """The made waveforms with a constant trickle into the pin over the run's last tenth.

    The trickle adds `share` of the ramp's charge between 0.9 and 1 ns.
    """
    wave = waves(output_end=output_end)
    time = wave["time"]
    trickle = np.where(time > 0.9e-9, share * PIN * VDD / 0.1e-9, 0.0)
    wave["vin#branch"] = wave["vin#branch"] - trickle
    return wave


@pytest.mark.parametrize("share, settled", [(0.00099, True), (0.00101, False)])
def test_pin_charge_just_inside_and_past_the_settle_limit(share, settled):
    result = measure.arc(creeping(share), SETTLE)
    assert (result is not None) == settled


def test_held_output_ends_on_the_pin_charge_alone():
    # the output never reaches a rail, as on a three-state pin with the driver off
    held = SETTLE | {"output_rises": None}
    result = measure.arc(creeping(0.0005, output_end=0.6), held)
    assert result["settled_capacitance"] == pytest.approx(PIN * 1.0005, rel=1e-4)
    assert "delay" not in result
    assert measure.arc(creeping(0.002, output_end=0.6), held) is None


def test_fixed_window_takes_the_charge_to_its_end_however_it_creeps():
    # a driven three-state output: the window ends at window_end, with no settle rule
    driven = SETTLE | {"output_rises": None, "window_end": 0.95e-9}
    result = measure.arc(creeping(0.01, output_end=0.6), driven)
    # half of the trickle falls between 0.9 and 0.95 ns
    assert result["settled_capacitance"] == pytest.approx(PIN * 1.005, rel=1e-4)


@pytest.mark.parametrize("end, measured", [(1e-9 * (1 - 0.9e-6), True), (1e-9 * (1 + 1.1e-6), False)])
def test_fixed_window_just_inside_and_past_the_run(end, measured):
    # a run that stops short of the window asks for a longer one
    driven = SETTLE | {"output_rises": None, "window_end": end}
    assert (measure.arc(creeping(0.0), driven) is not None) == measured


def test_output_that_never_crosses_raises():
    # output sits at its final rail from the start: a side state that does not switch it
    wave = waves()
    wave["y"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="without crossing its thresholds"):
        measure.arc(wave, SETTLE)
