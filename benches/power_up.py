from cinder import bench
from cinder.comparator import balance, check_decisions, decision, probed
from cinder.bench import CYCLE
from cinder.conversion import Conversion, cycle_start, lost_decision, schedule, RESET_RELEASE
from cinder.spice import SimulationError, bench_main, figures, note

RISE = 2e-6
COUNT = 3
# the stated wait from the start of the supply's rise; the bias reference's
# 1400 um2 of matched gate charges from the 1 uA reference, so the ramp's
# slope settles only 16 to 21 us after it
WAIT = 20e-6
JUDGED = 3
LOW = 37
HIGH = 43


def start(conversion):
    return cycle_start(conversion, 2)


def main(run):
    code, _ = bench.trim_search(run)
    conversions = [Conversion(signal=0.020, ramp_len=128) for _ in range(COUNT)]
    # the idle before the first start puts the judged conversion on the first
    # edge after the wait
    schedule(conversions, 0.0, RISE + RESET_RELEASE)
    late = int((WAIT - start(conversions[JUDGED - 1])) / CYCLE) + 1
    schedule(conversions, late * CYCLE, RISE + RESET_RELEASE)
    undecided = set(range(1, JUDGED))
    table = probed(run, "power_up", conversions, code, reset_idle=late * CYCLE, power_up=RISE, undecided=undecided)

    for index, conversion in enumerate(conversions, 1):
        note(f"conversion {index} from {start(conversion) * 1e6:.2f} us: cds {conversion.results['cds']}, "
             f"over {conversion.results['over']}, under {conversion.results['under']}")
    good = [LOW <= c.results["cds"] <= HIGH and not (c.results["over"] or c.results["under"]) for c in conversions]
    if not good[-1]:
        raise SimulationError(f"the last conversion, {start(conversions[-1]) * 1e6:.1f} us after the supply "
                              f"began to rise, still reads {conversions[-1].results['cds']}")
    first_good = len(good)
    while first_good > 1 and good[first_good - 2]:
        first_good -= 1

    later = conversions[JUDGED - 1:]
    point = decision(table, later[0].results["t_reset"])
    check_decisions(table, later, balance(run, point, code, "power_up_balance"), run.vdd, "power_up")
    for conversion in later:
        problem = lost_decision(conversion, clipped_ok=False)
        if problem:
            raise SimulationError(f"conversion from {start(conversion) * 1e6:.1f} us: {problem}")
    figures(code_cds=later[0].results["cds"],
            first_good_us=start(conversions[first_good - 1]) * 1e6,
            judged_start_us=start(later[0]) * 1e6,
            trim_code=code)


if __name__ == "__main__":
    bench_main(main)
