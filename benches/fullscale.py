"""Full-scale inputs with the highest-TC code, on the model and the whole deck"""

import os
import subprocess

import numpy as np

from benches.model import block_runs, write_deck
from ricochet import model, sinc3, whole
from ricochet.command import environment, failed, run

LEVELS = {"plus": 0.050, "minus": -0.050}
CYCLES = 256
SINE_CYCLES = 1 << 16
SINE_HZ = 5.12e6 / SINE_CYCLES * 13
SEED = 1

# the whole deck's sources, and what replaces them
SHUNT = ("vsp sp_src 0 0.11", "vsn sn_src 0 0.09")
TRIM = ["rc3 high tc3 1k", "rc2 0 tc2 1k", "rc1 0 tc1 1k", "rc0 0 tc0 1k",
        "rf2 high tf2 1k", "rf1 0 tf1 1k", "rf0 0 tf0 1k"]


def whole_variant(folder, header, netlist, name, v_s):
    """The whole deck with V_S set and every trim pin high (TRIMC = 15, TRIMF = 7)."""
    path = write_deck("benches/whole.sp", folder, header, netlist, name)
    with open(path) as handle:
        text = handle.read()
    replacements = {SHUNT[0]: f"vsp sp_src 0 {0.1 + v_s / 2:.6g}", SHUNT[1]: f"vsn sn_src 0 {0.1 - v_s / 2:.6g}"}
    replacements.update({line: line.replace(" 0 ", " high ", 1) for line in TRIM if " 0 " in line})
    for old, new in replacements.items():
        if text.count(old + "\n") != 1:
            raise ValueError(f"benches/whole.sp no longer holds the line '{old}'")
        text = text.replace(old + "\n", new + "\n")
    text = text.replace("wrdata whole.txt", f"wrdata {name}.txt")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def sine_error(bits, params, time_offset):
    """Largest error of the sinc3 codes against the delayed input, as a share of full scale."""
    codes = sinc3.decimate(bits) / sinc3.FULL_SCALE
    period = 1 / model.MODULATOR_HZ
    # code k covers bits 256 k to 256 (k + 3) - 1, centred 382.5 bits in
    centres = (np.arange(codes.size) * sinc3.RATIO + 382.5) * period + time_offset
    # the sinc3 passes a sine at this frequency with its own droop
    droop = (np.sinc(SINE_HZ * sinc3.RATIO * period) / np.sinc(SINE_HZ * period)) ** 3
    ideal = LEVELS["plus"] * droop * np.sin(2 * np.pi * SINE_HZ * centres) / model.v_ref(params)
    return float(np.max(np.abs(codes - ideal)))


def main():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    runs = {}
    try:
        return record(folder, header, netlist, float(vdd), runs)
    finally:
        # stop whole runs that an error left behind
        for process, log in runs.values():
            if process.poll() is None:
                process.kill()
            log.close()


def record(folder, header, netlist, vdd, runs):
    # start both whole runs, one thread each
    for name, v_s in LEVELS.items():
        deck = whole_variant(folder, header, netlist, f"whole_{name}", v_s)
        log = open(os.path.join(folder, f"whole_{name}.log"), "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)
        print(f"fullscale: whole deck at {v_s * 1e3:+.0f} mV started")

    # fit the model with the highest-TC code
    params = block_runs(folder, header, netlist, vdd, trim={"trimc": 15, "trimf": 7})
    image = model.compile_model(folder)
    print(f"fullscale: model V_REF {model.v_ref(params) * 1e3:.3f} mV")
    means = {}
    for name, v_s in LEVELS.items():
        means[name] = model.bit_mean(model.run_model(image, params, folder, f"model_{name}", v_s, CYCLES, SEED))
        print(f"model_{name}_mean = {means[name]:.6g}")
        print(f"model_{name}_ideal = {v_s / model.v_ref(params):.6g}")

    # full-scale sine on the model
    bits = model.run_model(image, params, folder, "model_sine", 0.0, SINE_CYCLES, SEED,
                           extra={"v_s_amp": LEVELS["plus"], "v_s_freq": SINE_HZ})
    log = open(os.path.join(folder, "model_sine.log")).read()
    ready = float(log.split("READY at ")[1].split(" us")[0]) * 1e-6 + 500e-9
    print(f"model_sine_hz = {SINE_HZ:.6g}")
    print(f"model_sine_max_error = {sine_error(bits, params, ready):.6g}")

    # transistor results
    lost = []
    for name, (process, log) in runs.items():
        process.wait()
        log.flush()
        text = open(os.path.join(folder, f"whole_{name}.log")).read()
        if failed(process.returncode, text):
            lost.append(name)
            print(f"fullscale: whole deck at {LEVELS[name] * 1e3:+.0f} mV failed, see whole_{name}.log")
            continue
        caps = whole.read_caps(os.path.join(folder, f"whole_{name}.log"))
        result = whole.analyse(whole.read_table(os.path.join(folder, f"whole_{name}.txt")), vdd, caps)
        for key, value in result.items():
            print(f"whole_{name}_{key} = {value:.6g}")
        print(f"gap_{name} = {means[name] - result['bit_mean']:.6g}")
    return 1 if lost else 0


if __name__ == "__main__":
    run("fullscale", main)
