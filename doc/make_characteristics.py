"""Writes doc/characteristics.rst, the datasheet's electrical characteristics,
from the folders of a whole sign-off run.

python3 doc/make_characteristics.py build/signoff/cinder_slope "the .ci/run of COMMIT"
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow", "fast"]
EXTRACTED = "comparator extracted, ramp and bias schematic"
MODEL = "model, parameters from the extracted channel"
LOGIC = "logic, stock flow"

# parameter, conditions, (bench, figure) or (row, None), unit, decimals, source
ENTRIES = [
    ("Worst code error", "500 mV at ramp_len 1088, 256 and 475 mV at 1024, code searched at that corner, "
     "4 pF of cap_cmim on the ramp",
     ("convert", "code_error_lsb"), "LSB", 0, EXTRACTED),
    ("Conversion time", "64 reset and 1024 signal codes, back to back",
     ("convert", "conversion_us"), "us", 2, EXTRACTED),
    ("20 mV step", "signal ramp of 128 codes, after trim", ("step", "code_cds"), "LSB", 0, EXTRACTED),
    ("Input range", "ramp_len 1024", ("convert", "range_1024_codes"), "codes", 0, EXTRACTED),
    ("ramp_len for the full 512 mV", "", ("convert", "ramp_len_full_span"), "codes", 0, EXTRACTED),
    ("Noise after CDS, comparator", "worst CDS interval from dark to full scale, estimate at the decision bias",
     ("noise", "cds_uvrms"), "uVrms", 1, EXTRACTED),
    ("Noise after CDS, comparator", "dark CDS interval, estimate at the decision bias", ("noise", "dark_uvrms"),
     "uVrms", 1, EXTRACTED),
    ("Gain error less the trimmed slope error", "500 and 475 mV, the worse", ("convert", "gain_remainder_pct"),
     "%", 3, EXTRACTED),
    ("Row noise after CDS, ramp", "worst CDS interval, common to every column", ("noise", "row_cds_uvrms"),
     "uVrms", 1, "ramp and bias schematic"),
    ("Row noise after CDS, ramp", "dark CDS interval", ("noise", "row_dark_uvrms"), "uVrms", 1,
     "ramp and bias schematic"),
    ("Dark code, mean", "20 mismatch samples, signal ramp of 64 codes", ("dark_code_mean", None), "LSB", 2,
     EXTRACTED),
    ("Dark code, sigma", "20 mismatch samples", ("dark_code_sigma", None), "LSB", 2, EXTRACTED),
    ("Reset window left after the reset count", "least of 20 mismatch samples", ("reset_margin", None),
     "codes", 1, EXTRACTED),
    ("Decision delay t_i", "dark conversion", ("noise", "t_i_us"), "us", 2, EXTRACTED),
    ("Stage-2 time constant tau_o", "at the decision", ("noise", "tau_o_us"), "us", 1, EXTRACTED),
    ("Auto-zero loop phase margin", "", ("az_loop_stability", None), "deg", 1, EXTRACTED),
    ("Net leakage of sum and hold", "over the span", ("az_leakage", None), "pA", 1, EXTRACTED),
    ("Ramp slope error after trim", "", ("trim", "slope_error_pct"), "%", 2, EXTRACTED),
    ("Trim code chosen", "", ("trim", "code"), "", 0, EXTRACTED),
    ("Ramp slope error at code 16", "untrimmed", ("trim", "typical_code_error_pct"), "%", 2, EXTRACTED),
    ("Ramp INL", "544 mV into 4 pF, best-fit line", ("ramp_inl", "inl_lsb"), "LSB", 3, EXTRACTED),
    ("Largest gate-oxide voltage, ramp", "", ("ramp_inl", "oxide_v"), "V", 2, EXTRACTED),
    ("Ramp current mismatch, sigma", "10 mismatch samples", ("ramp_mismatch_sigma", None), "%", 2,
     EXTRACTED),
    ("Comparator supply current", "average over a conversion of a 475 mV step, the worst input in range",
     ("current_comparator", None), "uA", 2, EXTRACTED),
    ("Comparator supply current", "average over a dark conversion", ("current", "comparator_dark_ua"), "uA", 2,
     EXTRACTED),
    ("Comparator supply current", "average over a conversion of a 256 mV step", ("current", "comparator_256mv_ua"),
     "uA", 2, EXTRACTED),
    ("Ramp and bias supply current", "average, reference included", ("current_ramp_bias", None), "uA", 2,
     EXTRACTED),
    ("First good conversion after power-up", "2 us supply rise, from the start of the rise",
     ("power_up", "first_good_us"), "us", 1, EXTRACTED),
    ("20 mV step after the 20 us wait", "", ("power_up", "code_cds"), "LSB", 0, EXTRACTED),
    ("Model against transistors", "20 mV step", ("model", "step_error_lsb"), "LSB", 0, MODEL),
    ("INL of the channel", "full span, model, swept in quarter codes", ("model", "inl_lsb"), "LSB", 2, MODEL),
    ("DNL of the channel", "full span, model, swept in quarter codes", ("model", "dnl_lsb"), "LSB", 2, MODEL),
    ("Logic setup slack", "slow and fast Liberty, 5 % derate", ("flow", "setup_slack_ns"), "ns", 3, LOGIC),
    ("Logic hold slack", "slow and fast Liberty, 5 % derate", ("flow", "hold_slack_ns"), "ns", 3, LOGIC),
]
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def bench_figures(run, bench, corner):
    for folder in (run / "spec" / bench / corner, run / "spec" / bench / "typical"):
        # a command bench prints to command.log, a plain deck to run.log
        log = folder / "command.log"
        if not log.is_file():
            log = folder / "run.log"
        if log.is_file():
            values = {}
            for line in log.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
            return values, folder.name == corner
    return None, False


def row_values(run):
    """Each row's value at each corner; a row judged on every mismatch sample
    gives its least sample."""
    values = {}
    with open(run / "spec" / "values.csv", newline="") as table:
        for record in csv.DictReader(table):
            where = record["where"].split(",")[0].strip()
            corner = where.split()[0]
            value = float(record["value"])
            if " sample " in f" {where} ":
                values[(record["row"], corner)] = min(value, values.get((record["row"], corner), value))
            else:
                values.setdefault((record["row"], corner), value)
    return values


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    run, label = Path(sys.argv[1]), sys.argv[2]
    if not (run / "spec" / "values.csv").is_file():
        raise SystemExit(f"{run} holds no sign-off values")
    rows = row_values(run)
    lines = [
        ".. Generated by doc/make_characteristics.py from the sign-off run named below; do not edit.",
        "",
        f"Every figure comes from {label}. Typical is the typical corner, and least and greatest are "
        "taken over the typical, slow and fast corners where the figure is judged at each.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 30 8 8 8 7 13",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        "     - Source",
    ]
    missing = []
    for name, conditions, (key, figure), unit, decimals, source in ENTRIES:
        found = {}
        for corner in CORNERS:
            if figure is None:
                if (key, corner) in rows:
                    found[corner] = rows[(key, corner)]
            else:
                values, own = bench_figures(run, key, corner)
                if values is not None and figure in values and (own or corner == "typical"):
                    found[corner] = values[figure]
        if not found:
            missing.append(f"{key}.{figure}" if figure else key)
            continue

        def text(value):
            return f"{value:.{decimals}f}"
        typical = text(found["typical"]) if "typical" in found else ""
        if len(found) > 1:
            least, greatest = text(min(found.values())), text(max(found.values()))
        elif source == LOGIC:
            # the flow prints the worst of its slow and fast corners
            least, typical, greatest = typical, "", ""
        else:
            least = greatest = ""
        lines += [f"   * - {name}", f"     - {conditions}", f"     - {least}",
                  f"     - {typical}", f"     - {greatest}", f"     - {unit}", f"     - {source}"]
    (ROOT / "doc" / "characteristics.rst").write_text("\n".join(lines) + "\n")
    if missing:
        raise SystemExit("not in the run: " + ", ".join(missing))


if __name__ == "__main__":
    main()
