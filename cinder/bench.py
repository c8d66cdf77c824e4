"""Testbench pieces that every channel bench shares."""

import numpy as np

from . import ramp
from .spice import ROOT, SimulationError, read_table

CYCLE = ramp.CODE_TIME
PIXEL_RESET = 0.8
PIXEL_EDGE = 50e-9
TRIM_BITS = 5
SPAN = 0.544


def supplies(rise=None):
    """Supply, reference current and the ramp's neighbours; with rise set, the
    supply and the reference current come up from zero over that time."""
    return "\n".join([
        "vdd vdd 0 " + ("{vdd}" if rise is None else f"pwl(0 0 {rise:.6e} {{vdd}})"),
        "vss vss 0 0",
        "* reference current from the tester",
        "iref vdd iref " + ("1u" if rise is None else f"pwl(0 0 {rise:.6e} 1u)"),
        "* the neighbours on the ramp",
        "xload ramp vss cap_cmim w=51.64u l=51.64u",
    ])


def pwl(points):
    """PWL text from (time, value) pairs, merging repeats."""
    text = []
    last = None
    for time, value in points:
        if last is not None and time <= last:
            raise ValueError("PWL times must rise")
        text.append(f"{time:.6e} {value:.6g}")
        last = time
    return "pwl(" + " ".join(text) + ")"


def steps(levels, edge, start_level):
    """(time, level) steps turned into PWL points with linear edges."""
    points = [(0.0, start_level)]
    level = start_level
    for time, target in levels:
        if target == level:
            continue
        points.append((time, level))
        points.append((time + edge, target))
        level = target
    return points


def pixel(levels, reset_level=PIXEL_RESET):
    """Thevenin model of the column source follower: a level behind 20 kohm and 1 pF."""
    return "\n".join([
        "vpixel pixel_open vss " + pwl(steps(levels, PIXEL_EDGE, reset_level)),
        "rpixel pixel_open pix 20k noisy=0",
        "cpixel pix vss 1p",
    ])


def trim_sources(code, vdd):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} out of range")
    return "\n".join(f"vtrim{bit} trim{bit} vss {vdd if code >> bit & 1 else 0}"
                     for bit in range(TRIM_BITS))


def alter_trim(code, vdd):
    return "\n".join(f"alter vtrim{bit} = {vdd if code >> bit & 1 else 0}"
                     for bit in range(TRIM_BITS))


def channel(pix="pix"):
    return f"xchannel vdd vss iref {pix} ramp az ramp_rst trim0 trim1 trim2 trim3 trim4 cmp channel"


NOISE_STEP = 20e-9
# steps that fall on clock edges stopped one mismatch sample with a timestep too small
NOISE_DELAY = 7e-9


def input_noise(sigma):
    """Seeded white noise in series with the comparator input (signoff seeds each run)."""
    return f"vnoise pix_noisy pix dc 0 trrandom(2 {NOISE_STEP:.3e} {NOISE_DELAY:.3e} {sigma:.6e} 0)"


RAMP_RELEASE = 8 * CYCLE
RAMP_CODES = 1100


def ramp_deck(run, codes, name, codes_long=RAMP_CODES):
    """Ramp transients of the channel for several trim codes in one ngspice run.

    The comparator is auto-zeroed and then opened, so the ramp carries the
    channel's own load, as it does in a conversion.
    """
    vdd = run.vdd
    stop = RAMP_RELEASE + codes_long * CYCLE
    edge = 1e-9
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for code in codes:
        control += [alter_trim(code, vdd),
                    f"tran 2n {stop:.6e} 0 20n",
                    f"wrdata {name}_{code}.txt v(ramp)"]
    body = "\n".join([
        supplies(),
        pixel([]),
        trim_sources(codes[0], vdd),
        "vaz az vss " + pwl([(0, vdd), (RAMP_RELEASE - 2 * CYCLE, vdd),
                             (RAMP_RELEASE - 2 * CYCLE + edge, 0)]),
        "vramp_rst ramp_rst vss " + pwl([(0, vdd), (RAMP_RELEASE, vdd), (RAMP_RELEASE + edge, 0)]),
        channel(),
        ".options method=gear reltol=1e-4",
        ".control",
        *control,
        ".endc",
    ])
    run.simulate(name, body)
    traces = {}
    for code in codes:
        table = read_table(run.path(f"{name}_{code}.txt"), ["time", "v(ramp)"])
        traces[code] = (table["time"], table["v(ramp)"])
    return traces


FIT_LOW = 0.010
FIT_HIGH = 0.530


def slopes(run, codes, name="trim_search", codes_long=RAMP_CODES, high=FIT_HIGH):
    traces = ramp_deck(run, list(codes), name, codes_long)
    result = {}
    for code, (t, v) in traces.items():
        try:
            result[code] = ramp.slope(t, v, FIT_LOW, high)
        except ValueError as error:
            raise SimulationError(f"trim code {code}: {error}") from None
    return result


def trim_search(run):
    from .trim import search
    return search(lambda codes: slopes(run, codes))
