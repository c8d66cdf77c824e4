import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v passes level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("time and signal must be matching columns")
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, v, level, after, rising=True):
    times = crossings(t, v, level, rising)
    times = times[times >= after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level} after {after:g} s")
    return float(times[0])


def decision_delay(t, difference, output, threshold, after):
    """t_i: from the input difference passing zero to the output passing its threshold."""
    start = first_crossing(t, difference, 0.0, after)
    end = first_crossing(t, output, threshold, start)
    return end - start, start, end
