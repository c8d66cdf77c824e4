import numpy as np
import pytest

from cinder import oxide

NETLIST = """
.subckt other a b
Xn1 a b vss vss sg13_lv_nmos w=1u l=1u
.ends other
.subckt ramp_gen vdd vss out in
Xp out in vdd vdd sg13_lv_pmos w=1u l=1u
Xn out in pump pump sg13_lv_nmos w=1u l=1u
Xc out vss cap_cmim w=5u l=5u
.ends ramp_gen
"""


def test_devices_of_one_subcircuit():
    assert oxide.devices(NETLIST, "ramp_gen") == [
        ("Xp", "out", "in", "vdd", "vdd"), ("Xn", "out", "in", "pump", "pump")]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        oxide.devices(NETLIST, "bias")
    with pytest.raises(ValueError):
        oxide.devices(".subckt ramp_gen a\nXc a 0 cap_cmim w=1u l=1u\n.ends\n", "ramp_gen")


def waveforms(pump_depth, in_high=1.2):
    return {"vdd": np.full(3, 1.2), "vss": np.zeros(3), "out": np.array([0.0, 0.5, 1.1]),
            "in": np.array([0.0, in_high, 0.0]), "pump": np.array([0.0, -pump_depth, 0.0])}


def test_gate_above_a_pumped_source():
    mos = oxide.devices(NETLIST, "ramp_gen")
    stress, name = oxide.largest(waveforms(0.3), mos)
    assert name == "Xn"
    assert stress == pytest.approx(1.5)


def test_worst_in_either_order():
    mos = oxide.devices(NETLIST, "ramp_gen")
    # without the pump the pmos, gate at 0 V and body at 1.2 V, is the worst
    for order in (mos, mos[::-1]):
        stress, name = oxide.largest(waveforms(0.0, in_high=1.0), order)
        assert (name, stress) == ("Xp", pytest.approx(1.2))
        stress, name = oxide.largest(waveforms(0.4), order)
        assert (name, stress) == ("Xn", pytest.approx(1.6))


def test_missing_or_garbled_waveform_fails():
    mos = oxide.devices(NETLIST, "ramp_gen")
    voltages = waveforms(0.3)
    del voltages["pump"]
    with pytest.raises(ValueError):
        oxide.largest(voltages, mos)
    voltages = waveforms(0.3)
    voltages["in"] = np.array([0.0, np.nan, 0.0])
    with pytest.raises(ValueError):
        oxide.largest(voltages, mos)
