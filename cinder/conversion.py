"""Whole-channel conversions with the conversion logic in d_cosim."""

from dataclasses import dataclass, field

import numpy as np

from . import bench, ramp, timing
from .bench import CYCLE, pwl
from .spice import ROOT, SimulationError, measures

COSIM = ROOT / "build" / "cosim" / "ctrl_cosim.so"
FIRST_EDGE = 20e-9
EDGE = 1e-9
RESET_RELEASE = 100e-9
RESET_CYCLES = 64
TX_CYCLE = 73
INPUTS = ["clk", "rst_n", "start", "cmp"] + [f"len{bit}" for bit in range(11)]
OUTPUTS = (["az_logic", "ramp_rst_logic", "tx"] + [f"code{bit}" for bit in range(10)]
           + [f"cds{bit}" for bit in range(12)] + ["valid", "over", "under"])


def edge(k):
    """Mid-point of the k-th rising clock edge."""
    return FIRST_EDGE + EDGE / 2 + k * CYCLE


def cycle_start(conversion, cycle):
    """Edge that begins a cycle of the sequence; the pre-run is cycle 2."""
    return edge(conversion.first_edge + cycle - 2)


RESET_RAMP_CYCLE = 11
SIGNAL_RAMP_CYCLE = 76
# the last sample of the signal ramp, taken on the edge that ends it, passes
# the two-flop synchroniser before the result is registered
RESULT_DELAY = 2


@dataclass
class Conversion:
    signal: float          # pixel step at tx, V
    ramp_len: int
    idle_before: float = 0.0  # idle time before a start from idle, s; 0 for back to back
    # filled in by the schedule
    first_edge: int = 0       # edge that begins the pre-run (cycle 2)
    ramp_end_edge: int = 0    # edge that ends the signal ramp
    end_edge: int = 0         # edge that registers the result
    results: dict = field(default_factory=dict)

    @property
    def ideal(self):
        return self.signal / ramp.LSB


def schedule(conversions, reset_idle, reset_release=RESET_RELEASE):
    """Edges of every conversion; the first starts from idle after reset_idle."""
    k = int((reset_release + reset_idle) / CYCLE) + 1
    previous = None
    for conversion in conversions:
        if previous is None or conversion.idle_before > 0:
            if previous is not None:
                k = previous.end_edge + int(conversion.idle_before / CYCLE) + 1
            conversion.first_edge = k
        else:
            # back to back: cycle 1 resets the ramp, the pre-run follows
            conversion.first_edge = previous.ramp_end_edge + 1
        conversion.ramp_end_edge = conversion.first_edge + 74 + min(max(conversion.ramp_len, 1), 1088)
        conversion.end_edge = conversion.ramp_end_edge + RESULT_DELAY
        previous = conversion
    return conversions


def stimulus(conversions, vdd):
    starts = []
    level = 0
    for index, conversion in enumerate(conversions):
        following = conversions[index + 1] if index + 1 < len(conversions) else None
        back_to_back = following is not None and following.idle_before == 0
        if level == 0:
            starts.append((edge(conversion.first_edge) - CYCLE / 2, vdd))
            level = 1
        if not back_to_back and level == 1:
            # start low again before the edge that ends this conversion's ramp
            starts.append((edge(conversion.ramp_end_edge - 8), 0.0))
            level = 0
    # ramp_len is taken as a conversion starts, so it changes halfway through the one before
    changes = [(cycle_start(previous, TX_CYCLE + 2), conversion.ramp_len)
               for previous, conversion in zip(conversions, conversions[1:])]
    return starts, conversions[0].ramp_len, changes


def pixel_levels(conversions):
    """The pixel returns to its reset level in each conversion's first cycle and
    falls by the signal at tx."""
    levels = []
    for conversion in conversions:
        from_idle = conversion.idle_before or conversion is conversions[0]
        levels.append((cycle_start(conversion, 2 if from_idle else 1), bench.PIXEL_RESET))
        levels.append((cycle_start(conversion, TX_CYCLE), bench.PIXEL_RESET - conversion.signal))
    return levels


