"""Long sweeps of the channel model at each corner, with the parameters that the
model bench measured there; writes doc/model_sweep.rst and doc/model_sweep.png."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cinder import model  # noqa: E402
from cinder.ramp import LSB  # noqa: E402
from records import commit_label  # noqa: E402

CORNERS = {"typical": "tt, 1.20 V, 27 C", "slow": "ss, 1.08 V, -20 C, wcs passives",
           "fast": "ff, 1.32 V, 85 C, bcs passives"}
QUIET_POINTS = 16384
NOISY_POINTS = 8192
BIN_CODES = 16


def parameters(runs, corner):
    path = Path(runs) / f"model_{corner}" / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run the model bench at {corner} first")
    values = json.loads(path.read_text())
    trim = values.pop("trim")
    values.pop("corner")
    return model.Parameters(**values), trim


def sweep(directory, corner, values, trim, points, noise):
    plan = model.sweep_plan(points)
    name = f"sweep_{'noisy' if noise else 'quiet'}"
    results = model.convert(directory, values, trim, plan, name, noise=noise)
    levels = np.array([level for level, _ in plan])
    codes = np.array([result["cds"] for result in results])
    return levels, codes


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "signoff")
    made = commit_label()
    rows = []
    curves = {}
    for corner in CORNERS:
        values, trim = parameters(runs, corner)
        directory = ROOT / "build" / "model" / f"sweep_{corner}"
        directory.mkdir(parents=True, exist_ok=True)
        model.build(directory)
        levels, quiet = sweep(directory, corner, values, trim, QUIET_POINTS, noise=False)
        inl, dnl, width = model.linearity(levels, quiet)
        noisy_levels, noisy = sweep(directory, corner, values, trim, NOISY_POINTS, noise=True)
        rms, binned = model.transfer_error(noisy_levels, noisy, BIN_CODES)
        rows.append((corner, trim, inl, dnl, width / LSB, binned, rms, values.noise_cds * 1e6))
        transitions, edges = model.transitions(levels, quiet)
        fit = np.polyval(np.polyfit(transitions, edges, 1), transitions)
        curves[corner] = (levels, quiet, transitions, (edges - fit) / width)
        print(f"{corner}: INL {inl:.3f} LSB, DNL {dnl:.3f} LSB noise off; "
              f"INL {binned:.3f} LSB over bins of {BIN_CODES} codes, error {rms:.3f} LSB rms noise on", flush=True)
    plot(curves)
    write(rows, made)


def plot(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, inl) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=90)
    for corner, (levels, codes, transitions, deviation) in curves.items():
        transfer.plot(levels * 1e3, codes, label=corner, linewidth=1)
        inl.plot(transitions, deviation, label=corner, linewidth=0.8)
    transfer.set_xlabel("pixel step (mV)")
    transfer.set_ylabel("code")
    transfer.set_title("Model transfer, noise off")
    transfer.legend()
    transfer.grid(True, alpha=0.3)
    inl.set_xlabel("code")
    inl.set_ylabel("INL (LSB)")
    inl.set_title(f"Model INL from {QUIET_POINTS} points, noise off")
    inl.legend()
    inl.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_sweep.png")


def write(rows, made):
    step = 1025 / (QUIET_POINTS - 1)
    lines = [
        "Model sweeps",
        "============",
        "",
        f"The channel model converted {QUIET_POINTS} evenly spaced pixel steps from -0.25 to 512.25 mV "
        f"with its noise off, and {NOISY_POINTS} with its noise on, at each corner. Each corner's "
        "parameters come from the model bench at that corner (trim search, noise run and dark reset "
        "crossing on the transistors). The model drives the conversion logic in Icarus. "
        f"`make model-sweep` made this record at commit {made}.",
        "",
        f"With the noise off, INL and DNL come from the transition levels, each placed to within "
        f"{step / 2:.3f} LSB, so an INL near that figure is the sweep's own resolution. With the "
        "noise on, the codes are compared with their best-fit line. "
        f"The INL is then the largest mean distance over a bin of {BIN_CODES} codes, and the error "
        "is the rms distance over the whole sweep, quantisation included.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Trim code",
        "     - INL, noise off (LSB)",
        "     - DNL, noise off (LSB)",
        "     - Code width (LSB)",
        "     - INL, noise on (LSB)",
        "     - Error, noise on (LSB rms)",
        "     - Noise after CDS (uVrms)",
    ]
    for corner, trim, inl, dnl, width, binned, rms, noise in rows:
        lines += [f"   * - {corner} ({CORNERS[corner]})", f"     - {trim}", f"     - {inl:.3f}",
                  f"     - {dnl:.3f}", f"     - {width:.4f}", f"     - {binned:.3f}",
                  f"     - {rms:.3f}", f"     - {noise:.1f}"]
    lines += ["", ".. image:: model_sweep.png", ""]
    (ROOT / "doc" / "model_sweep.rst").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
