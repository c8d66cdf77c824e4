"""Small-signal view of the comparator at its decision: .noise and .ac at the
operating point that a conversion transient found."""

from dataclasses import dataclass, field

import numpy as np

from . import noise, timing
from .conversion import Conversion, decision_order, run as convert
from .bench import CYCLE
from .spice import SimulationError, measures, read_table

SUM = "sum"
HOLD = "hold"
STAGE2 = "out2"
PROBES = [f"v(xchannel.xcmp.{node})" for node in (SUM, HOLD, STAGE2)]
SWEEP = 0.03
SWEEP_STEP = 20e-6


@dataclass
class Decision:
    time: float
    hold: float
    ramp: float
    pix: float


def decision(table, time):
    """Node voltages of the channel at a decision time."""
    def at(name):
        return float(np.interp(time, table["time"], table[name]))
    return Decision(time=time,
                    hold=at(f"v(xchannel.xcmp.{HOLD})"),
                    ramp=at("v(ramp)"),
                    pix=at("v(pix)"))


def fixture(point, vdd):
    """The comparator alone at a decision, with its floating gates held far below the band."""
    return [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd iref 1u",
        "xbias vdd vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias",
        "xcmp vdd vss pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp comparator",
        "* the ramp is common to every column and is left out of this figure",
        f"vramp ramp vss {point.ramp:.6f}",
        "vaz az vss 0",
        "vramp_rst ramp_rst vss 0",
        f"vpixel pixel_open vss dc {point.pix:.6f} ac 1",
        "rpixel pixel_open pix 20k noisy=0",
        "cpixel pix vss 1p",
        "* noiseless dc paths for the floating gates, far below the band",
        f"rsum_dc xcmp.{SUM} sum_dc 1e9 noisy=0",
        f"vsum sum_dc vss {point.hold:.6f}",
        f"rhold_dc xcmp.{HOLD} hold_dc 1e9 noisy=0",
        f"vhold hold_dc vss {point.hold:.6f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc vsum {point.hold - SWEEP:.6f} {point.hold + SWEEP:.6f} {SWEEP_STEP:.3e}",
        f"meas dc balance when v(cmp)={vdd / 2} cross=1",
        "* the gates are read as well, because their leakage through the 1 Gohm",
        "* paths moves them by up to a few mV from the sources",
        f"meas dc sum_balance find v(xcmp.{SUM}) when v(cmp)={vdd / 2} cross=1",
        f"meas dc hold_balance find v(xcmp.{HOLD}) when v(cmp)={vdd / 2} cross=1",
        "let offset = sum_balance - hold_balance",
        "echo \"balance_offset = $&offset\"",
    ]


def balance(run, point, name):
    """Summing node less hold where cmp switches, with hold near its decision level."""
    body = "\n".join(fixture(point, run.vdd) + [".endc"])
    log = run.simulate(name, body, channel=False)
    return measures(log, ["balance_offset"])["balance_offset"]


def small_signal(run, point, name="noise_small_signal"):
    """Balance offset, input-referred spectrum and stage-2 response at a decision."""
    body = "\n".join(fixture(point, run.vdd) + [
        "alter vsum = $&balance",
        "op",
        f"noise v(xcmp.{STAGE2}) vpixel dec 40 100 1e9",
        "setplot noise1",
        f"wrdata {name}_noise.txt onoise_spectrum",
        f"ac dec 40 100 1e9",
        f"let gain = mag(v(xcmp.{STAGE2}))",
        f"wrdata {name}_ac.txt gain",
        ".endc",
    ])
    log = run.simulate(name, body, channel=False)
    offset = measures(log, ["balance_offset"])["balance_offset"]
    f, output = noise.read_spectrum(run.path(f"{name}_noise.txt"))
    response = read_table(run.path(f"{name}_ac.txt"), ["frequency", "gain"])
    if response["frequency"].shape != f.shape or not np.allclose(response["frequency"], f, rtol=1e-6):
        raise SimulationError("the .ac and .noise sweeps do not share their frequencies")
    try:
        tau_o = noise.time_constant(f, response["gain"])
        psd = noise.input_psd(f, output, response["gain"], tau_o)
    except ValueError as error:
        raise SimulationError(f"stage-2 response: {error}") from None
    return offset, f, psd, tau_o


