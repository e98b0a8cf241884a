import numpy as np


class MeasureError(ValueError):
    pass


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given sense, linearly interpolated."""
    if rising:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level) & (time[1:] > after))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level) & (time[1:] > after))[0]
    if len(hits) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3e} s")
    index = hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge(time, values, vdd, rising, after, thresholds):
    """Delay reference (the delay threshold) and transition (slew_low to slew_high) of one edge."""
    middle = crossing(time, values, thresholds["delay"] * vdd, rising, after)
    low, high = thresholds["slew_low"] * vdd, thresholds["slew_high"] * vdd
    if rising:
        start = crossing(time, values, low, True, after)
        end = crossing(time, values, high, True, start)
    else:
        start = crossing(time, values, high, False, after)
        end = crossing(time, values, low, False, start)
    return middle, (end - start) / thresholds["slew_derate"]


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.3e} to {stop:.3e} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.trapezoid(v, t))
