import math

from cinder import bench
from cinder.comparator import checked_conversions
from cinder.conversion import Conversion, lost_decision
from cinder.spice import SimulationError, bench_main, figures, note

SPAN_CODES = 1024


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
    code, _ = bench.trim_search(run)
    note(f"trim code {code}")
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
    period = conversions[1].results["valid_time"] - conversions[0].results["valid_time"]
    # the signal count carries the reset count's offset and latency, so a ramp
    # of n codes converts n less the reset count
    reset_count = max(c.results["d_rst"] for c in conversions) / 2
    figures(code_error_lsb=max(errors),
            conversion_us=period * 1e6,
            trim_code=code,
            range_1024_codes=SPAN_CODES - reset_count,
            ramp_len_full_span=math.ceil(SPAN_CODES + reset_count),
            **{f"code_{index}": c.results["code"] for index, c in enumerate(conversions, 1)},
            **{f"d_rst_{index}": c.results["d_rst"] for index, c in enumerate(conversions, 1)})


if __name__ == "__main__":
    bench_main(main)
