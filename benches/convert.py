import math

from cinder import bench, ramp
from cinder.comparator import checked_conversions
from cinder.conversion import RESET_RAMP_CYCLE, SIGNAL_RAMP_CYCLE, Conversion, lost_decision
from cinder.spice import SimulationError, bench_main, figures, note

SPAN_CODES = 1024
FULL_SCALE = (1, 3)


def gain_error_pct(conversion):
    """The channel's gain error from one conversion's CDS interval, in percent.

    Both ramps start from ground, so the interval less the cycles between the
    ramps' starts is the signal's count, with the decision delay cancelled.
    """
    count = conversion.results["t_cds"] / bench.CYCLE - (SIGNAL_RAMP_CYCLE - RESET_RAMP_CYCLE)
    return 100.0 * (count / conversion.ideal - 1.0)


def sequence():
    return [
        Conversion(signal=0.500, ramp_len=1088),
        Conversion(signal=0.256, ramp_len=1024),
        # near the top of the range that a 1024-code ramp leaves
        Conversion(signal=0.475, ramp_len=1024),
        # restart after idling with the pixel held at a bright signal level
        Conversion(signal=0.020, ramp_len=128, idle_before=2e-6),
    ]


def main(run):
    code, slopes = bench.trim_search(run)
    slope_error = ramp.slope_error_pct(slopes[code])
    note(f"trim code {code}, slope error left by the trim {slope_error:+.3f} %")
    conversions = sequence()
    checked_conversions(run, "convert", conversions, code)
    errors = []
    for index, conversion in enumerate(conversions, 1):
        result = conversion.results
        note(f"conversion {index}: {conversion.signal * 1e3:.0f} mV, ramp {conversion.ramp_len}, "
             f"code {result['code']}, cds {result['cds']}, ideal {conversion.ideal:.0f}, D_rst {result['d_rst']:.1f}, "
             f"reset crossing at code {result['reset_crossing_code']:.1f}, L {result['latency_codes']:.1f}, "
             f"over {result['over']}, under {result['under']}")
        problem = lost_decision(conversion, clipped_ok=False)
        if problem:
            raise SimulationError(f"conversion {index}: {problem}")
        errors.append(abs(result["code"] - conversion.ideal))
    # a ramp that runs fast by the slope error reads that much low, so the
    # remainder is the gain error that the trim cannot see
    gains = [gain_error_pct(conversions[index - 1]) for index in FULL_SCALE]
    remainders = [gain + slope_error for gain in gains]
    worst = max(remainders, key=abs)
    period = conversions[1].results["valid_time"] - conversions[0].results["valid_time"]
    # the signal count carries the reset count's offset and latency, so a ramp
    # of n codes converts n less the reset count
    reset_count = max(c.results["d_rst"] for c in conversions) / 2
    figures(code_error_lsb=max(errors),
            conversion_us=period * 1e6,
            trim_code=code,
            range_1024_codes=SPAN_CODES - reset_count,
            ramp_len_full_span=math.ceil(SPAN_CODES + reset_count),
            **{f"gain_error_pct_{index}": gain for index, gain in zip(FULL_SCALE, gains)},
            slope_error_pct=slope_error,
            gain_remainder_pct=worst,
            **{f"code_{index}": c.results["code"] for index, c in enumerate(conversions, 1)},
            **{f"d_rst_{index}": c.results["d_rst"] for index, c in enumerate(conversions, 1)})


if __name__ == "__main__":
    bench_main(main)
