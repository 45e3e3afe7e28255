"""Temperature coefficient of V_REF over the lambda codes"""

import os
import re

import numpy as np

from ricochet.command import environment, run, run_ngspice
from ricochet.measure import best_code, copper_error, tc_gap, tc_line, vref

CODES = 128
COARSE = 16
FINE = 8
TEMP_START = -40.0
TEMP_STEP = 15.0
TEMP_POINTS = 12
MID_CODE = 68
# The datasheet's batch code was chosen from a tt run of this bench as the
# code with the lowest copper error there. Choose it again when the core changes.
BATCH_CODE = 67
TC_LOW = 0.36
TC_HIGH = 0.42
TAPS = " ".join(f"tap{index}" for index in range(16))
CAPS = ("c_in", "c_c", "c_f")
# Separate DC solutions of one core agree to a few uV (Newton's tolerance),
# while a select that loads the taps moves the core by far more.
CORE_SPREAD_V = 10e-6


def read_caps(log):
    """C_IN, C_C and C_F of one cdac side in farads, as printed by the deck."""
    caps = {}
    for line in log.splitlines():
        found = re.match(r"\s*(c_in|c_c|c_f)_f\s*=\s*(\S+)\s*$", line)
        if found:
            caps[found.group(1)] = float(found.group(2))
    missing = set(CAPS) - set(caps)
    if missing:
        raise ValueError(f"the deck printed no value for {', '.join(sorted(missing))}")
    for name in CAPS:
        if not caps[name] > 0:
            raise ValueError(f"{name} is {caps[name]}, not a capacitance")
    return caps["c_in"], caps["c_c"], caps["c_f"]


def code_levels(code, vdd):
    """Trim pin levels for a code: coarse in the top four bits, fine in the low three."""
    coarse, fine = divmod(code, FINE)
    levels = {}
    for bit in range(4):
        levels[f"vtc{bit}"] = vdd if coarse >> bit & 1 else 0.0
    for bit in range(3):
        levels[f"vtf{bit}"] = vdd if fine >> bit & 1 else 0.0
    return levels


def setting_code(run):
    """Code simulated in run k: coarse k and fine k mod 8.

    VCTP follows TRIMC alone and VCTN TRIMF alone, so 16 runs give every
    coarse and every fine tap, and each of the 128 codes is put together
    from two of them."""
    return FINE * run + run % FINE


