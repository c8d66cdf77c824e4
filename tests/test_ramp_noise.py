import numpy as np
import pytest

from cinder import ramp_noise


def test_independent_windows_add():
    # white current noise integrated over two disjoint windows of T: each
    # gives S T / 2 C^2, and they add
    s, c, t = 1e-25, 16e-12, 2e-6
    f = np.linspace(1.0, 5e8, 5_000_001)
    variance = ramp_noise.integrated_difference(f, np.full_like(f, s), c, t, t, 10 * t)
    assert variance == pytest.approx(s * t / c ** 2, rel=0.01)


def test_one_window_against_itself_cancels():
    f = np.linspace(1.0, 5e8, 500_001)
    variance = ramp_noise.integrated_difference(f, np.full_like(f, 1e-25), 16e-12, 2e-6, 2e-6, 0.0)
    assert variance == pytest.approx(0.0, abs=1e-18)
