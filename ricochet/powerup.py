"""Power-up of the sequencer's gate netlist"""

import numpy as np

from ricochet.whole import rising_edges

FLOP = "sky130_fd_sc_hd__dfrtp_1"
STROBES = 5


def flop_outputs(netlist, instance="xseq"):
    """Probe names of the Q nets of every reset flop in a gate netlist.

    Ports of the netlist's subcircuit keep their names at the top, where the
    bench ties them to nets of the same name; inner nets sit under the
    instance."""
    ports = None
    outputs = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = {name.lower() for name in fields[2:]}
        elif fields[-1] != FLOP and fields[-1].startswith(("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__dl")):
            raise ValueError(f"{fields[-1]} stores state but is not a {FLOP}, so its reset value is not known here")
        elif fields[-1] == FLOP:
            if ports is None:
                raise ValueError(f"a {FLOP} comes before any .subckt line")
            net = fields[-2].lower()
            outputs.append(f"v({net})" if net in ports else f"v({instance}.{net})")
    if not outputs:
        raise ValueError(f"the netlist holds no {FLOP}")
    return outputs


def first_after(edges, start, name):
    later = edges[edges > start]
    if later.size == 0:
        raise ValueError(f"{name} never rises after {start * 1e9:.1f} ns")
    return later[0]


def analyse(time, waves, flops):
    """Reset release, flops left set and the strobe's start and period after EN rises."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the time column is not increasing")
    for name in ["v(vdd)", "v(en)", "v(arstn)", "v(vddl)", "v(lstb)", *flops]:
        if name not in waves:
            raise ValueError(f"no column {name}")
    half = 0.5 * waves["v(vdd)"][0]
    t_en = first_after(rising_edges(time, waves["v(en)"], half), time[0], "EN")
    t_arstn = first_after(rising_edges(time, waves["v(arstn)"], half), t_en, "ARSTN")

    # count flops that are not in reset when ARSTN lets go
    rail = np.interp(t_arstn, time, waves["v(vddl)"])
    if rail < 0.9 * 2 * half:
        raise ValueError(f"the logic rail is at {rail:.3f} V when ARSTN rises")
    levels = [np.interp(t_arstn, time, waves[name]) for name in flops]
    flops_set = sum(level > 0.5 * rail for level in levels)

    strobes = rising_edges(time, waves["v(lstb)"], half)
    strobes = strobes[strobes > t_arstn][:STROBES]
    if strobes.size < 3:
        raise ValueError(f"only {strobes.size} strobes after ARSTN rises")
    return {
        "t_arstn_ns": 1e9 * (t_arstn - t_en),
        "flops_set": int(flops_set),
        "t_first_strobe_ns": 1e9 * (strobes[0] - t_en),
        "strobe_period_ns": 1e9 * float(np.mean(np.diff(strobes))),
    }
