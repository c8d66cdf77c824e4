import pytest

from cinder import trim
from cinder.ramp import NOMINAL_SLOPE


def linear_ramp(gain, step=0.01, offset=-0.155):
    """A ramp generator whose slope is gain * (1 + offset + step * code) of nominal."""
    seen = []

    def measure(codes):
        seen.extend(codes)
        return {code: NOMINAL_SLOPE * gain * (1 + offset + step * code) for code in codes}
    return measure, seen


@pytest.mark.parametrize("gain, expected", [(1.0, 15), (1.0 / 0.9, 5), (1.0 / 1.1, 25)])
def test_search_finds_the_nearest_code(gain, expected):
    measure, seen = linear_ramp(gain)
    code, slopes = trim.search(measure)
    measured = len(set(seen))
    exhaustive = min(range(32), key=lambda c: abs(measure([c])[c] - NOMINAL_SLOPE))
    assert code == exhaustive
    assert abs(code - expected) <= 1
    assert measured <= 6


def test_search_follows_a_bent_dac():
    def measure(codes):
        # the MSB unit is 3 % short, so the line through the ends misleads
        return {c: NOMINAL_SLOPE * (0.845 + 0.01 * c - 0.03 * (c >> 4 & 1)) for c in codes}
    code, _ = trim.search(measure)
    best = min(range(32), key=lambda c: abs(measure([c])[c] - NOMINAL_SLOPE))
    assert code == best


def test_search_clips_at_the_ends():
    measure, _ = linear_ramp(0.7)
    assert trim.search(measure)[0] == 31
    measure, _ = linear_ramp(1.4)
    assert trim.search(measure)[0] == 0


def test_nearest_in_either_order():
    low, high = NOMINAL_SLOPE * 0.995, NOMINAL_SLOPE * 1.002
    assert trim.nearest({3: low, 4: high}) == 4
    assert trim.nearest({4: high, 3: low}) == 4
    assert trim.nearest({3: high, 4: low}) == 3
    assert trim.nearest({4: low, 3: high}) == 3


def test_falling_dac_fails():
    def measure(codes):
        return {c: NOMINAL_SLOPE * (1.2 - 0.01 * c) for c in codes}
    with pytest.raises(ValueError):
        trim.search(measure)


def test_dead_ramp_fails():
    with pytest.raises(ValueError):
        trim.nearest({0: 0.0, 31: NOMINAL_SLOPE})


def test_needed_code_and_margin():
    low, high = NOMINAL_SLOPE * 0.845, NOMINAL_SLOPE * 1.155
    assert trim.needed_code(low, high) == pytest.approx(15.5)
    assert trim.margin(low, high) == pytest.approx(15.5)
    # a slope 10 % low at every code needs code 26.6, so 4.4 codes are left at the top
    assert trim.margin(low * 0.9, high * 0.9) == pytest.approx(31 - (1 / 0.9 - 0.845) / 0.01)
    assert trim.margin(low * 1.1, high * 1.1) == pytest.approx((1 / 1.1 - 0.845) / 0.01)
    assert trim.margin(low * 0.7, high * 0.7) < 0


def test_margin_of_a_bad_range_fails():
    with pytest.raises(ValueError):
        trim.margin(NOMINAL_SLOPE * 1.1, NOMINAL_SLOPE * 0.9)
    with pytest.raises(ValueError):
        trim.margin(0.0, NOMINAL_SLOPE)
