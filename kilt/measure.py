"""Measurements on ngspice waveforms: crossings, delays, slews, charges and the settled-state rule."""

import numpy as np

DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)
SETTLED_SHARE = 0.1


class MeasureError(Exception):
    pass


def crossing(time, values, level, rising, after=0.0, before=np.inf):
    """First time after `after` at which values cross level in the given sense, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasureError("no usable waveform")
    above = values >= level if rising else values <= level
    window = (time[1:] > after) & (time[1:] <= before)
    hits = np.nonzero(window & above[1:] & ~above[:-1])[0]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} between {after:.4g} and {before:.4g}")
    index = hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delay(time, source, target, vdd, source_rising, target_rising, after=0.0, before=np.inf):
    start = crossing(time, source, DELAY_LEVEL * vdd, source_rising, after, before)
    end = crossing(time, target, DELAY_LEVEL * vdd, target_rising, after, before)
    return end - start


def transition(time, values, vdd, rising, after=0.0, before=np.inf):
    low, high = (level * vdd for level in SLEW_LEVELS)
    first, second = (low, high) if rising else (high, low)
    start = crossing(time, values, first, rising, after, before)
    end = crossing(time, values, second, rising, start, before)
    return end - start


def integral(time, values, start, stop):
    """Integral of values over [start, stop], with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    # the last sample can fall a rounding error short of the stop time
    if time[-1] < stop <= time[-1] + 1e-6:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} lies outside the run ({time[0]:.4g} to {time[-1]:.4g})")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def settled(levels, expected, vdd):
    """Names of nodes that are not within 10% of VDD of their expected rail.

    levels: {node: volts}; expected: {node: 0 or 1}. A node with no level counts as unsettled.
    """
    wrong = []
    for node, bit in expected.items():
        level = levels.get(node)
        if level is None or not np.isfinite(level) or abs(level - bit * vdd) > SETTLED_SHARE * vdd:
            wrong.append(node)
    return wrong


def least_passing(passes, low, high, steps):
    """The least value in (low, high] at which passes(value) holds, to (high - low) / 2**steps,
    reported at the passing end; passes(high) is known to hold."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high
