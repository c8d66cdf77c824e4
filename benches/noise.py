import numpy as np

from cinder import bench, noise, ramp_noise
from cinder.comparator import noise_at_decision
from cinder.spice import bench_main, figures, note

SPAN_CODES = 1024


def main(run):
    code, slopes = bench.trim_search(run)
    view = noise_at_decision(run, code, "noise")
    small = view.small
    note(f"estimate from .noise at the decision bias: hold {view.point.hold:.4f} V, balance offset "
         f"{small.offset * 1e3:.3f} mV, stage 2 at {small.stage2:.4f} V against its trip level of "
         f"{view.point.stage2:.4f} V, cmp at {small.cmp:.3f} V, peak gain {small.gain:.0f}, "
         f"integrated to {noise.BAND_LIMIT / 1e6:g} MHz")
    worst, interval = view.worst(SPAN_CODES)
    row = ramp_noise.row_noise(run, code, slopes[code], SPAN_CODES)
    note(f"row noise from the ramp: {row['current'] * 1e6:.4f} uA at mid-span on "
         f"{row['capacitance'] * 1e12:.2f} pF, reset crossing taken {ramp_noise.CROSSING_CODES} codes "
         f"into the reset ramp, 1/f noise from {ramp_noise.LOWEST:g} Hz")
    variances = row["variances"]
    figures(cds_uvrms=np.sqrt(worst) * 1e6,
            dark_uvrms=np.sqrt(view.variance()) * 1e6,
            full_scale_uvrms=np.sqrt(view.variance(view.t_cds + SPAN_CODES * bench.CYCLE)) * 1e6,
            worst_t_cds_us=interval * 1e6,
            t_i_us=view.t_i * 1e6,
            tau_o_us=view.tau_o * 1e6,
            t_cds_us=view.t_cds * 1e6,
            op_stage2_v=small.stage2,
            op_cmp_v=small.cmp,
            trip_stage2_v=view.point.stage2,
            peak_gain=small.gain,
            row_cds_uvrms=np.sqrt(max(variances.values())) * 1e6,
            row_dark_uvrms=np.sqrt(variances[0]) * 1e6,
            row_full_scale_uvrms=np.sqrt(variances[SPAN_CODES]) * 1e6,
            row_reset_sampling_uvrms=np.sqrt(row["sampled"]) * 1e6)


if __name__ == "__main__":
    bench_main(main)
