from cinder import bench, oxide, ramp
from cinder.spice import SimulationError, bench_main, figures, measures, note, read_table

INL_LOW = 0.002
INL_HIGH = bench.SPAN
# drain current of the reset switch where it meets the ramp node
SWITCH_CURRENT = "@n.xramp.xrst.nsg13_lv_nmos[ids]"
RAMP_PORTS = ["vdd", "vss", "ramp", "ramp_rst", "trim0", "trim1", "trim2", "trim3", "trim4",
              "vbp_ramp", "vcp_ramp"]
LEAK_TIME = 46.4e-6
RESET_AGAIN = 46.5e-6


def node(name):
    return f"v({name})" if name in RAMP_PORTS else f"v(xramp.{name})"


def leakage(run, code):
    """Leakage of the off reset switch with the ramp held at the top of the span, and the
    largest gate-oxide voltage in the ramp generator over the ramp and the next reset."""
    devices = oxide.devices(run.netlist.read_text(), "ramp_gen")
    nodes = sorted({node(n) for device in devices for n in device[1:]})
    vdd = run.vdd
    # the ramp is held at the top through the first reset and the ramp, then falls with
    # the second reset, so both reset states see both ends of the span
    top = bench.pwl([(0, bench.SPAN), (RESET_AGAIN, bench.SPAN), (RESET_AGAIN + 20e-9, 0)])
    reset = bench.pwl([(0, vdd), (100e-9, vdd), (101e-9, 0), (RESET_AGAIN, 0),
                       (RESET_AGAIN + 1e-9, vdd), (RESET_AGAIN + 300e-9, vdd),
                       (RESET_AGAIN + 301e-9, 0)])
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd iref 1u",
        "xbias vdd vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias",
        "xramp " + " ".join(RAMP_PORTS) + " ramp_gen",
        bench.trim_sources(code, vdd),
        f"vtop ramp vss {top}",
        f"vramp_rst ramp_rst vss {reset}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {SWITCH_CURRENT} " + " ".join(nodes),
        "* the pump droops over a ramp, so the leakage is taken where a 1088-code ramp ends",
        f"tran 1n {RESET_AGAIN + 2e-6:.4e} 0 100n",
        f"meas tran switch_leak find {SWITCH_CURRENT} at={LEAK_TIME:.4e}",
        "wrdata ramp_oxide.txt " + " ".join(nodes),
        ".endc",
    ])
    log = run.simulate("ramp_leakage", body, channel=False)
    table = read_table(run.path("ramp_oxide.txt"), ["time"] + nodes)
    if table["time"][-1] < RESET_AGAIN + 1e-6:
        raise SimulationError("the leakage run stopped before the second reset")
    voltages = {name: table[node(name).lower()] for device in devices for name in device[1:]}
    return measures(log, ["switch_leak"])["switch_leak"], oxide.largest(voltages, devices)


def main(run):
    code, _ = bench.trim_search(run)
    traces = bench.ramp_deck(run, [code], "ramp_inl", codes_long=1100)
    t, v = traces[code]
    if v.max() < INL_HIGH:
        raise SimulationError(f"the ramp stops at {v.max():.4f} V, short of {INL_HIGH} V")
    inl = ramp.inl_lsb(t, v, INL_LOW, INL_HIGH)
    leak, (stress, device) = leakage(run, code)
    note(f"trim code {code}, INL {inl:.3f} LSB, switch leakage {leak * 1e12:.2f} pA at {bench.SPAN} V")
    note(f"largest gate-oxide voltage {stress:.3f} V, on {device}")
    figures(inl_lsb=inl, leakage_na=leak * 1e9, trim_code=code, oxide_v=stress)


if __name__ == "__main__":
    bench_main(main)
