from cinder import bench, ramp, trim
from cinder.spice import bench_main, figures, note

MID_CODE = 16
# a short ramp keeps a mismatch sample to a few seconds; 300 codes reach 0.11 V
# at code 0 at the slow corner
RAMP_CODES = 300
FIT_HIGH = 0.100


def main(run):
    low, high = trim.CODES[0], trim.CODES[-1]
    slopes = bench.slopes(run, [low, MID_CODE, high], "ramp_match", codes_long=RAMP_CODES, high=FIT_HIGH)

    needed = trim.needed_code(slopes[low], slopes[high])
    for code in sorted(slopes):
        note(f"code {code:2d}: {ramp.slope_error_pct(slopes[code]):+.2f} %")
    note(f"slope meets nominal at code {needed:.2f}")
    figures(mid_code_error_pct=ramp.slope_error_pct(slopes[MID_CODE]),
            needed_code=needed,
            margin_codes=trim.margin(slopes[low], slopes[high]))


if __name__ == "__main__":
    bench_main(main)