def source(name, node, points, vdd, steps_from=0.0):
    data = [(0.0, steps_from)]
    level = steps_from
    for time, value in points:
        if value == level:
            continue
        data += [(time, level), (time + EDGE, value)]
        level = value
    return f"v{name} {node} vss {pwl(data)}"


def logic(conversions, vdd, reset_release=RESET_RELEASE):
    starts, first_length, changes = stimulus(conversions, vdd)
    lines = [
        "* clock from the tester through its source impedance",
        f"vclk clk_open vss pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {CYCLE / 2 - EDGE} {CYCLE})",
        "rclk clk_open clk 50",
        "cclk clk vss 10f",
        source("rst_n", "rst_n", [(reset_release, vdd)], vdd),
        source("start", "start", starts, vdd),
    ]
    for bit in range(11):
        points = [(time, vdd if length >> bit & 1 else 0.0) for time, length in changes]
        lines.append(source(f"len{bit}", f"len{bit}", points, vdd,
                            vdd if first_length >> bit & 1 else 0.0))
    half = vdd / 2
    lines += [
        "aadc [" + " ".join(INPUTS) + "] [" + " ".join(f"d_{n}" for n in INPUTS) + "] adc_in",
        f".model adc_in adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)",
        "* vlnggen takes both vectors most significant bit first",
        "actrl [" + " ".join(f"d_{n}" for n in reversed(INPUTS)) + "] ["
        + " ".join(f"d_{n}" for n in reversed(OUTPUTS)) + "] null ctrl",
        f'.model ctrl d_cosim simulation="{COSIM}" delay=200p',
        "adac [" + " ".join(f"d_{n}" for n in OUTPUTS) + "] [" + " ".join(OUTPUTS) + "] dac_out",
        f".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} "
        f"input_load=1e-15 t_rise={EDGE} t_fall={EDGE})",
        "* logic outputs reach the blocks through the standard-cell output resistance",
        "raz az_logic az 1k",
        "rramp_rst ramp_rst_logic ramp_rst 1k",
    ]
    return "\n".join(lines)


def word(values, prefix, count, index, vdd):
    return sum(1 << bit for bit in range(count) if values[f"{prefix}{bit}_{index}"] > vdd / 2)


