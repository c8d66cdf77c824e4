"""Transient-based AC noise estimate of a single-slope comparator.

The transfer functions and the referral are those of the noise analysis
section of "Design and Analysis on Low-Power and Low-Noise Single Slope ADC for
Digital Pixel Sensors" (Jung et al., Electronic Imaging 2022), equations 1 to 5.
The output spectrum is referred to the input through the whole measured
response, and H_OTA, H_W and H_CDS are applied to that input spectrum.
"""

import numpy as np

from .spice import SimulationError, read_table

# the input-referred spectrum rises above about 3 MHz, where the comparator no
# longer passes anything, so the integral stops here
BAND_LIMIT = 2e6


def h_ota2(f, tau_o):
    return 1.0 / (1.0 + (2 * np.pi * f * tau_o) ** 2)


def h_w2(f, t_i, tau_o):
    a = np.exp(-t_i / tau_o)
    return (1 - 2 * a * np.cos(2 * np.pi * f * t_i) + a * a) / (1 - a) ** 2


def h_cds2(f, t_cds):
    return 4 * np.sin(np.pi * f * t_cds) ** 2


def integrate(f, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))


def variance(f, psd, t_i, tau_o, t_cds):
    """Input-referred variance after CDS, V^2, from a one-sided PSD in V^2/Hz."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(f, psd)
    for name, value in (("t_i", t_i), ("tau_o", tau_o), ("t_cds", t_cds)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    shape = h_ota2(f, tau_o) * h_w2(f, t_i, tau_o) * h_cds2(f, t_cds)
    return integrate(f, psd * shape)


def resample(f, psd, per_decade=2000):
    """The spectrum on a dense log grid, interpolated in log-log.

    H_CDS^2 ripples with a period of 1/T_CDS in frequency, which a .noise grid
    of 40 points a decade cannot follow for a full-scale T_CDS of 44 us.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(f, psd)
    if np.any(psd <= 0):
        raise ValueError("a spectrum to resample must be positive")
    count = int(np.ceil(np.log10(f[-1] / f[0]) * per_decade)) + 1
    dense = np.geomspace(f[0], f[-1], count)
    return dense, np.exp(np.interp(np.log(dense), np.log(f), np.log(psd)))


def worst_variance(f, psd, t_i, tau_o, intervals):
    """The largest variance over a set of CDS intervals, and the interval that gives it."""
    intervals = list(intervals)
    if not intervals:
        raise ValueError("no CDS interval given")
    values = [variance(f, psd, t_i, tau_o, t_cds) for t_cds in intervals]
    worst = int(np.argmax(values))
    return values[worst], intervals[worst]


def check_spectrum(f, psd):
    if f.ndim != 1 or f.shape != psd.shape or f.size < 10:
        raise ValueError("a spectrum needs matching frequency and PSD columns of 10 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise ValueError("the spectrum holds values that are not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ValueError("a noise PSD cannot be negative")


def read_spectrum(path):
    """Frequency and output noise PSD (V^2/Hz) from a wrdata noise table."""
    table = read_table(path, ["frequency", "onoise_spectrum"])
    f = table["frequency"]
    # ngspice writes the spectrum as a density in V/sqrt(Hz)
    psd = table["onoise_spectrum"] ** 2
    try:
        check_spectrum(f, psd)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    return f, psd


def passband(f, gain):
    f = np.asarray(f, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if f.size < 10 or gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise ValueError("a response needs 10 finite points or more")
    peak = int(np.argmax(gain))
    return f, gain, peak


def time_constant(f, gain):
    """tau_o of the response from its -3 dB frequency above the passband peak."""
    f, gain, peak = passband(f, gain)
    level = gain[peak] / np.sqrt(2)
    below = np.nonzero(gain[peak:] < level)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB inside the sweep")
    k = peak + below[0]
    # interpolate on a log-frequency axis
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    y0, y1 = gain[k - 1], gain[k]
    f3db = np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return 1.0 / (2 * np.pi * f3db)


def full_referral(f, output_psd, gain):
    """The input-referred PSD through the full measured response."""
    f, gain, _ = passband(f, gain)
    output_psd = np.asarray(output_psd, dtype=float)
    check_spectrum(f, output_psd)
    if np.any(gain <= 0):
        raise ValueError("a response to refer through must be positive")
    return output_psd / gain ** 2


def band_limited(f, psd, high=BAND_LIMIT):
    """The spectrum up to the band limit."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(f, psd)
    if f[-1] < high:
        raise ValueError(f"the spectrum stops at {f[-1]:g} Hz, below the band limit of {high:g} Hz")
    inside = f <= high
    return f[inside], psd[inside]


def fit_white_flicker(f, psd, low, high):
    """White level and 1/f coefficient of psd = white + flicker / f between low and high.

    The fit weighs each point by its own level, so the 1/f part does not
    swamp the white floor.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(f, psd)
    band = (f >= low) & (f <= high)
    if band.sum() < 10:
        raise ValueError(f"fewer than 10 points between {low:g} and {high:g} Hz")
    design = np.vstack([np.ones(band.sum()), 1 / f[band]]).T / psd[band][:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise ValueError("the spectrum does not fit white plus 1/f noise")
    worst = float(np.max(np.abs((white + flicker / f[band]) / psd[band] - 1)))
    return white, flicker, worst


def shaped_sequence(white, flicker, step, count, seed):
    """count samples at step whose one-sided PSD is white + flicker / f.

    The spectrum is drawn bin by bin from a seeded generator, with no power
    below 1 / (count step).
    """
    if count < 16 or count % 2:
        raise ValueError("the sequence needs an even count of 16 or more")
    generator = np.random.default_rng(seed)
    f = np.fft.rfftfreq(count, step)
    psd = np.zeros_like(f)
    psd[1:-1] = white + flicker / f[1:-1]
    # each of the real and imaginary parts carries a quarter of S N / step
    scale = np.sqrt(psd * count / (4 * step))
    spectrum = scale * (generator.standard_normal(f.size) + 1j * generator.standard_normal(f.size))
    return np.fft.irfft(spectrum, n=count)
