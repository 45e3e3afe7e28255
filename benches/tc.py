"""Temperature coefficient of V_REF over the lambda codes"""

import os
import re
import subprocess
import sys

import numpy as np

from ricochet.measure import tc_gap, tc_line, vref

CODES = 128
TEMP_START = -40.0
TEMP_STEP = 15.0
TEMP_POINTS = 12
MID_CODE = 64
TC_LOW = 0.36
TC_HIGH = 0.42

# cap_mim_m3_1 area capacitance and edge growth of the kit, nominal
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15


def cdac_caps(path):
    """C_IN, C_C and C_F of one side, in fF, from the cdac subcircuit."""
    plates = {"BINP": "c_in", "BCTP": "c_c", "BFTP": "c_f"}
    caps = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or "cap_mim_m3_1" not in line or fields[1] not in plates:
                continue
            size = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
            if set(size) != {"w", "l"}:
                raise ValueError(f"{path}: {fields[0]} has no w and l")
            width, length = float(size["w"]), float(size["l"])
            caps[plates[fields[1]]] = MIM_FF_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)
    missing = set(plates.values()) - set(caps)
    if missing:
        raise ValueError(f"{path}: no capacitor for {', '.join(sorted(missing))}")
    return caps["c_in"], caps["c_c"], caps["c_f"]


def code_levels(code, vdd):
    """Trim pin levels for a code: coarse in the top four bits, fine in the low three."""
    coarse, fine = divmod(code, 8)
    levels = {}
    for bit in range(4):
        levels[f"vtc{bit}"] = vdd if coarse >> bit & 1 else 0.0
    for bit in range(3):
        levels[f"vtf{bit}"] = vdd if fine >> bit & 1 else 0.0
    return levels


def write_deck(folder, header, netlist, vdd):
    temp_stop = TEMP_START + TEMP_STEP * (TEMP_POINTS - 1)
    lines = [
        "* refcore lambda codes over temperature",
        f".include {header}",
        f".include {netlist}",
    ]

    # add the bias schematic when the netlist holds refcore alone
    with open(netlist) as handle:
        if not re.search(r"(?im)^\s*\.subckt\s+bias\s", handle.read()):
            lines.append(f".include {os.path.abspath(os.path.join('cells', 'bias.sp'))}")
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
        "xdut vdd 0 pd ibref tc3 tc2 tc1 tc0 tf2 tf1 tf0 vbeh vbel vctp vctn refcore",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(vbeh) v(vbel) v(vctp) v(vctn)",
    ]
    for code in range(CODES):
        for source, level in code_levels(code, vdd).items():
            lines.append(f"alter {source} dc = {level}")
        lines.append(f"dc temp {TEMP_START} {temp_stop} {TEMP_STEP}")
        lines.append(f"wrdata code{code}.txt v(vbeh) v(vbel) v(vctp) v(vctn)")
        lines.append("destroy all")
        if code == MID_CODE:
            lines.append("dc temp 27 27 1")
            lines.append("wrdata mid27.txt v(vbeh) v(vbel) v(vctp) v(vctn)")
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
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"tc: environment not set: {error}", file=sys.stderr)
        return 2
    c_in, c_c, c_f = cdac_caps(os.path.join("cells", "cdac.sp"))
    print(f"tc: C_IN {c_in:.1f} fF, C_C {c_c:.1f} fF, C_F {c_f:.2f} fF")

    # run every code in one ngspice session
    deck = write_deck(folder, header, netlist, vdd)
    print(f"tc: simulating {CODES} codes at {TEMP_POINTS} temperatures")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "tc.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?i)\berror\b", result.stdout + result.stderr):
        print("tc: ngspice failed, see tc.log", file=sys.stderr)
        return 1

    # fit the TC of every code
    tcs = []
    table = []
    for code in range(CODES):
        data = read_sweep(os.path.join(folder, f"code{code}.txt"), TEMP_POINTS)
        temps = data[:, 0]
        expected = TEMP_START + TEMP_STEP * np.arange(TEMP_POINTS)
        if not np.allclose(temps, expected):
            raise ValueError(f"code {code}: temperatures {temps} are not the sweep")
        levels = vref(data[:, 1], data[:, 2], data[:, 3], data[:, 4], c_in, c_c, c_f)
        tc = tc_line(temps, levels, t_ref=25.0)
        tcs.append(tc)
        table.append(f"{code:4d} {code // 8:3d} {code % 8:3d} {tc:.5f} {1e3 * np.interp(25.0, temps, levels):.3f}")
    with open(os.path.join(folder, "tc_codes.txt"), "w") as handle:
        handle.write("code coarse fine tc_pct vref25_mv\n" + "\n".join(table) + "\n")
    print("tc: per-code table in tc_codes.txt")

    mid = read_sweep(os.path.join(folder, "mid27.txt"), 1)
    mid_vref = vref(mid[0, 1], mid[0, 2], mid[0, 3], mid[0, 4], c_in, c_c, c_f)

    print(f"tc_min_pct = {min(tcs):.5f}")
    print(f"tc_max_pct = {max(tcs):.5f}")
    print(f"gap_ppm = {tc_gap(tcs, TC_LOW, TC_HIGH):.3f}")
    print(f"vref_27c_mv = {1e3 * mid_vref:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"tc: {error}", file=sys.stderr)
        sys.exit(1)