def run(simulation, name, conversions, trim_code, reset_idle=2e-6, extra_save=(), extra_control=(),
        noise_sigma=None, input_source=None, power_up=None, undecided=()):
    """Conversions of the whole channel; returns the ngspice log and fills in each result.

    With power_up set, the supply and the reference current rise from zero over
    that time, the run starts from zero and rst_n is released after the rise.
    Conversions whose index is in undecided need no comparator decision.
    noise_sigma puts seeded white noise in series with the pixel; input_source
    is a source of the bench's own from pix to pix_noisy.
    """
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM} is missing; run make cosim")
    vdd = simulation.vdd
    reset_release = RESET_RELEASE if power_up is None else power_up + RESET_RELEASE
    schedule(conversions, reset_idle, reset_release)
    stop = edge(conversions[-1].end_edge) + 4 * CYCLE
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save " + " ".join(["v(ramp)", "v(cmp)", "v(pix)", "v(valid)", "v(tx)", "v(over)", "v(under)"]
                                  + [f"v(code{b})" for b in range(10)] + [f"v(cds{b})" for b in range(12)]
                                  + list(extra_save)),
               f"tran 1n {stop:.6e} 0 20n" + (" uic" if power_up else "")]
    names = []
    for index, conversion in enumerate(conversions, 1):
        control.append(f"meas tran tvalid{index} when v(valid)={vdd / 2} rise={index}")
        control.append(f"let probe = tvalid{index} + {CYCLE / 2}")
        for node in [f"code{b}" for b in range(10)] + [f"cds{b}" for b in range(12)] + ["over", "under"]:
            control.append(f"meas tran {node}_{index} find v({node}) at=$&probe")
            names.append(f"{node}_{index}")
        names.append(f"tvalid{index}")
        control.append(f"meas tran ttx{index} when v(tx)={vdd / 2} rise={index}")
        names.append(f"ttx{index}")
        if index in undecided:
            continue
        reset_ramp = cycle_start(conversion, RESET_RAMP_CYCLE)
        signal_ramp = cycle_start(conversion, SIGNAL_RAMP_CYCLE)
        control.append(f"meas tran trst{index} when v(cmp)={vdd / 2} rise=1 td={reset_ramp:.6e}")
        control.append(f"meas tran tsig{index} when v(cmp)={vdd / 2} rise=1 td={signal_ramp:.6e}")
        names += [f"trst{index}", f"tsig{index}"]
    control += list(extra_control)
    if noise_sigma is not None:
        channel = [bench.input_noise(noise_sigma), bench.channel("pix_noisy")]
    elif input_source is not None:
        channel = [input_source, bench.channel("pix_noisy")]
    else:
        channel = [bench.channel()]
    body = "\n".join([
        bench.supplies(power_up),
        bench.pixel(pixel_levels(conversions)),
        bench.trim_sources(trim_code, vdd),
        logic(conversions, vdd, reset_release),
        # the cosim outputs read 0 at the operating point, which leaves the comparator's
        # gates floating and the op alternating with the logic, so the op is taken in reset
        "" if power_up else ".ic v(az)={vdd} v(ramp_rst)={vdd}",
        *channel,
        ".control",
        *control,
        ".endc",
    ])
    log = simulation.simulate(name, body)
    values = measures(log, names)
    for index, conversion in enumerate(conversions, 1):
        expected = edge(conversion.end_edge)
        got = values[f"tvalid{index}"]
        if abs(got - expected) > CYCLE / 4:
            raise SimulationError(f"conversion {index}: valid at {got:.4e} s, expected near {expected:.4e} s")
        tx = values[f"ttx{index}"]
        if abs(tx - cycle_start(conversion, TX_CYCLE)) > CYCLE / 4:
            raise SimulationError(f"conversion {index}: tx at {tx:.4e} s, off the schedule")
        raw = word(values, "cds", 12, index, vdd)
        reset_ramp = cycle_start(conversion, RESET_RAMP_CYCLE)
        conversion.results = {
            "code": word(values, "code", 10, index, vdd),
            "cds": raw - 4096 if raw >= 2048 else raw,
            "over": values[f"over_{index}"] > vdd / 2,
            "under": values[f"under_{index}"] > vdd / 2,
            "valid_time": got,
            "reset_ramp": reset_ramp,
        }
        if index in undecided:
            continue
        conversion.results.update({
            # the reset count as the counter would take it, in half codes
            "d_rst": 2 * (values[f"trst{index}"] - reset_ramp) / CYCLE,
            "t_cds": values[f"tsig{index}"] - values[f"trst{index}"],
            "t_reset": values[f"trst{index}"],
            "reset_in_window": values[f"trst{index}"] < reset_ramp + RESET_CYCLES * CYCLE,
            "signal_in_window": values[f"tsig{index}"] < edge(conversion.ramp_end_edge),
        })
    return log


# cmp is sampled on both clock edges and the windows are delayed with the
# synchronisers, so a rise is counted at most half a code late
SYNCHRONISER_CODES = 0.5
# the balance is a static operating point, which the trip of a mismatch sample
# in a transient led by 19 to 81 ns at slow, typical and fast in the first-cut
# comparator, so cmp may lead the crossing by 3 codes (0.7 mV at the summing node)
DECISION_LEAD_CODES = 3
# cmp counts as low at a fifth of the supply, and level is half of it
CMP_LOW = 0.4
RESET_CROSSING_FIRST = 2
WINDOW_MARGIN = 4


