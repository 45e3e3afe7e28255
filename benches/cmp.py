"""Comparator decisions on a slow ramp"""

import os

from benches.model import write_deck
from ricochet import model, wrdata
from ricochet.command import environment, run, run_ngspice


def main():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(vdd)

    # take ota2's output common mode as the model bench does
    print("cmp: x2 common mode from the ota1 and int2 run")
    log = run_ngspice(write_deck("model/ota.sp", folder, header, netlist, "ota"), folder, "ota.log")
    cm = model.figures(log, ["x2_cm"])["x2_cm"]
    print(f"cmp: ramp about {cm:.4g} V, up and down")

    # run the ramp up and down and judge each decision
    deck = write_deck("benches/cmp_ramp.sp", folder, header, netlist, "ramp", {"cm": f"{cm:.6g}"})
    run_ngspice(deck, folder, "ramp.log")
    names, data = wrdata.read(os.path.join(folder, "cmp.txt"), names=True)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    inverted = model.inverted_input(data[:, 0], wave["v(inp_src)"], wave["v(inn_src)"], wave["v(out)"],
                                    wave["v(strobe)"], vdd)

    print(f"cm_v = {cm:.6g}")
    print(f"inverted_mv = {inverted * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    run("cmp", main)
