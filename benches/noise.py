import numpy as np

from cinder import bench
from cinder.comparator import noise_at_decision
from cinder.spice import bench_main, figures, note

SPAN_CODES = 1024


def main(run):
    code, _ = bench.trim_search(run)
    view = noise_at_decision(run, code, "noise")
    note(f"estimate from .noise and the transient: hold {view.point.hold:.4f} V, balance offset "
         f"{view.offset * 1e3:.3f} mV, stage 2 at {view.stage2:.3f} V")
    worst, interval = view.worst(SPAN_CODES)
    figures(cds_uvrms=np.sqrt(worst) * 1e6,
            dark_uvrms=np.sqrt(view.variance()) * 1e6,
            full_scale_uvrms=np.sqrt(view.variance(view.t_cds + SPAN_CODES * bench.CYCLE)) * 1e6,
            worst_t_cds_us=interval * 1e6,
            t_i_us=view.t_i * 1e6,
            tau_o_us=view.tau_o * 1e6,
            t_cds_us=view.t_cds * 1e6)


if __name__ == "__main__":
    bench_main(main)
