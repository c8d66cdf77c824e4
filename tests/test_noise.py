import numpy as np
import pytest

from cinder import noise
from cinder.spice import SimulationError


def test_window_tends_to_one_when_decision_is_slow():
    f = np.logspace(2, 8, 200)
    assert np.allclose(noise.h_w2(f, t_i=50e-6, tau_o=1e-6), 1.0, atol=1e-9)


def test_window_is_not_one_when_decision_is_fast():
    f = np.array([1.0 / (2 * 0.3e-6)])
    assert noise.h_w2(f, t_i=0.3e-6, tau_o=1e-6)[0] > 2.0


def test_cds_is_four_at_half_the_cds_rate():
    t_cds = 20e-6
    assert noise.h_cds2(1 / (2 * t_cds), t_cds) == pytest.approx(4.0)
    assert noise.h_cds2(1 / t_cds, t_cds) == pytest.approx(0.0, abs=1e-20)


def test_ota_is_half_at_its_corner():
    tau = 0.5e-6
    assert noise.h_ota2(1 / (2 * np.pi * tau), tau) == pytest.approx(0.5)


def test_white_noise_matches_closed_form():
    # the integral of H_OTA^2 H_W^2 is coth(t_i / 2 tau_o) / (4 tau_o), and for
    # T_CDS far above both times H_CDS^2 averages to 2
    s, t_i, tau, t_cds = 2.6e-15, 0.8e-6, 0.4e-6, 2e-3
    f = np.linspace(1.0, 200e6, 4_000_001)
    expected = s * 2 / np.tanh(t_i / (2 * tau)) / (4 * tau)
    assert noise.variance(f, np.full_like(f, s), t_i, tau, t_cds) == pytest.approx(expected, rel=0.01)


def test_floor_set_by_decision_delay():
    # with tau_o far above t_i the thermal term approaches S / t_i after CDS
    s, t_i = 2.6e-15, 0.3e-6
    f = np.linspace(1.0, 100e6, 2_000_001)
    value = noise.variance(f, np.full_like(f, s), t_i, 100e-6, 1e-3)
    assert value == pytest.approx(s / t_i, rel=0.03)


def test_time_constant_of_single_pole():
    tau = 0.7e-6
    f = np.logspace(2, 9, 701)
    gain = 30 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
    assert noise.time_constant(f, gain) == pytest.approx(tau, rel=0.01)


def test_time_constant_needs_a_corner():
    f = np.logspace(2, 4, 50)
    with pytest.raises(ValueError):
        noise.time_constant(f, np.ones_like(f))


@pytest.mark.parametrize("bad", [
    lambda f, p: (f[::-1], p),
    lambda f, p: (f, -p),
    lambda f, p: (f, np.where(np.arange(f.size) == 3, np.nan, p)),
    lambda f, p: (f[:5], p[:5]),
])
def test_bad_spectrum_fails(bad):
    f = np.logspace(2, 8, 100)
    f, p = bad(f, np.full_like(f, 1e-15))
    with pytest.raises(ValueError):
        noise.variance(f, p, 1e-6, 0.5e-6, 20e-6)


def test_noise_table_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    f = np.logspace(2, 8, 61)
    rows = "\n".join(f"{x:.6e} {3e-8:.6e}" for x in f)
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")
    freq, psd = noise.read_spectrum(path)
    assert freq.size == 61
    assert psd[0] == pytest.approx(9e-16)


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n1e3 2e-8\n",
    "frequency inoise_spectrum\n" + "".join(f"{1e3 * (k + 1)} 2e-8\n" for k in range(20)),
    "frequency onoise_spectrum\n" + "".join(f"{1e3 * (k + 1)} x{k}\n" for k in range(20)),
    "frequency onoise_spectrum\n" + "".join(f"{1e3 * (k + 1)} 2e-8 7\n" for k in range(20)),
    "frequency onoise_spectrum\n" + "".join(f"{1e3 * (20 - k)} 2e-8\n" for k in range(20)),
    "frequency onoise_spectrum\n" + "".join(f"{1e3 * (k + 1)} nan\n" for k in range(20)),
])
def test_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        noise.read_spectrum(path)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_time_constant_after_a_high_pass():
    tau = 0.7e-6
    f = np.logspace(2, 9, 701)
    high_pass = (f / 300) / np.sqrt(1 + (f / 300) ** 2)
    gain = 30 * high_pass / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
    assert noise.time_constant(f, gain) == pytest.approx(tau, rel=0.02)


def test_full_referral_of_a_single_pole_is_flat():
    tau = 0.5e-6
    f = np.logspace(2, 9, 701)
    gain = 100 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
    assert np.allclose(noise.full_referral(f, 1e-15 * gain ** 2, gain), 1e-15, rtol=1e-9)


