"""Sequencer testbenches around the modulator model"""

import os
import re
import subprocess

from ricochet import logic
from ricochet.command import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "ricochet_seq.sv")
SOURCES = [RTL] + [os.path.join(ROOT, "model", name)
                   for name in ("ricochet_model.sv", "ricochet_drivers.sv", "ricochet_macro.sv", "host_clock.sv")]
FIGURES = {"logic_tb": "failures", "logic_reset_tb": "x_outputs"}


def simulate(folder, top):
    """Compile and run one testbench in Icarus, keep its output in TOP.log and return it."""
    image = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}.log")
    sources = SOURCES + [os.path.join(ROOT, "benches", f"{top}.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", folder, "-s", top, "-o", image, *sources],
                              capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ValueError(f"iverilog failed on {top}, see {log}")

    result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"vvp exited with {result.returncode} on {top}, see {log}")
    return result.stdout


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)

    # list the flops that the reset test fills
    with open(RTL) as handle:
        names = logic.state_names(handle.read())
    with open(os.path.join(folder, "logic_state.svh"), "w") as handle:
        handle.write(logic.state_task(names, "macro.seq"))
    print(f"logic: {len(names)} flops to fill: {' '.join(names)}")

    # run both testbenches and read one figure from each
    figures = {}
    for top, name in FIGURES.items():
        print(f"logic: running {top}")
        text = simulate(folder, top)
        for line in text.splitlines():
            if not re.match(r"\s*\w+\s*=", line):
                print(line)
        figures[name] = logic.figure(text, name)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run("logic", main)
