"""Gate-oxide voltage of MOS devices from node voltages over a transient."""

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(netlist, subckt):
    """(name, drain, gate, source, body) of every MOS device in one subcircuit of a netlist text."""
    found = []
    inside = seen = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x" and len(words) > 5 and words[5] in MOS_MODELS:
            found.append(tuple(words[:5]))
    if not seen:
        raise ValueError(f"subcircuit {subckt} not found")
    if not found:
        raise ValueError(f"subcircuit {subckt} holds no MOS device")
    return found


def largest(voltages, mos):
    """Largest |gate - drain|, |gate - source| or |gate - body| over time, and its device.

    voltages maps each node name to its waveform; every node of every device must be there.
    """
    worst = None
    for name, *terminals in mos:
        missing = [node for node in terminals if node not in voltages]
        if missing:
            raise ValueError(f"{name}: no waveform for {', '.join(missing)}")
        drain, gate, source, body = (np.asarray(voltages[node], dtype=float) for node in terminals)
        if not all(np.all(np.isfinite(v)) and v.size for v in (drain, gate, source, body)):
            raise ValueError(f"{name}: empty or non-finite waveform")
        stress = max(float(np.max(np.abs(gate - other))) for other in (drain, source, body))
        if worst is None or stress > worst[0]:
            worst = (stress, name)
    if worst is None:
        raise ValueError("no device to check")
    return worst