def input_difference(table, offset):
    """The summing node less hold less the balance offset, over a probed transient."""
    return table[f"v(xchannel.xcmp.{SUM})"] - table[f"v(xchannel.xcmp.{HOLD})"] - offset


def decision_delay(table, offset, after, vdd):
    """t_i: the summing node rising through its balance against hold, to stage 2
    rising through the level at which the buffer switches cmp.

    The buffer's level is read where cmp rises in the same transient, because a
    dc sweep of a high-gain comparator jumps across it between two points.
    """
    t = table["time"]
    difference = input_difference(table, offset)
    output = table[f"v(xchannel.xcmp.{STAGE2})"]
    try:
        start = timing.first_crossing(t, difference, 0.0, after)
        decided = timing.first_crossing(t, table["v(cmp)"], vdd / 2, start)
        level = float(np.interp(decided, t, output))
        delay, _, _ = timing.decision_delay(t, difference, output, level, after)
    except ValueError as error:
        raise SimulationError(f"decision delay: {error}") from None
    return delay, level


@dataclass
class NoiseView:
    f: np.ndarray
    psd: np.ndarray
    t_i: float
    tau_o: float
    t_cds: float
    point: Decision
    offset: float
    stage2: float
    dark: dict = field(default_factory=dict)

    def variance(self, t_cds=None):
        return noise.variance(self.f, self.psd, self.t_i, self.tau_o, t_cds or self.t_cds)

    def worst(self, span_codes, step_codes=8):
        """Worst variance over the CDS intervals from dark to span_codes above it."""
        intervals = [self.t_cds + codes * CYCLE for codes in range(0, span_codes + 1, step_codes)]
        return noise.worst_variance(self.f, self.psd, self.t_i, self.tau_o, intervals)


def check_decisions(table, conversions, offset, vdd, name):
    """Fail the run where a decision comes before its summing-node crossing."""
    difference = input_difference(table, offset)
    for index, conversion in enumerate(conversions, 1):
        problem = decision_order(table["time"], difference, table["v(cmp)"], vdd / 2, conversion)
        if problem:
            raise SimulationError(f"{name}, conversion {index}: {problem}")


def probed(run, name, conversions, trim_code, **options):
    """A channel run whose nodes at the comparator are written out for the decision checks."""
    probes = ["v(ramp)", "v(pix)", "v(cmp)"] + PROBES
    convert(run, name, conversions, trim_code, extra_save=PROBES,
            extra_control=[f"wrdata {name}_probes.txt " + " ".join(probes)], **options)
    return read_table(run.path(f"{name}_probes.txt"), ["time"] + probes)


def checked_conversions(run, name, conversions, trim_code, **options):
    """Conversions whose every decision follows a real summing-node crossing."""
    table = probed(run, name, conversions, trim_code, **options)
    point = decision(table, conversions[0].results["t_reset"])
    offset = balance(run, point, f"{name}_balance")
    check_decisions(table, conversions, offset, run.vdd, name)
    return table


def noise_at_decision(run, trim_code, name):
    """A dark conversion for t_i, T_CDS and the decision bias, then .noise there."""
    dark = Conversion(signal=0.0, ramp_len=64)
    table = probed(run, f"{name}_transient", [dark], trim_code)
    point = decision(table, dark.results["t_reset"])
    offset, f, psd, tau_o = small_signal(run, point, f"{name}_small_signal")
    f, psd = noise.resample(f, psd)
    check_decisions(table, [dark], offset, run.vdd, f"{name}_transient")
    t_i, stage2 = decision_delay(table, offset, dark.results["reset_ramp"], run.vdd)
    return NoiseView(f=f, psd=psd, t_i=t_i, tau_o=tau_o, t_cds=dark.results["t_cds"],
                     point=point, offset=offset, stage2=stage2, dark=dark.results)
