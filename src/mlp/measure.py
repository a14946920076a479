# ---------------------------------------------------------------------------
# measure.py : delay, transition and pin charge from one transient
# ---------------------------------------------------------------------------
from __future__ import annotations

import numpy as np

SETTLED = 0.01              # output within this share of VDD of its rail
PIN_SETTLED = 1e-3          # pin charge changes by less than this share over the run's last tenth
EDGE_STEPS = 20             # least time steps across the output's slew thresholds; 40 moved inv_1's
                            # 19 x 19 delay and slew tables by at most 0.26 % and cost a quarter more time


class MeasureError(ValueError):
    """A waveform that does not hold the figure asked for."""


# ---------------------------------------------------------------------------
# waveform helpers
# ---------------------------------------------------------------------------

def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float | None:
    """First time after `after` that `wave` passes `level` in the given sense."""
    start = max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    shifted = wave[start:] - level
    if rising:
        hits = np.nonzero((shifted[:-1] < 0.0) & (shifted[1:] >= 0.0))[0]
    else:
        hits = np.nonzero((shifted[:-1] > 0.0) & (shifted[1:] <= 0.0))[0]
    for hit in hits:
        index = start + int(hit)
        t0, t1 = time[index], time[index + 1]
        v0, v1 = wave[index], wave[index + 1]
        moment = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if moment >= after:
            return moment
    return None


