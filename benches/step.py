from cinder import bench
from cinder.comparator import checked_conversions
from cinder.conversion import Conversion, lost_decision
from cinder.spice import SimulationError, bench_main, figures, note


def main(run):
    code, _ = bench.trim_search(run)
    conversions = [Conversion(signal=0.020, ramp_len=128),
                   Conversion(signal=0.0005, ramp_len=128),
                   Conversion(signal=0.001, ramp_len=128)]
    checked_conversions(run, "step", conversions, code)
    for conversion in conversions:
        result = conversion.results
        note(f"{conversion.signal * 1e3:.1f} mV: cds {result['cds']}, D_rst {result['d_rst']:.1f} half codes, "
             f"over {result['over']}, under {result['under']}")
        problem = lost_decision(conversion, clipped_ok=False)
        if problem:
            raise SimulationError(f"{conversion.signal * 1e3:.1f} mV conversion: {problem}")
    step, one, two = conversions
    figures(code_cds=step.results["cds"],
            t_cds_us=step.results["t_cds"] * 1e6,
            one_code_cds=one.results["cds"],
            two_code_cds=two.results["cds"],
            reset_crossing_code=step.results["reset_crossing_code"],
            latency_codes=step.results["latency_codes"],
            trim_code=code)


if __name__ == "__main__":
    bench_main(main)