def test_full_referral_removes_a_second_pole():
    # a second pole at 300 kHz, inside the window's noise bandwidth, lowers
    # the output but not the noise referred to the input
    tau = 0.5e-6
    f = np.logspace(2, 9, 701)
    gain = 100 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2) / np.sqrt(1 + (f / 3e5) ** 2)
    psd = noise.full_referral(f, 1e-15 * gain ** 2, gain)
    assert np.allclose(psd, 1e-15, rtol=1e-9)


def test_full_referral_by_a_gain_of_two():
    f = np.logspace(2, 8, 100)
    assert np.allclose(noise.full_referral(f, np.full_like(f, 4e-15), np.full_like(f, 2.0)), 1e-15)


def test_full_referral_refuses_a_dead_response():
    f = np.logspace(2, 8, 100)
    gain = np.where(np.arange(f.size) == 50, 0.0, 10.0)
    with pytest.raises(ValueError):
        noise.full_referral(f, np.full_like(f, 1e-15), gain)


def test_band_limit_cuts_the_spectrum():
    f = np.logspace(2, 9, 701)
    cut, psd = noise.band_limited(f, np.full_like(f, 1e-15), 2e6)
    assert cut[-1] <= 2e6 and cut[-1] > 2e6 / 1.03
    assert psd.size == cut.size


def test_band_limit_above_the_sweep_fails():
    f = np.logspace(2, 6, 161)
    with pytest.raises(ValueError):
        noise.band_limited(f, np.full_like(f, 1e-15), 2e6)


def test_band_limited_white_noise_is_the_window():
    # H_OTA^2 H_W^2 tends to a window of length t_i when tau_o is long, so
    # white noise cut at 2 MHz gives S / t_i after CDS within a few percent
    s, t_i = 2.6e-15, 0.9e-6
    f = np.linspace(1.0, 100e6, 2_000_001)
    f, psd = noise.band_limited(f, np.full_like(f, s))
    value = noise.variance(f, psd, t_i, 50e-6, 1e-3)
    assert 0.9 * s / t_i < value < s / t_i


def test_resample_keeps_a_power_law():
    f = np.logspace(2, 8, 241)
    dense, psd = noise.resample(f, 1e-12 / f)
    assert dense[0] == pytest.approx(f[0]) and dense[-1] == pytest.approx(f[-1])
    assert np.allclose(psd * dense, 1e-12, rtol=1e-9)
    assert dense.size > 10 * f.size


def test_resample_refuses_a_garbled_spectrum():
    f = np.logspace(2, 8, 100)
    with pytest.raises(ValueError):
        noise.resample(f[::-1], np.full_like(f, 1e-15))
    with pytest.raises(ValueError):
        noise.resample(f, np.zeros_like(f))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_interval_is_picked_in_either_order(order):
    # flicker noise grows with the CDS interval, so the longest one is the worst
    f, psd = noise.resample(np.logspace(2, 8, 241), 1e-10 / np.logspace(2, 8, 241) + 2.6e-15)
    intervals = [2.6e-6, 43.5e-6][::order]
    value, interval = noise.worst_variance(f, psd, 1e-6, 3e-6, intervals)
    assert interval == 43.5e-6
    assert value == pytest.approx(noise.variance(f, psd, 1e-6, 3e-6, 43.5e-6))
    assert value > 1.1 * noise.variance(f, psd, 1e-6, 3e-6, 2.6e-6)


def test_worst_needs_an_interval():
    f = np.logspace(2, 8, 100)
    with pytest.raises(ValueError):
        noise.worst_variance(f, np.full_like(f, 1e-15), 1e-6, 1e-6, [])


def test_shaped_sequence_has_the_white_level():
    white, step = 2e-14, 20e-9
    samples = noise.shaped_sequence(white, 0.0, step, 2 ** 16, seed=3)
    assert samples.var() == pytest.approx(white / (2 * step), rel=0.03)


def test_shaped_sequence_has_the_flicker_slope():
    white, flicker, step, count = 1e-16, 1e-10, 20e-9, 2 ** 16
    spectra = []
    for seed in range(20):
        samples = noise.shaped_sequence(white, flicker, step, count, seed)
        spectra.append(2 * step / count * np.abs(np.fft.rfft(samples)) ** 2)
    f = np.fft.rfftfreq(count, step)
    mean = np.mean(spectra, axis=0)
    for target in (1e4, 1e5):
        band = (f > target / 1.2) & (f < target * 1.2)
        assert mean[band].mean() == pytest.approx(white + flicker / target, rel=0.1)


def test_white_flicker_fit_returns_its_inputs():
    f = np.logspace(3, 6, 121)
    white, flicker, worst = noise.fit_white_flicker(f, 2e-14 + 1.5e-9 / f, 3e3, 1e6)
    assert white == pytest.approx(2e-14, rel=1e-6)
    assert flicker == pytest.approx(1.5e-9, rel=1e-6)
    assert worst < 1e-6


def test_white_flicker_fit_refuses_a_rising_spectrum():
    f = np.logspace(3, 6, 121)
    with pytest.raises(ValueError):
        noise.fit_white_flicker(f, 1e-20 * f, 3e3, 1e6)
