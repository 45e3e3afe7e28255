"""Loop gain at -35 mV with the highest-TC code"""

import os

import numpy as np

from benches.fullscale import whole_variant
from benches.model import block_runs
from ricochet import model, replay, whole
from ricochet.command import environment, run, run_ngspice

V_S = -0.035
WINDOWS = 256
SEED = 1


def main():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(vdd)

    # whole deck at -35 mV, TRIMC = 15 and TRIMF = 7
    print(f"shortfall: whole deck at {V_S * 1e3:+.0f} mV with every trim pin high")
    run_ngspice(whole_variant(folder, header, netlist, "whole", V_S), folder, "whole.log")
    caps = whole.read_caps(os.path.join(folder, "whole.log"))
    table = whole.read_table(os.path.join(folder, "whole.txt"))
    result = whole.analyse(table, vdd, caps)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # model at the same code, in disjoint windows of a long run
    params = block_runs(folder, header, netlist, vdd, trim={"trimc": 15, "trimf": 7})
    image = model.compile_model(folder)
    ratio = V_S / model.v_ref(params)
    print(f"shortfall: model run of {WINDOWS} windows of 256 cycles")
    bits = model.run_model(image, params, folder, "long", V_S, WINDOWS * 256, SEED)
    plain, weighted = whole.windows(bits)
    print(f"model_ideal = {ratio:.6g}")
    print(f"model_long_gain = {model.bit_mean(bits) / ratio:.6g}")
    print(f"model_first_window = {plain[0]:.6g}")
    for value in np.unique(plain):
        print(f"shortfall: {np.count_nonzero(plain == value)} of {WINDOWS} windows read {value:.5f}")
    gains = weighted / ratio
    print(f"model_weighted_gain_min = {gains.min():.6g}")
    print(f"model_weighted_gain_max = {gains.max():.6g}")

    # the deck's DOUT through the model with its loop open
    record = whole.read_bits(table, vdd)
    x1, x2 = whole.cycle_states(table, vdd)
    parts = replay.split_runs(image, params, folder, result["v_s_mv"] * 1e-3, record)
    for name, value in replay.figures(replay.fit(x1, parts, record), params).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run("shortfall", main)
