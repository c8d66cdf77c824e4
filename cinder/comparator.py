"""Small-signal view of the comparator at its decision: .noise and .ac at the
node voltages that a conversion transient had when cmp rose."""

from dataclasses import dataclass, field

import numpy as np

from . import bench, noise, timing
from .conversion import Conversion, decision_order, run as convert
from .bench import CYCLE
from .spice import SimulationError, measures, read_table

COMPARATOR = "xchannel.xcmp"
SUM = "sum"
HOLD = "hold"
STAGE2 = "out2"
# inner nodes whose transient voltages at the decision start the fixture's operating point
INNER = ["out1", "tail", "mirror", "clamp_sense"]
PROBES = [f"v({COMPARATOR}.{node})" for node in [SUM, HOLD, STAGE2] + INNER]
# the servo's reach about hold and its gain on stage 2's error; the operating
# point converges only from the nodesets at the transient's inner voltages
SERVO_RANGE = 0.05
SERVO_GAIN = 100
# a holding choke that is open over the whole .noise sweep
CHOKE = 1e12
# stage 2 off its trip level or a low peak gain means that the operating
# point has left the linear region
TRIP_TOLERANCE = 5e-3
LOWEST_GAIN = 100


@dataclass
class Decision:
    time: float
    hold: float
    ramp: float
    pix: float
    stage2: float
    inner: dict = field(default_factory=dict)


def decision(table, time):
    """Node voltages of the channel at a decision time, where cmp rises."""
    def at(name):
        return float(np.interp(time, table["time"], table[name]))
    return Decision(time=time,
                    hold=at(f"v({COMPARATOR}.{HOLD})"),
                    ramp=at("v(ramp)"),
                    pix=at("v(pix)"),
                    stage2=at(f"v({COMPARATOR}.{STAGE2})"),
                    inner={node: at(f"v({COMPARATOR}.{node})") for node in [STAGE2] + INNER})


def fixture(point, vdd, trim_code):
    """The comparator alone at a decision, open loop over the band.

    The channel is instantiated as the conversion benches instantiate it, with
    the same devices in the same order, so that a mismatch sample draws the
    same values here as in the transient. Both floating gates are held through
    chokes, which close every dc path and leave the gates open and silent at
    every swept frequency. A servo on the summing node's choke holds stage 2 at
    the level at which it tripped cmp in the transient.
    """
    def node(name):
        return f"{COMPARATOR}.{name}"

    return [
        bench.supplies(),
        bench.trim_sources(trim_code, vdd),
        f"vpixel pixel_open vss dc {point.pix:.6f} ac 1",
        "rpixel pixel_open pix 20k noisy=0",
        "cpixel pix vss 1p",
        "* the ramp is common to every column and is left out of this figure",
        f"vramp ramp vss {point.ramp:.6f}",
        "vaz az vss 0",
        "vramp_rst ramp_rst vss 0",
        bench.channel(),
        f"vhold hold_level vss {point.hold:.6f}",
        "rhold_dc hold_level hold_choke 1 noisy=0",
        f"lhold_dc hold_choke {node(HOLD)} {CHOKE:g}",
        f"vtrip trip vss {point.stage2:.6f}",
        f"bservo sum_level vss v=v(hold_level)+{SERVO_RANGE}*tanh({SERVO_GAIN / SERVO_RANGE:g}"
        f"*(v(trip)-v({node(STAGE2)})))",
        "rsum_dc sum_level sum_choke 1 noisy=0",
        f"lsum_dc sum_choke {node(SUM)} {CHOKE:g}",
        f".nodeset v({node(SUM)})={point.hold:.6f} "
        + " ".join(f"v({node(name)})={level:.6f}" for name, level in point.inner.items()),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        f"let offset = v({node(SUM)}) - v({node(HOLD)})",
        "echo \"balance_offset = $&offset\"",
        f"let level = v({node(STAGE2)})",
        "echo \"op_stage2 = $&level\"",
        "let level = v(cmp)",
        "echo \"op_cmp = $&level\"",
    ]


OPERATING_POINT = ["balance_offset", "op_stage2", "op_cmp"]


