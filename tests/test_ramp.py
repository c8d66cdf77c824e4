import numpy as np
import pytest

from cinder import ramp, timing


def straight(slope=12.5e3, offset=-1e-3, n=2000, stop=45e-6):
    t = np.linspace(0, stop, n)
    return t, offset + slope * t


def test_slope_known_answer():
    t, v = straight(slope=12.5e3 * 1.02)
    assert ramp.slope(t, v, 0.01, 0.53) == pytest.approx(12.75e3, rel=1e-9)
    assert ramp.slope_error_pct(ramp.slope(t, v, 0.01, 0.53)) == pytest.approx(2.0, abs=1e-6)


def test_slope_error_sign():
    assert ramp.slope_error_pct(ramp.NOMINAL_SLOPE * 0.99) == pytest.approx(-1.0)
    assert ramp.slope_error_pct(ramp.NOMINAL_SLOPE * 2) == pytest.approx(100.0)


def test_inl_of_a_bow():
    t, v = straight()
    bow = 0.5e-3 * np.sin(np.pi * t / t[-1])
    inl = ramp.inl_lsb(t, v + bow, 0.0, 0.56)
    # a half sine of 1 LSB peak leaves about 0.6 LSB from the best-fit line
    assert 0.5 < inl < 0.7
    assert ramp.inl_lsb(t, v, 0.0, 0.56) == pytest.approx(0.0, abs=1e-9)


def test_inl_finds_the_worst_point_either_side():
    t, v = straight()
    for sign in (1, -1):
        bent = v.copy()
        bent[1000] += sign * 2e-3
        assert ramp.inl_lsb(t, bent, 0.0, 0.56) == pytest.approx(4.0, rel=0.01)


def test_ramp_outside_the_window_fails():
    t, v = straight()
    with pytest.raises(ValueError):
        ramp.slope(t, v, 1.0, 2.0)


def test_ramp_that_returns_fails():
    t, v = straight()
    v[1000:1010] = -1.0
    with pytest.raises(ValueError):
        ramp.slope(t, v, 0.0, 0.5)


def test_crossings_and_decision_delay():
    t = np.linspace(0, 10e-6, 10001)
    difference = t - 2e-6
    output = np.where(t > 3e-6, 1.2, 0.0) * np.clip((t - 3e-6) / 0.1e-6, 0, 1)
    delay, start, end = timing.decision_delay(t, difference, output, 0.6, 0)
    assert start == pytest.approx(2e-6, abs=1e-11)
    assert end == pytest.approx(3.05e-6, abs=2e-9)
    assert delay == pytest.approx(1.05e-6, abs=2e-9)


def test_falling_edge_is_not_rising():
    t = np.linspace(0, 1, 101)
    v = np.where(t < 0.5, 1.0, 0.0)
    assert timing.crossings(t, v, 0.5, rising=True).size == 0
    assert timing.crossings(t, v, 0.5, rising=False)[0] == pytest.approx(0.5, abs=0.01)


def test_missing_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        timing.first_crossing(t, np.zeros_like(t), 0.5, 0)
