"""Sequencer power-up at transistor level"""

import os

from ricochet import powerup, wrdata
from ricochet.command import environment, run, run_ngspice

GATE_NETLIST = os.path.join("build", "rtl", "ricochet_seq.sp")

# Gate loads of the macro's switches on each driver output, from W L Cox
# plus overlap of every device they drive, rounded up, and 50 fF of wire on
# the cdac's long control nets. pdb drives no gate in the macro, so it gets
# 10 fF of wire.
LOADS_FF = {
    "pd": 210, "pdb": 10, "rst": 125, "rstb": 110, "ch": 140, "chb": 140,
    "dac": 95, "dacb": 95, "d": 5, "db": 5, "phi1": 60, "phi1b": 20,
    "phi2": 60, "phi2b": 10, "strobe": 10,
}


def write_deck(folder, header, netlist, flops):
    lines = [
        "* sequencer power-up through the drivers",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.abspath(GATE_NETLIST)}",
        "vdd vdd 0 {vdd}",
        "vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 23.414n 48.828n)",
        "rclk clk_src clk 50",
        "ven en_src 0 pwl(0 0 0.3u 0 0.302u {vdd})",
        "ren en_src en 1k",
        "* Neither the reset release nor the strobes depend on the comparator.",
        "vcmp cmp 0 0",
        "xdrv vdd 0 en clk vddl clkg arstn",
        "+ lpdb lrstb lch ldac lbit lphi1 lphi2 lstb ldstb lready",
        "+ pd pdb rst rstb ch chb dac dacb d db phi1 phi1b phi2 phi2b strobe",
        "+ dout dstb ready drivers",
        "xseq vddl 0 clkg arstn cmp lpdb lrstb lch ldac lbit lphi1 lphi2 lstb ldstb lready ricochet_seq",
    ]
    lines += [f"cload_{net} {net} 0 {load}f" for net, load in LOADS_FF.items()]
    lines += ["cdout dout 0 2p", "cdstb dstb 0 2p", "cready ready 0 2p"]
    probes = list(dict.fromkeys(["v(vdd)", "v(en)", "v(arstn)", "v(vddl)", "v(lstb)", *flops]))
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        "* The kit flops ring after the falling clock edge at ff_hot with trtol=7.",
        "option trtol=1",
        "save " + " ".join(probes),
        "tran 2n 1.5u 0 10n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata powerup.txt " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "powerup.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

    # find every flop of the gate netlist
    with open(GATE_NETLIST) as handle:
        flops = powerup.flop_outputs(handle.read())
    print(f"powerup: {len(flops)} flops in {GATE_NETLIST}")

    # simulate EN rising from power-down
    deck = write_deck(folder, header, netlist, flops)
    run_ngspice(deck, folder, "powerup.log")

    # measure the release and the first strobes
    names, data = wrdata.read(os.path.join(folder, "powerup.txt"), names=True)
    waves = {name: data[:, index] for index, name in enumerate(names)}
    figures = powerup.analyse(data[:, 0], waves, flops)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run("powerup", main)
