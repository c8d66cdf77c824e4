"""The ramp generator's own noise after CDS, referred to the input.

The ramp is common to every column that it drives, so this is row noise and
no part of the comparator's figure.
"""

import numpy as np

from . import bench, noise
from .conversion import RESET_RAMP_CYCLE, SIGNAL_RAMP_CYCLE
from .spice import SimulationError, measures

BOLTZMANN = 1.380649e-23
SPAN_CODES = 1024
# a reset crossing 20 codes into the reset ramp, near the middle of the
# comparator's 15 to 21
CROSSING_CODES = 20
LEVEL = 0.27
LOWEST = 1.0


def boxcar2(f, length):
    """|Fourier transform|^2 of a unit window of the given length."""
    return (np.sin(np.pi * f * length) / (np.pi * f)) ** 2


def integrated_difference(f, current_psd, capacitance, reset_time, signal_time, separation):
    """Variance of the signal-ramp voltage at signal_time less the reset ramp's at
    reset_time, from the ramp current's noise integrated on the ramp's capacitance."""
    reset = boxcar2(f, reset_time)
    signal = boxcar2(f, signal_time)
    # the windows' centres sit separation + (signal_time - reset_time) / 2 apart
    shift = separation + (signal_time - reset_time) / 2
    cross = 2 * np.sqrt(reset * signal) * np.cos(2 * np.pi * f * shift) \
        * np.sign(np.sin(np.pi * f * reset_time) * np.sin(np.pi * f * signal_time))
    return noise.integrate(f, current_psd * (reset + signal - cross)) / capacitance ** 2


def row_noise(run, code, slope, span_codes=SPAN_CODES):
    """Variance after CDS over the intervals from dark to span_codes, from the ramp
    current's noise at mid-span integrated on the ramp, and the reset sampling."""
    vdd = run.vdd
    body = "\n".join([
        bench.supplies(),
        bench.trim_sources(code, vdd),
        "xbias vdd vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias",
        "xramp vdd vss ramp ramp_rst trim0 trim1 trim2 trim3 trim4 vbp_ramp vcp_ramp ramp_gen",
        "vramp_rst ramp_rst vss 0",
        "* the ramp held mid-span, its current sensed as a voltage of 1 V/A",
        f"vhold ramp_held vss {LEVEL}",
        "vsense ramp ramp_held 0",
        "hsense sense vss vsense 1",
        "* the noise analysis asks for an input, which nothing here drives",
        "vinput input vss dc 0 ac 1",
        "rinput input vss 1k noisy=0",
        "* pump floats while the ramp runs",
        ".nodeset v(xramp.pump)=-0.25 v(xramp.gate)=-0.25",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        "let ramp_current = i(vsense)",
        "echo \"ramp_current = $&ramp_current\"",
        f"noise v(sense) vinput dec 20 {LOWEST:g} 1e8",
        "setplot noise1",
        "wrdata row_noise_current.txt onoise_spectrum",
        ".endc",
    ])
    log = run.simulate("row_noise", body, channel=False)
    current = measures(log, ["ramp_current"])["ramp_current"]
    if not current > 0:
        raise SimulationError(f"the ramp source carries {current:.3e} A at the held level")
    f, current_psd = noise.read_spectrum(run.path("row_noise_current.txt"))
    f, current_psd = noise.resample(f, current_psd)
    capacitance = current / slope

    cycle = bench.CYCLE
    reset_time = CROSSING_CODES * cycle
    separation = (SIGNAL_RAMP_CYCLE - RESET_RAMP_CYCLE) * cycle
    sampled = 2 * BOLTZMANN * (run.temp + 273.15) / capacitance
    variances = {codes: integrated_difference(f, current_psd, capacitance, reset_time,
                                              reset_time + codes * cycle, separation) + sampled
                 for codes in range(0, span_codes + 1, 8)}
    return {"variances": variances, "sampled": sampled, "current": current, "capacitance": capacitance}
