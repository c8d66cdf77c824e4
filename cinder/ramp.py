import numpy as np

LSB = 0.5e-3
CODE_TIME = 40e-9
NOMINAL_SLOPE = LSB / CODE_TIME


def window(t, v, low, high):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and voltage must be matching columns")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    inside = (v >= low) & (v <= high)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 points between {low} and {high} V")
    first, last = np.nonzero(inside)[0][[0, -1]]
    if np.any(~inside[first:last + 1]):
        raise ValueError("the ramp leaves the window and comes back")
    return t[first:last + 1], v[first:last + 1]


def fit(t, v, low, high):
    """Least-squares line through the ramp between two levels."""
    t, v = window(t, v, low, high)
    slope, offset = np.polyfit(t, v, 1)
    return slope, offset, t, v


def slope(t, v, low, high):
    return fit(t, v, low, high)[0]


def slope_error_pct(measured):
    return 100.0 * (measured / NOMINAL_SLOPE - 1.0)


def inl_lsb(t, v, low, high):
    """Largest deviation from the best-fit line, in LSB of 0.5 mV."""
    gradient, offset, t, v = fit(t, v, low, high)
    residual = v - (gradient * t + offset)
    return float(np.max(np.abs(residual)) / LSB)
