"""Whole macro on transistors, and the model against it"""

import os

from benches.model import CYCLES, SEED, V_S, block_runs, write_deck
from ricochet import model, whole
from ricochet.command import environment, run, run_ngspice

DECK_FIGURES = ["t_wake_ready_us", "i_active_ua", "gap_dac_rise_ns", "gap_dac_fall_ns", "gap_ch_rise_ns"]


def main():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(vdd)

    # run the whole deck once
    print("whole: whole macro on transistors, +20 mV, 256 cycles")
    output = run_ngspice(write_deck("benches/whole.sp", folder, header, netlist, "whole"), folder, "whole.log")
    for name, value in whole.deck_figures(output, DECK_FIGURES):
        print(f"{name} = {value:.7g}")

    # bitstream mean and V_REF from its waveforms
    caps = whole.read_caps(os.path.join(folder, "whole.log"))
    result = whole.analyse(whole.read_table(os.path.join(folder, "whole.txt")), vdd, caps)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # fit the model at this corner and run it at the deck's input
    params = block_runs(folder, header, netlist, vdd)
    image = model.compile_model(folder)
    print(f"whole: model run at {V_S * 1e3:+.0f} mV, {CYCLES} cycles")
    model_mean = model.bit_mean(model.run_model(image, params, folder, "main", V_S, CYCLES, SEED))
    for name, value in whole.model_gap(model_mean, result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run("whole", main)