def windows(conversion):
    """Start and end of the reset and the signal ramp of a conversion."""
    return {"reset": (cycle_start(conversion, RESET_RAMP_CYCLE), cycle_start(conversion, RESET_RAMP_CYCLE + RESET_CYCLES)),
            "signal": (cycle_start(conversion, SIGNAL_RAMP_CYCLE), edge(conversion.ramp_end_edge))}


def decision_order(t, difference, cmp, level, conversion):
    """Why the comparator's decisions in a conversion are not real ones, or None.

    difference is the summing node less hold less the balance offset. In each
    window cmp must rise only after the summing node has risen through its
    balance, less a lead of 3 codes, must be low at that crossing, and the
    summing node must not fall back below its balance before cmp rises. The
    crossing that a decision follows is the last one before cmp rises, because
    the stage-1 reset can kick the summing node across its balance for a moment
    as the ramp is released. A rise counts only once cmp has fallen to a fifth
    of the supply in the window, because cmp falls from the last decision
    slowly enough to bounce through its threshold as the ramp is released. The
    reset crossing must fall between code 2 and
    64 - L - 4, where L is the latency from the crossing to the counter. Fills
    in the crossing code and L.
    """
    crossings = timing.crossings(t, difference, 0.0, rising=True)
    falls = timing.crossings(t, difference, 0.0, rising=False)
    rises = timing.crossings(t, cmp, level, rising=True)
    lows = timing.crossings(t, cmp, CMP_LOW * level, rising=False)
    lead = DECISION_LEAD_CODES * CYCLE
    for window, (start, stop) in windows(conversion).items():
        inside = crossings[(crossings >= start) & (crossings < stop)]
        if inside.size == 0:
            return f"the summing node does not cross its balance in the {window} window"
        settled = start if np.interp(start, t, cmp) < CMP_LOW * level else lows[lows >= start]
        if np.size(settled) == 0 or np.min(settled) >= stop:
            return f"cmp does not fall low in the {window} window"
        rise = rises[rises >= np.min(settled)]
        if rise.size == 0 or rise[0] >= stop:
            return f"cmp does not rise in the {window} window"
        rise = rise[0]
        before = inside[inside < rise + lead]
        if before.size == 0:
            return f"cmp rose {(inside[0] - rise) * 1e9:.0f} ns before the summing node crossed in the {window} window"
        crossing = before[-1]
        if np.any((falls > crossing) & (falls < rise)):
            return f"the summing node fell back below its balance before cmp rose in the {window} window"
        if np.interp(crossing - lead, t, cmp) > level:
            return f"cmp is still high when the summing node crosses in the {window} window"
        if window == "reset":
            code = (crossing - start) / CYCLE
            latency = (rise - crossing) / CYCLE + SYNCHRONISER_CODES
            conversion.results["reset_crossing_code"] = code
            conversion.results["latency_codes"] = latency
            last = RESET_CYCLES - latency - WINDOW_MARGIN
            if not RESET_CROSSING_FIRST <= code <= last:
                return f"reset crossing at code {code:.1f}, outside {RESET_CROSSING_FIRST} to {last:.1f}"
    return None


def lost_decision(conversion, clipped_ok=True):
    """Why a conversion has no real decision in a window, or None.

    over and under also flag a code clipped at 1023 or 0, which a dark pixel
    reaches with noise alone, so only an unclipped result counts against them
    unless clipped_ok is false.
    """
    result = conversion.results
    if not clipped_ok and (result["over"] or result["under"]):
        return "a result clipped at the end of the range"
    if not result["reset_in_window"]:
        return "cmp did not rise inside the reset window"
    if not result["signal_in_window"]:
        return "cmp did not rise inside the signal window"
    if result["over"] and result["cds"] <= 1023:
        return "over set with the result in range"
    if result["under"] and result["cds"] >= 0:
        return "under set with the result in range"
    return None
