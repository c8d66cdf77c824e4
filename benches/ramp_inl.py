from cinder import bench, ramp
from cinder.spice import SimulationError, bench_main, figures, measures, note

INL_LOW = 0.002
INL_HIGH = bench.SPAN
# drain current of the reset switch where it meets the ramp node
SWITCH_CURRENT = "@n.xramp.xrst.nsg13_lv_nmos[ids]"


def leakage(run, code):
    """Current that the off reset switch takes from the ramp held at the top of the span."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd iref 1u",
        "xbias vdd vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias",
        "xramp vdd vss ramp ramp_rst trim0 trim1 trim2 trim3 trim4 vbp_ramp vcp_ramp ramp_gen",
        bench.trim_sources(code, run.vdd),
        f"vtop ramp vss {bench.SPAN}",
        "vramp_rst ramp_rst vss pwl(0 {vdd} 100n {vdd} 101n 0)",
        ".control",
        f"save {SWITCH_CURRENT}",
        "* the pump droops over a ramp, so the leakage is taken where a 1088-code ramp ends",
        "tran 1n 46.5u 0 100n",
        f"meas tran switch_leak find {SWITCH_CURRENT} at=46.4u",
        ".endc",
    ])
    log = run.simulate("ramp_leakage", body, channel=False)
    return measures(log, ["switch_leak"])["switch_leak"]


def main(run):
    code, _ = bench.trim_search(run)
    traces = bench.ramp_deck(run, [code], "ramp_inl", codes_long=1100)
    t, v = traces[code]
    if v.max() < INL_HIGH:
        raise SimulationError(f"the ramp stops at {v.max():.4f} V, short of {INL_HIGH} V")
    inl = ramp.inl_lsb(t, v, INL_LOW, INL_HIGH)
    leak = leakage(run, code)
    note(f"trim code {code}, INL {inl:.3f} LSB, switch leakage {leak * 1e12:.2f} pA at {bench.SPAN} V")
    figures(inl_lsb=inl, leakage_na=leak * 1e9, trim_code=code)


if __name__ == "__main__":
    bench_main(main)
