from cinder import bench, ramp
from cinder.spice import bench_main, figures, note
from cinder.trim import TYPICAL_CODE

MID_CODE = 16


def trim(run):
    code, slopes = bench.trim_search(run)
    wanted = [c for c in (MID_CODE, TYPICAL_CODE) if c not in slopes]
    if wanted:
        slopes.update(bench.slopes(run, wanted, name="trim_report"))
    for c in sorted(slopes):
        note(f"code {c:2d}: {slopes[c] * 1e-3:.4f} mV/us, {ramp.slope_error_pct(slopes[c]):+.2f} %")
    figures(slope_error_pct=ramp.slope_error_pct(slopes[code]),
            code=code,
            mid_code_error_pct=ramp.slope_error_pct(slopes[MID_CODE]),
            typical_code_error_pct=ramp.slope_error_pct(slopes[TYPICAL_CODE]))


if __name__ == "__main__":
    bench_main(trim)