def charge_between(time: np.ndarray, current: np.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral of `current` from start to end, the current taken linear between points."""
    if not time[0] <= start <= end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")

    def integral_to(moment: float) -> float:
        index = int(np.searchsorted(time, moment, side="right")) - 1
        index = min(max(index, 0), len(time) - 2)
        steps = np.diff(time[:index + 1])
        whole = float(np.sum(steps * (current[:index] + current[1:index + 1]) / 2.0))
        span = moment - time[index]
        slope = (current[index + 1] - current[index]) / (time[index + 1] - time[index])
        at_moment = current[index] + slope * span
        return whole + span * (current[index] + at_moment) / 2.0

    return integral_to(end) - integral_to(start)


# ---------------------------------------------------------------------------
# arc measurement
# ---------------------------------------------------------------------------

def arc(waves: dict, settle: dict) -> dict | None:
    """Figures of one point; None asks for a longer run.

    settle holds vdd, ramp_start, ramp, input_rises, output_rises (None when the
    output is held or is the driven pin), disable (the output is being turned off
    into a resistive load), window_end (a fixed end of the settled charge's window,
    for a pin whose charge never settles), the probe names and the header's
    thresholds as fractions.
    """
    time = waves["time"]
    vdd = settle["vdd"]
    rising_in = settle["input_rises"]
    swing = vdd if rising_in else -vdd
    ramp_start = settle["ramp_start"]
    ramp_end = ramp_start + settle["ramp"]
    if time[-1] <= ramp_end:
        return None

    # input threshold crossing, from the input's own waveform
    in_edge = "rise" if rising_in else "fall"
    in_level = settle["input_threshold"][in_edge] * vdd
    t_in = crossing(time, waves[settle["input"]], in_level, rising_in)
    if t_in is None:
        raise MeasureError(f"input never crosses {in_level:.3f} V")
    t_half = crossing(time, waves[settle["input"]], 0.5 * vdd, rising_in)

    # charge into the pin; the source's branch current runs from + through the source
    current = -waves[settle["current"]]
    q_first = charge_between(time, current, ramp_start, t_half)
    q_second = charge_between(time, current, t_half, ramp_end)
    # settled charge: the window ends on the pin's own charge, never on the output, or where it is fixed
    if settle.get("window_end") is not None:
        if time[-1] < settle["window_end"] * (1.0 - 1e-6):
            return None
        q_settled = charge_between(time, current, ramp_start, min(settle["window_end"], float(time[-1])))
    else:
        end = float(time[-1])
        tenth = end - 0.1 * (end - float(time[0]))
        if tenth <= ramp_end:
            return None
        q_settled = charge_between(time, current, ramp_start, end)
        q_tenth = charge_between(time, current, ramp_start, tenth)
        if not abs(q_settled - q_tenth) < PIN_SETTLED * abs(q_settled):
            return None
    result = {
        "receiver_capacitance1": q_first / (swing / 2.0),
        "receiver_capacitance2": q_second / (swing / 2.0),
        "ramp_capacitance": (q_first + q_second) / swing,
        "settled_capacitance": q_settled / swing,
    }

    output_rises = settle["output_rises"]
    if output_rises is None:
        return result

    # a disabled output: the delay ends when it has left its driven level by the output threshold
    out = waves[settle["output"]]
    if settle.get("disable"):
        edge = "rise" if output_rises else "fall"
        driven = float(np.interp(ramp_start, time, out))
        move = settle["output_threshold"][edge] * vdd
        t_out = crossing(time, out, driven + move if output_rises else driven - move, output_rises,
                         after=ramp_start)
        if t_out is None:
            return None
        result["delay"] = t_out - t_in
        return result

    # output delay and transition
    target = vdd if output_rises else 0.0
    if abs(out[-1] - target) > SETTLED * vdd:
        return None
    edge = "rise" if output_rises else "fall"
    out_level = settle["output_threshold"][edge] * vdd
    t_out = crossing(time, out, out_level, output_rises, after=ramp_start)
    lower = settle["slew_lower"][edge] * vdd
    upper = settle["slew_upper"][edge] * vdd
    if output_rises:
        t_a = crossing(time, out, lower, True, after=ramp_start)
        t_b = crossing(time, out, upper, True, after=ramp_start)
    else:
        t_a = crossing(time, out, upper, False, after=ramp_start)
        t_b = crossing(time, out, lower, False, after=ramp_start)
    if None in (t_out, t_a, t_b):
        raise MeasureError(f"output settled at {out[-1]:.3f} V without crossing its thresholds")
    result["delay"] = t_out - t_in
    result["transition"] = (t_b - t_a) / settle["slew_derate"]

    # A fast edge at a light load can fall between a few steps; ask for a finer run.
    steps = int(np.count_nonzero((time > t_a) & (time < t_b))) + 1
    if steps < EDGE_STEPS:
        result["finer_tmax"] = (t_b - t_a) / (1.5 * EDGE_STEPS)
    return result


# ---------------------------------------------------------------------------
# device measurement
# ---------------------------------------------------------------------------

DEVICE_SETTLED = 1e-3       # a device figure changes by less than this share over the run's last tenth


def device(waves: dict, settle: dict) -> dict | None:
    """Drain current or full-swing gate charge of one device point; None asks for a longer run.

    settle holds the figure's name, vdd, ramp_start, ramp and the drain and gate
    source branch names.
    """
    time = waves["time"]
    end = float(time[-1])
    tenth = end - 0.1 * (end - float(time[0]))
    figure = settle["figure"]

    # drain current at the operating point
    if figure == "drain_current":
        current = -waves[settle["drain"]]
        final = float(current[-1])
        earlier = float(np.interp(tenth, time, current))
        if not final > 0.0:
            raise MeasureError(f"drain current {final:.4g} A is not positive")

    # gate charge from the start of the ramp
    elif figure == "gate_charge":
        ramp_start = settle["ramp_start"]
        if tenth <= ramp_start + settle["ramp"]:
            return None
        current = -waves[settle["gate"]]
        final = charge_between(time, current, ramp_start, end)
        earlier = charge_between(time, current, ramp_start, tenth)
        if not final > 0.0:
            raise MeasureError(f"gate charge {final:.4g} C is not positive")
    else:
        raise MeasureError(f"unknown device figure {figure!r}")

    if not abs(final - earlier) < DEVICE_SETTLED * final:
        return None
    return {figure: float(final)}
