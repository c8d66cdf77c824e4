import numpy as np

from cinder import bench, comparator, noise
from cinder.conversion import Conversion, run as convert
from cinder.spice import bench_main, figures, note, read_table

FULL_SCALE_T_CDS = 1088 * bench.CYCLE


def main(run):
    code, _ = bench.trim_search(run)
    dark = Conversion(signal=0.0, ramp_len=64)
    probes = ["v(ramp)", "v(pix)"] + comparator.PROBES
    convert(run, "noise_transient", [dark], code, extra_save=comparator.PROBES,
            extra_control=["wrdata noise_transient.txt " + " ".join(probes)])
    table = read_table(run.path("noise_transient.txt"), ["time"] + probes)
    point = comparator.decision(table, dark.results["t_reset"])
    balance, stage2, f, psd, tau_o = comparator.small_signal(run, point)
    t_i, _ = comparator.decision_delay(table, point, balance, stage2, dark.results["reset_ramp"])
    t_cds = dark.results["t_cds"]
    estimate = np.sqrt(noise.variance(f, psd, t_i, tau_o, t_cds))
    full_scale = np.sqrt(noise.variance(f, psd, t_i, tau_o, FULL_SCALE_T_CDS))
    note(f"estimate from .noise and the transient: hold {point.hold:.4f} V, balance offset "
         f"{(balance - point.hold) * 1e3:.3f} mV, stage 2 at {stage2:.3f} V")
    figures(cds_uvrms=estimate * 1e6,
            full_scale_uvrms=full_scale * 1e6,
            t_i_us=t_i * 1e6,
            tau_o_us=tau_o * 1e6,
            t_cds_us=t_cds * 1e6)


if __name__ == "__main__":
    bench_main(main)