def check_operating_point(values, trip):
    """Fail a fixture whose stage 2 did not reach the transient's trip level."""
    if abs(values["op_stage2"] - trip) > TRIP_TOLERANCE:
        raise SimulationError(f"stage 2 sits at {values['op_stage2']:.4f} V at the operating point, "
                              f"off its trip level of {trip:.4f} V; the comparator is not linear there")


def balance(run, point, trim_code, name):
    """Summing node less hold where stage 2 sits at its trip level, hold at its decision level."""
    body = "\n".join(fixture(point, run.vdd, trim_code) + [".endc"])
    values = measures(run.simulate(name, body), OPERATING_POINT)
    check_operating_point(values, point.stage2)
    return values["balance_offset"]


@dataclass
class SmallSignal:
    offset: float
    f: np.ndarray
    psd: np.ndarray
    tau_o: float
    gain: float
    stage2: float
    cmp: float


def small_signal(run, point, trim_code, name="noise_small_signal"):
    """Balance offset, input-referred spectrum and stage-2 response at a decision."""
    body = "\n".join(fixture(point, run.vdd, trim_code) + [
        f"noise v({COMPARATOR}.{STAGE2}) vpixel dec 40 100 1e9",
        "setplot noise1",
        f"wrdata {name}_noise.txt onoise_spectrum",
        "ac dec 40 100 1e9",
        f"let gain = mag(v({COMPARATOR}.{STAGE2}))",
        f"wrdata {name}_ac.txt gain",
        ".endc",
    ])
    values = measures(run.simulate(name, body), OPERATING_POINT)
    check_operating_point(values, point.stage2)
    f, output = noise.read_spectrum(run.path(f"{name}_noise.txt"))
    response = read_table(run.path(f"{name}_ac.txt"), ["frequency", "gain"])
    if response["frequency"].shape != f.shape or not np.allclose(response["frequency"], f, rtol=1e-6):
        raise SimulationError("the .ac and .noise sweeps do not share their frequencies")
    gain = response["gain"]
    if gain.max() < LOWEST_GAIN:
        raise SimulationError(f"stage-2 response peaks at {gain.max():.1f}, under {LOWEST_GAIN}; "
                              "the comparator is not linear at its operating point")
    try:
        tau_o = noise.time_constant(f, gain)
        psd = noise.full_referral(f, output, gain)
    except ValueError as error:
        raise SimulationError(f"stage-2 response: {error}") from None
    return SmallSignal(offset=values["balance_offset"], f=f, psd=psd, tau_o=tau_o, gain=float(gain.max()),
                       stage2=values["op_stage2"], cmp=values["op_cmp"])


def input_difference(table, offset):
    """The summing node less hold less the balance offset, over a probed transient."""
    return table[f"v({COMPARATOR}.{SUM})"] - table[f"v({COMPARATOR}.{HOLD})"] - offset


def decision_delay(table, offset, after, vdd):
    """t_i: the summing node rising through its balance against hold, to stage 2
    rising through the level at which the buffer switches cmp.

    The buffer's level is read where cmp rises in the same transient, because a
    dc sweep of a high-gain comparator jumps across it between two points.
    """
    t = table["time"]
    difference = input_difference(table, offset)
    output = table[f"v({COMPARATOR}.{STAGE2})"]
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
    small: SmallSignal
    dark: dict = field(default_factory=dict)

    @property
    def offset(self):
        return self.small.offset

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
    offset = balance(run, point, trim_code, f"{name}_balance")
    check_decisions(table, conversions, offset, run.vdd, name)
    return table


def noise_at_decision(run, trim_code, name):
    """A dark conversion for t_i, T_CDS and the decision bias, then .noise there."""
    dark = Conversion(signal=0.0, ramp_len=64)
    table = probed(run, f"{name}_transient", [dark], trim_code)
    point = decision(table, dark.results["t_reset"])
    small = small_signal(run, point, trim_code, f"{name}_small_signal")
    f, psd = noise.resample(*noise.band_limited(small.f, small.psd))
    check_decisions(table, [dark], small.offset, run.vdd, f"{name}_transient")
    t_i, _ = decision_delay(table, small.offset, dark.results["reset_ramp"], run.vdd)
    return NoiseView(f=f, psd=psd, t_i=t_i, tau_o=small.tau_o, t_cds=dark.results["t_cds"],
                     point=point, small=small, dark=dark.results)
