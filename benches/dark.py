import numpy as np

from cinder import bench, noise
from cinder.comparator import noise_at_decision
from cinder.conversion import RESET_CYCLES, SYNCHRONISER_CODES, Conversion, lost_decision, run as convert
from cinder.spice import SimulationError, bench_main, figures, note
from cinder.trim import TYPICAL_CODE

# the dark code does not depend on the slope, so the typical trim code serves
TRIM_CODE = TYPICAL_CODE
IDLE = 0.3e-6


def injected_sigma(view):
    """White noise at the input that gives the .noise estimate after the comparator's
    own windowing and CDS."""
    flat = noise.variance(view.f, np.ones_like(view.f), view.t_i, view.tau_o, view.t_cds)
    # a held or interpolated sequence of step T has a one-sided density of 2 sigma^2 T
    return np.sqrt(view.variance() / flat / (2 * bench.NOISE_STEP))


def main(run):
    view = noise_at_decision(run, TRIM_CODE, "dark_bias")
    sigma = injected_sigma(view)
    # the judged conversion follows a short one back to back, whose one-code
    # signal ramp ends before any decision, so the idle before it is short
    conversions = [Conversion(signal=0.0, ramp_len=1), Conversion(signal=0.0, ramp_len=64)]
    # the order of crossing and decision is checked on the noiseless transient
    # of noise_at_decision, because injected noise may trip cmp before the
    # summing node's mean has crossed
    convert(run, "dark", conversions, TRIM_CODE, reset_idle=IDLE, noise_sigma=sigma, undecided={1})
    judged = conversions[1].results
    note(f"dark conversion: cds {judged['cds']}, D_rst {judged['d_rst']:.2f} half codes, "
         f"over {judged['over']}, under {judged['under']}")
    problem = lost_decision(conversions[1])
    if problem:
        raise SimulationError(f"dark conversion: {problem}")
    # the reset count is latched half a code after cmp rises, at the latest
    latched = judged["d_rst"] / 2 + SYNCHRONISER_CODES
    figures(code_cds=judged["cds"],
            d_rst_half_codes=judged["d_rst"],
            reset_margin_codes=RESET_CYCLES - latched,
            noise_sigma_uv=sigma * 1e6)


if __name__ == "__main__":
    bench_main(main)
