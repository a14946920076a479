# ---------------------------------------------------------------------------
# measure.py : delay, transition and pin charge from one transient
# ---------------------------------------------------------------------------
from __future__ import annotations

import numpy as np

SETTLED = 0.01              # output within this share of VDD of its rail
WINDOW = 5e-9               # the scalar's window ends this long after the switching is over
CREEP = 50e-9               # the creep is the charge to this long after it, against WINDOW
DISABLE_SHARE = 0.10        # a disable ends when the holding source's current falls to this share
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

def settled_at(time: np.ndarray, wave: np.ndarray, target: float, band: float) -> float | None:
    """Time from which `wave` stays within `band` of `target` to the run's end; None when it ends outside."""
    outside = np.abs(wave - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    t0, t1 = time[last], time[last + 1]
    d0, d1 = abs(wave[last] - target) - band, abs(wave[last + 1] - target) - band
    return float(t0 + d0 * (t1 - t0) / (d0 - d1))


def arc(waves: dict, settle: dict) -> dict | None:
    """Figures of one point; None asks for a longer run.

    settle holds vdd, ramp_start, ramp, input_rises, output_rises (None where no
    output is driven: held, floating or the pin itself), disable (the delay is
    the driver's turn-off into a held output, read from the hold_current probe),
    window (None, or "window" for the scalar's charge alone, "creep" for it and the
    charge to CREEP), the probe names and the header's thresholds as fractions.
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

    # charge into the pin over the ramp; the source's branch current runs from + through the source
    current = -waves[settle["current"]]
    q_first = charge_between(time, current, ramp_start, t_half)
    q_second = charge_between(time, current, t_half, ramp_end)
    result = {
        "receiver_capacitance1": q_first / (swing / 2.0),
        "receiver_capacitance2": q_second / (swing / 2.0),
        "ramp_capacitance": (q_first + q_second) / swing,
    }

    # the switching is over at the ramp's end, or later where a driven output settles at its rail
    output_rises = settle["output_rises"]
    switched = ramp_end
    if output_rises is not None:
        out = waves[settle["output"]]
        settled = settled_at(time, out, vdd if output_rises else 0.0, SETTLED * vdd)
        if settled is None:
            return None
        switched = max(switched, settled)

    # scalar window, and the creep past it
    if settle.get("window"):
        ends = [switched + WINDOW] + ([switched + CREEP] if settle["window"] == "creep" else [])
        if time[-1] < ends[-1] * (1.0 - 1e-9):
            return None
        charges = [charge_between(time, current, ramp_start, min(end, float(time[-1]))) for end in ends]
        result["settled_capacitance"] = charges[0] / swing
        result["switched"] = switched
        if len(charges) > 1:
            result["creep_capacitance"] = (charges[1] - charges[0]) / swing
        # a window's run gives the pin's charge alone; the grid's runs give the delays
        return result

    # a disable: from the input's crossing until the holding source's current falls to DISABLE_SHARE
    if settle.get("disable"):
        held = waves[settle["hold_current"]]
        before = float(np.interp(ramp_start, time, held))
        if before == 0.0:
            raise MeasureError("the holding source carries no current before the edge")
        t_off = crossing(time, held / before, DISABLE_SHARE, rising=False, after=ramp_start)
        if t_off is None:
            return None
        result["delay"] = t_off - t_in
        return result

    if output_rises is None:
        return result

    # output delay and transition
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

# sign of the gate source's branch current in each charge figure
OUT_OF_GATE = {"gate_charge": -1.0, "drain_overlap": 1.0, "source_overlap": 1.0}


def device(waves: dict, settle: dict) -> dict | None:
    """Drain current, or gate charge over a full swing of one terminal; None asks for a longer run.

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

    # gate charge from the start of the ramp; a rising drain or source draws it out of the gate
    elif figure in OUT_OF_GATE:
        ramp_start = settle["ramp_start"]
        if tenth <= ramp_start + settle["ramp"]:
            return None
        current = OUT_OF_GATE[figure] * waves[settle["gate"]]
        final = charge_between(time, current, ramp_start, end)
        earlier = charge_between(time, current, ramp_start, tenth)
        if not final > 0.0:
            raise MeasureError(f"{figure.replace('_', ' ')} {final:.4g} C is not positive")
    else:
        raise MeasureError(f"unknown device figure {figure!r}")

    if not abs(final - earlier) < DEVICE_SETTLED * final:
        return None
    return {figure: float(final)}


# ---------------------------------------------------------------------------
# path measurement
# ---------------------------------------------------------------------------

def path(waves: dict, settle: dict) -> dict | None:
    """Arrival and transition at every pin of a timed path, and the charge into each sensed pin.

    settle holds vdd, the header's thresholds as fractions, slew_derate, `pins` (probe name and
    whether it rises, in path order) and `senses` (probe of the pin's voltage, probe of its
    current, and the probe of the driving pin whose threshold crossing ends the charge).
    None asks for a longer run: a pin that has not yet reached its far slew threshold. A pin that
    has not switched by `longest` fails.
    """
    time = waves["time"]
    vdd = settle["vdd"]
    arrivals, transitions, steps = {}, {}, {}
    for probe, rises in settle["pins"]:
        edge = "rise" if rises else "fall"
        wave = waves[probe]
        near = settle["slew_lower"][edge] if rises else settle["slew_upper"][edge]
        far = settle["slew_upper"][edge] if rises else settle["slew_lower"][edge]
        t_near = crossing(time, wave, near * vdd, rises)
        t_far = crossing(time, wave, far * vdd, rises, after=t_near or 0.0)
        t_mid = crossing(time, wave, settle["output_threshold"][edge] * vdd, rises)
        if None in (t_near, t_far, t_mid):
            if time[-1] < settle["longest"]:
                return None
            raise MeasureError(f"{probe} never crosses its thresholds for a {edge} by {time[-1]:.4g} s "
                               f"(from {wave[0]:.3f} V to {wave[-1]:.3f} V)")
        arrivals[probe] = t_mid
        transitions[probe] = (t_far - t_near) / settle["slew_derate"]
        steps[probe] = int(np.count_nonzero((time > t_near) & (time < t_far))) + 1

    # charge into each sensed input up to its driving pin's threshold crossing, over the pin's own swing
    charges = {}
    for voltage, current, driver in settle["senses"]:
        end = arrivals[driver]
        swing = float(np.interp(end, time, waves[voltage]) - waves[voltage][0])
        if abs(swing) < 1e-3 * vdd:
            raise MeasureError(f"{voltage} has not moved by {end:.4g} s")
        charges[voltage] = charge_between(time, waves[current], float(time[0]), end) / swing

    result = {"arrivals": arrivals, "transitions": transitions, "charges": charges}
    fastest = min(steps, key=steps.get)
    if steps[fastest] < EDGE_STEPS:
        result["finer_tmax"] = transitions[fastest] * settle["slew_derate"] / (1.5 * EDGE_STEPS)
    return result
