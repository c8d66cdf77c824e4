import numpy as np
import pytest

from cinder import model
from cinder.ramp import LSB, NOMINAL_SLOPE

TRIM = 16


def ideal(**changes):
    values = dict(slope_trim0=NOMINAL_SLOPE, slope_per_code=0.0, ramp_droop=0.0, ramp_reset=0.0,
                  ramp_delay=20e-9, az_offset=0.0, t_i=0.9e-6, noise_cds=0.0, seed=1)
    values.update(changes)
    parameters = model.Parameters(**values)
    parameters.az_offset = model.stored_offset(parameters, TRIM, 20.0)
    return parameters


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model")
    model.build(directory)
    return directory


def test_step_codes_and_reset_crossing(image):
    results = model.convert(image, ideal(), TRIM, [(0.020, 128), (0.0, 128), (0.0102, 128)])
    assert [result["cds"] for result in results] == [40, 0, 20]
    for result in results:
        assert result["reset_crossing_code"] == pytest.approx(20.0, abs=1e-3)
        assert not result["over"] and not result["under"]


def test_slope_and_trim_scale_the_code(image):
    doubled, = model.convert(image, ideal(slope_trim0=2 * NOMINAL_SLOPE), TRIM, [(0.020, 128)])
    assert doubled["cds"] == 20
    # 16 codes of 1 % each on a base of 84 % is nominal again
    trimmed, = model.convert(image, ideal(slope_trim0=0.84 * NOMINAL_SLOPE, slope_per_code=0.01 * NOMINAL_SLOPE),
                             TRIM, [(0.100, 256)])
    assert trimmed["cds"] == 200


def test_decision_delay_moves_both_counts(image):
    short, = model.convert(image, ideal(t_i=0.9e-6), TRIM, [(0.020, 128)])
    long, = model.convert(image, ideal(t_i=1.3e-6), TRIM, [(0.020, 128)])
    assert long["reset_count"] - short["reset_count"] == 20
    assert long["cds"] == short["cds"] == 40


def test_droop_shortens_the_top_of_the_span(image):
    drooping, = model.convert(image, ideal(ramp_droop=0.1), TRIM, [(0.500, 1088)])
    # the slope has fallen about 5 % at 0.5 V, so 500 mV needs about 2.5 % more time
    assert 1020 <= drooping["cds"] <= 1030


def test_noise_after_cds_and_its_seed(image):
    dark = [(0.0, 64)] * 300
    first = [result["cds"] for result in model.convert(image, ideal(noise_cds=2e-3, seed=3), TRIM, dark, noise=True)]
    again = [result["cds"] for result in model.convert(image, ideal(noise_cds=2e-3, seed=3), TRIM, dark, noise=True)]
    other = [result["cds"] for result in model.convert(image, ideal(noise_cds=2e-3, seed=4), TRIM, dark, noise=True)]
    assert first == again
    assert first != other
    # 2 mV rms after CDS is 4 LSB
    assert np.std(first) == pytest.approx(4.0, rel=0.15)
    assert abs(np.mean(first)) < 0.6


def staircase(widths, points_per_lsb=16):
    """Codes of a converter whose code k is widths[k] LSB wide, swept finely."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    levels = np.arange(-0.3, edges[-1] + 0.7, 1 / points_per_lsb) + 1 / (2 * points_per_lsb)
    return levels, np.searchsorted(edges, levels, side="right") - 1


def test_linearity_of_an_ideal_staircase():
    levels, codes = staircase(np.ones(64))
    inl, dnl, width = model.linearity(levels, codes)
    assert inl < 0.01 and dnl < 0.01
    assert width == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("wide", [10, 50])
def test_linearity_finds_a_wide_and_a_narrow_code(wide):
    widths = np.ones(64)
    widths[wide] = 1.5
    widths[wide + 1] = 0.5
    inl, dnl, _ = model.linearity(*staircase(widths))
    assert dnl == pytest.approx(0.5, abs=0.08)
    assert inl == pytest.approx(0.5, abs=0.08)


def test_missing_code_reads_minus_one():
    widths = np.ones(64)
    widths[30] = 0.0
    widths[31] = 2.0
    _, dnl, _ = model.linearity(*staircase(widths))
    assert dnl == pytest.approx(1.0, abs=0.08)


@pytest.mark.parametrize("levels, codes", [
    ([0.0, 1.0, 2.0, 3.0], [0, 2, 1, 3]),
    ([0.0, 1.0, 1.0, 3.0], [0, 1, 2, 3]),
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0, np.nan, 2.0, 3.0], [0, 1, 2, 3]),
    ([0.0, 1.0, 2.0, 3.0], [5, 5, 5, 5]),
])
def test_garbled_sweep_fails(levels, codes):
    with pytest.raises(ValueError):
        model.linearity(levels, codes)


def test_ramp_shape_of_a_known_ramp():
    release = 320e-9
    t = np.linspace(0, 45e-6, 20000)
    slope, droop, reset, delay = 12.0e3, 0.05, 2e-4, 30e-9
    rise = np.array([model.rise(x - release - delay, slope, droop) for x in t])
    shape = model.ramp_shape(t, reset + rise, release=release)
    assert shape.slope == pytest.approx(slope, rel=1e-3)
    assert shape.droop == pytest.approx(droop, rel=0.05)
    assert shape.reset == pytest.approx(reset, abs=1e-9)
    assert shape.delay == pytest.approx(delay, abs=1e-9)
    rising = model.ramp_shape(t, reset + np.array([model.rise(x - release - delay, slope, -droop) for x in t]),
                              release=release)
    assert rising.droop == pytest.approx(-droop, rel=0.05)


def test_ramp_shape_without_a_held_reset_fails():
    t = np.linspace(1e-6, 45e-6, 2000)
    with pytest.raises(ValueError):
        model.ramp_shape(t, 12.5e3 * t, release=320e-9)


def test_missing_signal_file_entry_fails(image):
    with pytest.raises(ValueError):
        model.convert(image, ideal(), TRIM, [])



def test_transfer_error_of_a_noisy_quantiser():
    generator = np.random.default_rng(5)
    levels = np.linspace(0, 256, 20000)
    noise = 0.3
    codes = np.round(levels + noise * generator.standard_normal(levels.size))
    rms, binned = model.transfer_error(levels, codes)
    assert rms == pytest.approx(np.sqrt(1 / 12 + noise ** 2), rel=0.03)
    assert binned < 0.05


@pytest.mark.parametrize("sign", [1, -1])
def test_transfer_error_finds_a_bow(sign):
    levels = np.linspace(0, 256, 20000)
    bow = sign * 0.8 * np.sin(np.pi * levels / 256)
    _, binned = model.transfer_error(levels, np.round(levels + bow))
    # the best-fit line is flat at 2/pi of the 0.8 LSB peak, so the ends lie 0.51 LSB
    # off, and the end bins of 16 codes average that to 0.43
    assert binned == pytest.approx(0.43, abs=0.04)


def test_transfer_error_of_a_short_or_garbled_sweep_fails():
    levels = np.linspace(0, 40, 400)
    with pytest.raises(ValueError):
        model.transfer_error(levels, np.round(levels))
    with pytest.raises(ValueError):
        model.transfer_error(levels[::-1], np.round(levels))
