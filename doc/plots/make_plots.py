"""Writes the datasheet's PNG plots from the folders of a signoff run.

python3 doc/plots/make_plots.py build/signoff/cinder_slope
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cinder import noise, ramp  # noqa: E402
from cinder.bench import FIT_HIGH, FIT_LOW  # noqa: E402
from cinder.spice import read_table  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
OUT = Path(__file__).resolve().parent


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing")
    return folder


def trim_plot(run):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        folder = bench_folder(run, "trim", corner)
        codes, errors = [], []
        for path in sorted(folder.glob("trim_*_*.txt")):
            code = int(path.stem.rsplit("_", 1)[1])
            table = read_table(path, ["time", "v(ramp)"])
            codes.append(code)
            errors.append(ramp.slope_error_pct(ramp.slope(table["time"], table["v(ramp)"], FIT_LOW, FIT_HIGH)))
        order = np.argsort(codes)
        axis.plot(np.array(codes)[order], np.array(errors)[order], "o-", label=corner)
    axis.axhspan(-1, 1, color="0.85")
    axis.set_xlabel("trim code")
    axis.set_ylabel("slope error (%)")
    axis.set_title("Ramp slope against trim code (extracted comparator)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "trim.png", dpi=100)


def decision_plot(run):
    folder = bench_folder(run, "noise", "typical")
    table = read_table(folder / "noise_transient_probes.txt")
    t = table["time"] * 1e6
    difference = (table["v(xchannel.xcmp.sum)"] - table["v(xchannel.xcmp.hold)"]) * 1e3
    figure, left = plt.subplots(figsize=(5, 3.2))
    window = (t > 2.7) & (t < 10)
    left.plot(t[window], difference[window], label="sum - hold")
    left.set_ylim(-6, 6)
    left.set_xlabel("time (us)")
    left.set_ylabel("sum - hold (mV)")
    right = left.twinx()
    right.plot(t[window], table["v(xchannel.xcmp.out2)"][window], color="tab:red", label="stage 2")
    right.set_ylabel("stage-2 output (V)")
    left.set_title("Dark conversion at typical (extracted comparator)")
    figure.tight_layout()
    figure.savefig(OUT / "decision.png", dpi=100)


def noise_plot(run):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        folder = bench_folder(run, "noise", corner)
        f, output = noise.read_spectrum(folder / "noise_small_signal_noise.txt")
        gain = read_table(folder / "noise_small_signal_ac.txt", ["frequency", "gain"])["gain"]
        f, psd = noise.band_limited(f, noise.full_referral(f, output, gain))
        axis.loglog(f, np.sqrt(psd) * 1e9, label=corner)
    axis.set_xlim(1e3, noise.BAND_LIMIT)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Pixel-referred comparator noise, extracted")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "noise.png", dpi=100)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    trim_plot(run)
    decision_plot(run)
    noise_plot(run)


if __name__ == "__main__":
    main()
