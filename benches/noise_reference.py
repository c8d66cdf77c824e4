import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import stats

from cinder import bench, noise
from cinder.comparator import noise_at_decision
from cinder.conversion import Conversion, edge, lost_decision, run as convert, schedule
from cinder.spice import SimulationError, bench_main, figures, note, read_table
from cinder.trim import TYPICAL_CODE

# seeds and conversions a run for each interval; a full-scale conversion
# costs about 130 CPU-seconds
INTERVALS = {
    "dark": {"signal": 0.0, "ramp_len": 64, "seeds": 100, "chunk": 20},
    "full_scale": {"signal": 0.500, "ramp_len": 1088, "seeds": 40, "chunk": 5},
}
JOBS = 3
STEP = bench.NOISE_STEP
RECORD = 2 ** 16
FIT_LOW = 3e3
FIT_HIGH = 1e6
RESET_IDLE = 2e-6


def chunk_conversions(interval):
    # the first conversion of a run starts from idle and is not counted
    conversions = [Conversion(signal=0.0, ramp_len=64)]
    conversions += [Conversion(signal=interval["signal"], ramp_len=interval["ramp_len"])
                    for _ in range(interval["chunk"])]
    return schedule(conversions, RESET_IDLE)


def noise_source(conversions, seeds, white, flicker):
    """One seeded record for each conversion, each cut to its conversion's time."""
    stop = edge(conversions[-1].end_edge) + 4 * bench.CYCLE
    times = bench.NOISE_DELAY + STEP * np.arange(int(stop / STEP) + 2)
    values = np.zeros_like(times)
    starts = [0.0] + [edge(conversion.first_edge - 1) for conversion in conversions[1:]]
    for index, (start, seed) in enumerate(zip(starts, seeds)):
        end = starts[index + 1] if index + 1 < len(starts) else times[-1] + STEP
        inside = (times >= start) & (times < end)
        record = noise.shaped_sequence(white, flicker, STEP, RECORD, seed)
        middle = (RECORD - inside.sum()) // 2
        values[inside] = record[middle:middle + inside.sum()]
    points = " ".join(f"{time:.6e} {value:.4e}" for time, value in zip(times, values))
    return "vnoise pix_noisy pix pwl(0 0 " + points + ")"


def measure(run, interval, index, white, flicker):
    """CDS intervals of one run of seeds; the run past the last seed is silent and
    shows what the simulator's time steps alone give."""
    conversions = chunk_conversions(interval)
    chunk = interval["chunk"]
    first = index * chunk + 1
    seeds = [100_000 + first] + list(range(first, first + chunk))
    silent = first > interval["seeds"]
    source = noise_source(conversions, seeds, 0.0 if silent else white, 0.0 if silent else flicker)
    convert(run, f"reference_{index}", conversions, TYPICAL_CODE, reset_idle=RESET_IDLE,
            input_source=source)
    intervals = []
    for number, conversion in enumerate(conversions[1:], first):
        problem = lost_decision(conversion)
        if problem:
            raise SimulationError(f"seed {number}: {problem}")
        intervals.append(conversion.results["t_cds"])
    return intervals


def main(run):
    name = sys.argv[1] if len(sys.argv) > 1 else "dark"
    if name not in INTERVALS:
        raise SimulationError(f"no interval {name}; the intervals are " + ", ".join(INTERVALS))
    interval = INTERVALS[name]
    view = noise_at_decision(run, TYPICAL_CODE, "reference_bias")
    f, output = noise.read_spectrum(run.path("reference_bias_small_signal_noise.txt"))
    gain = read_table(run.path("reference_bias_small_signal_ac.txt"), ["frequency", "gain"])["gain"]
    white, flicker, misfit = noise.fit_white_flicker(f, noise.full_referral(f, output, gain),
                                                     FIT_LOW, FIT_HIGH)
    note(f"input noise through the full response: {np.sqrt(white) * 1e9:.1f} nV/rtHz white, "
         f"1/f corner {flicker / white / 1e3:.1f} kHz, fit within {misfit * 100:.1f} % "
         f"from {FIT_LOW:g} to {FIT_HIGH:g} Hz")
    slope = bench.slopes(run, [TYPICAL_CODE], name="reference_slope")[TYPICAL_CODE]

    jobs = int(os.environ.get("NOISE_REFERENCE_JOBS", JOBS))
    with ThreadPoolExecutor(jobs) as pool:
        chunks = list(pool.map(lambda index: measure(run, interval, index, white, flicker),
                               range(interval["seeds"] // interval["chunk"] + 1)))
    intervals = np.concatenate(chunks[:-1])
    # the ramp moves the summing node as the pixel does, so a crossing delay
    # times the slope is noise at the input
    cds = intervals * slope
    floor = float(np.std(np.array(chunks[-1]) * slope, ddof=1))
    total = float(np.std(cds, ddof=1))
    if not total > floor:
        raise SimulationError(f"the seeded runs spread by {total * 1e6:.1f} uV, no more than the "
                              f"silent run's {floor * 1e6:.1f} uV")
    measured = np.sqrt(total ** 2 - floor ** 2)
    count = cds.size
    low = measured * np.sqrt((count - 1) / stats.chi2.ppf(0.975, count - 1))
    high = measured * np.sqrt((count - 1) / stats.chi2.ppf(0.025, count - 1))
    # the estimate is taken at the reference's own mean CDS interval
    estimate = float(np.sqrt(view.variance(float(np.mean(intervals)))))
    figures(transient_uvrms=measured * 1e6,
            seeded_spread_uvrms=total * 1e6,
            silent_spread_uvrms=floor * 1e6,
            transient_low_uvrms=low * 1e6,
            transient_high_uvrms=high * 1e6,
            estimate_uvrms=estimate * 1e6,
            estimate_over_transient=estimate / measured,
            seeds=count,
            mean_t_cds_us=float(np.mean(intervals)) * 1e6,
            inside_interval=float(low <= estimate <= high),
            white_nv=np.sqrt(white) * 1e9,
            flicker_corner_khz=flicker / white / 1e3,
            fit_error_pct=misfit * 100,
            slope_v_per_us=slope * 1e-6)


if __name__ == "__main__":
    bench_main(main)
