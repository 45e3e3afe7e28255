"""Whole macro on transistors, and the model against it"""

import os

from benches.model import CYCLES, SEED, V_S, block_runs, write_deck
from ricochet import model, replay, whole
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
    table = whole.read_table(os.path.join(folder, "whole.txt"))
    result = whole.analyse(table, vdd, caps)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # fit the model at this corner and run it at the deck's input
    params = block_runs(folder, header, netlist, vdd)
    image = model.compile_model(folder)
    print(f"whole: model run at {V_S * 1e3:+.0f} mV, {CYCLES} cycles")
    model_bits = model.run_model(image, params, folder, "main", V_S, CYCLES, SEED)
    for name, value in whole.model_gap(model.bit_mean(model_bits), result).items():
        print(f"{name} = {value:.6g}")
    print(f"model_weighted_gain = {whole.weighted_gain(model_bits, V_S / model.v_ref(params)):.6g}")

    # the deck's DOUT through the model with its loop open
    bits = whole.read_bits(table, vdd)
    x1, x2 = whole.cycle_states(table, vdd)
    print(f"whole: replay of {bits.size} cycles of DOUT, x1 at the end of phi1 and x2 at the strobe")
    parts = replay.split_runs(image, params, folder, result["v_s_mv"] * 1e-3, bits)
    weights = replay.fit(x1, parts, bits)
    for name, value in replay.figures(weights, params).items():
        print(f"{name} = {value:.6g}")
    print(f"x1_rms_mv = {replay.rms(x1) * 1e3:.6g}")
    for name, value in replay.int2_steps(x1, x2, bits, params).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run("whole", main)
