from cinder import bench
from cinder.conversion import Conversion, lost_decision, run as convert
from cinder.spice import SimulationError, bench_main, figures, note


def sequence():
    return [
        Conversion(signal=0.500, ramp_len=1088),
        Conversion(signal=0.256, ramp_len=1024),
        Conversion(signal=0.500, ramp_len=1088),
        # restart after idling with the pixel held at a bright signal level
        Conversion(signal=0.020, ramp_len=128, idle_before=2e-6),
    ]


def main(run):
    code, _ = bench.trim_search(run)
    note(f"trim code {code}")
    conversions = sequence()
    convert(run, "convert", conversions, code)
    errors = []
    for index, conversion in enumerate(conversions, 1):
        result = conversion.results
        note(f"conversion {index}: {conversion.signal * 1e3:.0f} mV, ramp {conversion.ramp_len}, "
             f"code {result['code']}, cds {result['cds']}, ideal {conversion.ideal:.0f}, D_rst {result['d_rst']:.1f}, "
             f"over {result['over']}, under {result['under']}")
        problem = lost_decision(conversion, clipped_ok=False)
        if problem:
            raise SimulationError(f"conversion {index}: {problem}")
        errors.append(abs(result["code"] - conversion.ideal))
    period = conversions[1].results["valid_time"] - conversions[0].results["valid_time"]
    figures(code_error_lsb=max(errors),
            conversion_us=period * 1e6,
            trim_code=code,
            **{f"code_{index}": c.results["code"] for index, c in enumerate(conversions, 1)},
            **{f"d_rst_{index}": c.results["d_rst"] for index, c in enumerate(conversions, 1)})


if __name__ == "__main__":
    bench_main(main)
