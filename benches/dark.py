import numpy as np

from cinder import bench, comparator, noise
from cinder.conversion import Conversion, lost_decision, run as convert
from cinder.spice import SimulationError, bench_main, figures, note, read_table
from cinder.trim import TYPICAL_CODE

# the dark code does not depend on the slope, so the typical trim code serves
TRIM_CODE = TYPICAL_CODE


def injected_sigma(run):
    """White noise at the input that gives the .noise estimate after the comparator's
    own windowing and CDS."""
    dark = Conversion(signal=0.0, ramp_len=64)
    probes = ["v(ramp)", "v(pix)"] + comparator.PROBES
    convert(run, "dark_bias", [dark], TRIM_CODE, extra_save=comparator.PROBES,
            extra_control=["wrdata dark_bias.txt " + " ".join(probes)])
    table = read_table(run.path("dark_bias.txt"), ["time"] + probes)
    point = comparator.decision(table, dark.results["t_reset"])
    balance, stage2, f, psd, tau_o = comparator.small_signal(run, point, "dark_small_signal")
    t_i, _ = comparator.decision_delay(table, point, balance, stage2, dark.results["reset_ramp"])
    t_cds = dark.results["t_cds"]
    white = noise.variance(f, psd, t_i, tau_o, t_cds) / noise.variance(f, np.ones_like(f), t_i, tau_o, t_cds)
    # a held or interpolated sequence of step T has a one-sided density of 2 sigma^2 T
    return np.sqrt(white / (2 * bench.NOISE_STEP))


def main(run):
    sigma = injected_sigma(run)
    conversions = [Conversion(signal=0.0, ramp_len=64), Conversion(signal=0.0, ramp_len=64)]
    convert(run, "dark", conversions, TRIM_CODE, noise_sigma=sigma)
    for index, conversion in enumerate(conversions, 1):
        result = conversion.results
        note(f"dark conversion {index}: cds {result['cds']}, D_rst {result['d_rst']:.2f} half codes, "
             f"over {result['over']}, under {result['under']}")
        problem = lost_decision(conversion)
        if problem:
            raise SimulationError(f"dark conversion {index}: {problem}")
    judged = conversions[1].results
    figures(code_cds=judged["cds"],
            d_rst_half_codes=judged["d_rst"],
            noise_sigma_uv=sigma * 1e6)


if __name__ == "__main__":
    bench_main(main)