def runs_for_code(code):
    """The runs that hold a code's coarse and fine tap."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    coarse, fine = divmod(code, FINE)
    return coarse, fine


def code_columns(coarse_run, fine_run):
    """Temperature, VBEH, VBEL and VCTP of the coarse run with VCTN of the fine run."""
    if coarse_run.shape != fine_run.shape:
        raise ValueError(f"runs of {coarse_run.shape} and {fine_run.shape} points do not pair")
    if not np.array_equal(coarse_run[:, 0], fine_run[:, 0]):
        raise ValueError("the two runs are not at the same temperatures")
    columns = coarse_run.copy()
    columns[:, 4] = fine_run[:, 4]
    return columns


def core_spread(runs):
    """Largest spread of VBEH or VBEL over the runs at any temperature."""
    stack = np.stack(runs)
    return float(np.max(np.ptp(stack[:, :, 1:3], axis=0)))


def write_deck(folder, header, netlist, vdd):
    temp_stop = TEMP_START + TEMP_STEP * (TEMP_POINTS - 1)
    lines = [
        "* refcore lambda codes over temperature",
        f".include {header}",
        f".include {netlist}",
    ]

    # add the schematics that the netlist does not hold
    with open(netlist) as handle:
        text = handle.read()
    for cell in ("bias", "refsel", "cdac"):
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text):
            lines.append(f".include {os.path.abspath(os.path.join('cells', cell + '.sp'))}")
    lines += [
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
    ]
    for bit in range(4):
        lines.append(f"vtc{bit} tc{bit} 0 0")
    for bit in range(3):
        lines.append(f"vtf{bit} tf{bit} 0 0")
    lines += [
        "* bias outputs that feed the OTAs sink from the supply here",
        "xbias vdd 0 pd ibref vdd vdd bias",
        f"xdut vdd 0 pd ibref vbeh vbel {TAPS} eh el refcore",
        f"xsel vdd 0 tc3 tc2 tc1 tc0 tf2 tf1 tf0 {TAPS} vctp vctn refsel",
        "* cdac held in its neutral state, for its capacitor values",
        "vsig vsig 0 0.1",
        "vcm vcm 0 0.45",
        "vhigh high 0 {vdd}",
        "xcdac vdd 0 vsig vsig vbeh vbel vctp vctn tap1 sp sn vcm high 0 0 high 0 high cdac",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(vbeh) v(vbel) v(vctp) v(vctn) v(tap1)",
        "op",
        "let c_in_f = @c.xcdac.xcinp.c1[capacitance]",
        "let c_c_f = @c.xcdac.xccp.c1[capacitance]",
        "let c_f_f = @c.xcdac.xcfp.c1[capacitance]",
        "print c_in_f c_c_f c_f_f",
        "destroy all",
    ]
    for run in range(COARSE):
        for source, level in code_levels(setting_code(run), vdd).items():
            lines.append(f"alter {source} dc = {level}")
        for sweep, suffix in ((f"{TEMP_START} {temp_stop} {TEMP_STEP}", ""), ("25 25 1", "_25"), ("27 27 1", "_27")):
            lines.append(f"dc temp {sweep}")
            # write the taps against VCTZ (tap 1), where the CTAT plates return
            lines.append(f"wrdata run{run}{suffix}.txt v(vbeh) v(vbel) v(vctp)-v(tap1) v(vctn)-v(tap1)")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    path = os.path.join(folder, "tc.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def read_sweep(path, rows):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (rows, 5):
        raise ValueError(f"{path}: expected {rows} rows of temperature and four voltages, got {data.shape}")
    return data


def main():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(vdd)

    # run every select setting in one ngspice session
    deck = write_deck(folder, header, netlist, vdd)
    print(f"tc: simulating {COARSE} select settings at {TEMP_POINTS} temperatures for {CODES} codes")
    log = run_ngspice(deck, folder, "tc.log")
    c_in, c_c, c_f = read_caps(log)
    print(f"tc: from the simulator C_IN {1e15 * c_in:.1f} fF, C_C {1e15 * c_c:.1f} fF, C_F {1e15 * c_f:.2f} fF")

    # read the runs and check that the selects leave the core alone
    sweeps, at_25, at_27 = [], [], []
    expected = TEMP_START + TEMP_STEP * np.arange(TEMP_POINTS)
    for run in range(COARSE):
        data = read_sweep(os.path.join(folder, f"run{run}.txt"), TEMP_POINTS)
        if not np.allclose(data[:, 0], expected):
            raise ValueError(f"run {run}: temperatures {data[:, 0]} are not the sweep")
        point = read_sweep(os.path.join(folder, f"run{run}_25.txt"), 1)
        if point[0, 0] != 25.0:
            raise ValueError(f"run {run}: the 25 C point is at {point[0, 0]} C")
        mid = read_sweep(os.path.join(folder, f"run{run}_27.txt"), 1)
        if mid[0, 0] != 27.0:
            raise ValueError(f"run {run}: the 27 C point is at {mid[0, 0]} C")
        sweeps.append(data)
        at_25.append(point)
        at_27.append(mid)
    spread = core_spread(sweeps)
    print(f"tc: VBEH and VBEL agree within {1e9 * spread:.1f} nV over the select settings")
    if spread > CORE_SPREAD_V:
        raise ValueError(f"VBEH or VBEL moves by {1e6 * spread:.3f} uV with the select setting, so codes cannot be put together")

    # check that the sweep spans the copper range
    if expected[0] > -40.0 or expected[-1] < 125.0:
        raise ValueError(f"the sweep runs from {expected[0]} to {expected[-1]} C, not over -40 to 125 C")

    # fit the TC and the copper error of every code
    tcs = []
    coppers = []
    table = []
    copper_table = []
    for code in range(CODES):
        coarse, fine = runs_for_code(code)
        data = code_columns(sweeps[coarse], sweeps[fine])
        point = code_columns(at_25[coarse], at_25[fine])
        levels = vref(data[:, 1], data[:, 2], data[:, 3], data[:, 4], c_in, c_c, c_f)
        reference = vref(point[0, 1], point[0, 2], point[0, 3], point[0, 4], c_in, c_c, c_f)
        tc = tc_line(data[:, 0], levels, reference)
        copper = copper_error(data[:, 0], levels, reference)
        tcs.append(tc)
        coppers.append(copper)
        table.append(f"{code:4d} {coarse:3d} {fine:3d} {tc:.5f} {1e3 * reference:.3f}")
        copper_table.append(f"{code:4d} {copper:.4f}")
    with open(os.path.join(folder, "tc_codes.txt"), "w") as handle:
        handle.write("code coarse fine tc_pct vref25_mv\n" + "\n".join(table) + "\n")
    with open(os.path.join(folder, "tc_copper.txt"), "w") as handle:
        handle.write("code copper_pct\n" + "\n".join(copper_table) + "\n")
    print("tc: per-code tables in tc_codes.txt and tc_copper.txt")

    coarse, fine = runs_for_code(MID_CODE)
    mid = code_columns(at_27[coarse], at_27[fine])
    mid_vref = vref(mid[0, 1], mid[0, 2], mid[0, 3], mid[0, 4], c_in, c_c, c_f)

    print(f"tc_min_pct = {min(tcs):.5f}")
    print(f"tc_max_pct = {max(tcs):.5f}")
    print(f"gap_ppm = {tc_gap(tcs, TC_LOW, TC_HIGH):.3f}")
    print(f"vref_27c_mv = {1e3 * mid_vref:.3f}")

    # copper tracking at the best code and at the batch code
    copper_code, copper = best_code(coppers)
    print(f"copper_pct = {copper:.4f}")
    print(f"copper_code = {copper_code}")
    print(f"copper_tc_pct = {tcs[copper_code]:.5f}")
    print(f"copper_batch_pct = {coppers[BATCH_CODE]:.4f}")
    print(f"copper_batch_tc_pct = {tcs[BATCH_CODE]:.5f}")
    return 0


if __name__ == "__main__":
    run("tc", main)
