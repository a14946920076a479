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
    for name in ("receiver_capacitance1", "receiver_capacitance2", "ramp_capacitance"):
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
# scalar window: 5 ns after the switching is over, and the creep to 50 ns
# ---------------------------------------------------------------------------

TRICKLE = 1e-9 * PIN * VDD / 1e-9     # A; adds 0.1 % of the ramp's charge each nanosecond after 1 ns


def long_waves(output_end: float = 0.0, stop: float = 60e-9, trickle: float = TRICKLE) -> dict:
    """The made waveforms run to `stop`, with a constant trickle into the pin from 1 ns on, as a stack's
    middle node creeps."""
    time = np.concatenate([np.arange(0.0, 1e-9, STEP), np.linspace(1e-9, stop, 2000)])
    pin = np.interp(time, [0.0, 50e-12, 250e-12, stop], [0.0, 0.0, VDD, VDD])
    out = np.interp(time, [0.0, 200e-12, 500e-12, stop], [VDD, VDD, output_end, output_end])
    into_pin = np.where((time >= 50e-12) & (time <= 250e-12), PIN * VDD / 200e-12, 0.0)
    into_pin = into_pin + np.where(time >= 1e-9, trickle, 0.0)
    return {"time": time, "a": pin, "y": out, "vin#branch": -into_pin}


def charge_to(end: float) -> float:
    return PIN * VDD + TRICKLE * (end - 1e-9)


def test_window_ends_5_ns_after_the_output_settles():
    # Y falls linearly from 1.8 V at 200 ps to 0 at 500 ps and enters 18 mV at 497 ps
    result = measure.arc(long_waves(), SETTLE | {"window": "creep"})
    switched = 497e-12
    assert result["switched"] == pytest.approx(switched, rel=1e-6)
    assert result["settled_capacitance"] == pytest.approx(charge_to(switched + 5e-9) / VDD, rel=1e-6)
    assert result["creep_capacitance"] == pytest.approx(TRICKLE * 45e-9 / VDD, rel=1e-6)
    # the window's run measures no delay, so a coarse run asks for no finer one
    assert "delay" not in result and "finer_tmax" not in result


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_output_just_inside_and_past_settled_of_its_rail(share, settled):
    result = measure.arc(long_waves(output_end=share * VDD), SETTLE | {"window": "window"})
    assert (result is not None) == settled
    if settled:
        # Y enters 18 mV of the rail at 200 + 300 (1.8 - 0.018) / (1.8 - 0.0178) ps
        switched = 200e-12 + 300e-12 * (VDD - 0.018) / (VDD - share * VDD)
        assert result["switched"] == pytest.approx(switched, rel=1e-6)


def test_held_output_window_ends_5_ns_after_the_ramp():
    # the output never reaches a rail, as on a three-state pin with the driver off
    held = SETTLE | {"output_rises": None, "window": "window"}
    result = measure.arc(long_waves(output_end=0.6), held)
    assert result["switched"] == pytest.approx(250e-12)
    assert result["settled_capacitance"] == pytest.approx(charge_to(5.25e-9) / VDD, rel=1e-6)
    assert "delay" not in result


@pytest.mark.parametrize("stop, measured", [(50.497e-9 * (1 + 1e-6), True), (50.497e-9 * (1 - 1e-6), False)])
def test_creep_window_just_inside_and_past_the_run(stop, measured):
    # a run that stops short of the creep's end asks for a longer one
    assert (measure.arc(long_waves(stop=stop), SETTLE | {"window": "creep"}) is not None) == measured


def test_run_without_a_window_gives_no_settled_charge():
    result = measure.arc(waves(), SETTLE)
    assert "settled_capacitance" not in result and "creep_capacitance" not in result


@pytest.mark.parametrize("order", [1, -1])
def test_settled_at_takes_the_last_entry_into_the_band(order):
    # the wave enters the band, leaves it and enters again; the last entry counts, read in either sense
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = order * np.array([1.0, 0.0, 0.0, 0.5, 0.0, 0.0])
    assert measure.settled_at(time, wave, 0.0, 0.1) == pytest.approx(3.8)
    assert measure.settled_at(time, wave[:4], 0.0, 0.1) is None


# ---------------------------------------------------------------------------
# disable: the holding source's current falls to 10 %
# ---------------------------------------------------------------------------

HELD = 100e-6                    # A through the holding source before the edge
TAU = 50e-12


def holding(floor: float = 0.0) -> dict:
    """The input ramps 50 to 250 ps; from 200 ps the holding source's current decays with TAU towards
    `floor` of its first value, with the source's sign, as a driver turning off into Z at VDD/2."""
    wave = waves()
    time = wave["time"]
    share = floor + (1.0 - floor) * np.exp(-np.clip(time - 200e-12, 0.0, None) / TAU)
    wave["vhold#branch"] = -HELD * share
    return wave


DISABLE = SETTLE | {"output_rises": None, "disable": True, "hold_current": "vhold#branch"}


def test_disable_ends_where_the_current_falls_to_a_tenth():
    result = measure.arc(holding(), DISABLE)
    # exp(-t / TAU) = 0.1 at t = TAU ln 10 after 200 ps; the input crosses 0.9 V at 150 ps
    expected = 200e-12 + TAU * np.log(10.0) - 150e-12
    assert result["delay"] == pytest.approx(expected, rel=1e-4)
    assert "transition" not in result


@pytest.mark.parametrize("floor, ends", [(0.0999, True), (0.1001, False)])
def test_disable_current_just_inside_and_past_the_tenth(floor, ends):
    # a current that never falls to 10 % asks for a longer run, which the engine's limit then fails
    assert (measure.arc(holding(floor), DISABLE) is not None) == ends


def test_disable_with_no_current_before_the_edge_raises():
    wave = holding()
    wave["vhold#branch"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="no current before the edge"):
        measure.arc(wave, DISABLE)


def test_output_that_never_crosses_raises():
    # output sits at its final rail from the start: a side state that does not switch it
    wave = waves()
    wave["y"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="without crossing its thresholds"):
        measure.arc(wave, SETTLE)
