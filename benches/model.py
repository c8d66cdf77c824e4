import json

from cinder import bench, model, ramp
from cinder.comparator import checked_conversions, noise_at_decision
from cinder.conversion import Conversion, lost_decision
from cinder.spice import SimulationError, bench_main, figures, note

STEP = 0.020
STEP_LENGTH = 128
SWEEP_POINTS = 4096


def main(run):
    note("sources: channel_* and trim_code come from the transistors (the comparator's extraction, "
         "ramp_gen and bias as schematics); model_*, inl_lsb and dnl_lsb come from the model with "
         "those parameters; step_error_lsb compares the two")

    # block runs
    code, slopes = bench.trim_search(run)
    view = noise_at_decision(run, code, "model_noise")
    seed = int(run.seed) if run.seed.isdigit() else 1
    parameters = model.parameters(run, code, slopes, view, seed=seed)
    run.path("model_parameters.json").write_text(json.dumps(
        {"corner": run.corner, "trim": code, **vars(parameters)}, indent=1) + "\n")
    note("model parameters: " + " ".join(parameters.plusargs()))

    # the step on the transistors
    channel = Conversion(signal=STEP, ramp_len=STEP_LENGTH)
    checked_conversions(run, "model_step", [channel], code)
    problem = lost_decision(channel, clipped_ok=False)
    if problem:
        raise SimulationError(f"transistor step: {problem}")

    # the same step on the model
    model.build(run.directory)
    quiet, = model.convert(run.directory, parameters, code, [(STEP, STEP_LENGTH)], "model_step")
    noisy, = model.convert(run.directory, parameters, code, [(STEP, STEP_LENGTH)], "model_step_noisy",
                           noise=True)
    for result in (quiet, noisy):
        if result["over"] or result["under"]:
            raise SimulationError("model step: a result clipped at the end of the range")
    dark_crossing = view.dark["reset_crossing_code"]
    if abs(quiet["reset_crossing_code"] - dark_crossing) > 0.01:
        raise SimulationError(f"the model's reset crossing at code {quiet['reset_crossing_code']:.3f} "
                              f"misses the transistors' {dark_crossing:.3f}")
    note(f"reset crossing code: transistors {channel.results['reset_crossing_code']:.2f} in the step, "
         f"{dark_crossing:.2f} in the dark run, model {quiet['reset_crossing_code']:.2f}")
    note(f"D_rst (half codes): transistors {channel.results['d_rst']:.1f} where cmp rises, "
         f"model {quiet['reset_count']} as the logic latched it after its synchroniser")

    # full span on the model, noise off
    plan = model.sweep_plan(SWEEP_POINTS)
    swept = model.convert(run.directory, parameters, code, plan, "model_sweep")
    lost = [result["signal"] for result in swept
            if (result["over"] and result["cds"] <= 1023) or (result["under"] and result["cds"] >= 0)]
    if lost:
        raise SimulationError(f"model sweep: {len(lost)} results lost their decision, the first at "
                              f"{lost[0] * 1e3:.2f} mV")
    try:
        inl, dnl, width = model.linearity([level for level, _ in plan], [result["cds"] for result in swept])
    except ValueError as error:
        raise SimulationError(f"model sweep: {error}") from None
    step = (plan[1][0] - plan[0][0]) / ramp.LSB
    note(f"model sweep: {SWEEP_POINTS} points {step:.3f} LSB apart, noise off; each transition "
         f"is placed to within {step / 2:.3f} LSB")

    figures(step_error_lsb=abs(quiet["cds"] - channel.results["cds"]),
            model_code_cds=quiet["cds"],
            channel_code_cds=channel.results["cds"],
            model_noisy_code_cds=noisy["cds"],
            inl_lsb=inl,
            dnl_lsb=dnl,
            model_code_width_mv=width * 1e3,
            channel_slope_trim0_mv_per_us=parameters.slope_trim0 * 1e-3,
            channel_slope_per_code_mv_per_us=parameters.slope_per_code * 1e-3,
            channel_slope_error_pct=ramp.slope_error_pct(parameters.slope(code)),
            channel_ramp_droop_per_v=parameters.ramp_droop,
            channel_ramp_reset_mv=parameters.ramp_reset * 1e3,
            channel_ramp_delay_ns=parameters.ramp_delay * 1e9,
            channel_az_offset_mv=parameters.az_offset * 1e3,
            channel_t_i_us=parameters.t_i * 1e6,
            channel_noise_cds_uvrms=parameters.noise_cds * 1e6,
            channel_reset_crossing_code=dark_crossing,
            trim_code=code)


if __name__ == "__main__":
    bench_main(main)
