"""Fit and runs of the real-number model"""

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/ricochet_seq.sv", "model/ricochet_model.sv", "model/ricochet_drivers.sv",
           "model/ricochet_macro.sv", "model/host_clock.sv", "model/model_bench.sv"]
CHOP_HZ = 20e3
MODULATOR_HZ = 20.48e6 / 4

OTA_FIGURES = ["c_in", "c_ptat", "c_c", "c_f", "c_s", "c_i", "c_d",
               "ota_offset", "a_dc", "a_20k", "share", "ota_density", "x2_cm"]
REF_FIGURES = ["vbeh", "vbel", "vctp", "vctn", "ref_density"]

# Differential swing of ota1 and ota2 outputs, each 0.35 V from its rail.
# An estimate, not fitted: it only acts in overload.
HEADROOM = 0.7


def figures(text, names):
    """Values of the 'name = number' lines of a log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{name} = {field} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def strobe_decisions(time, inp, inn, out, strobe, vdd, settle=2):
    """INP - INN just before each strobe, and the decision that the strobe made.

    Each decision is read just before the next strobe. The first decisions
    after power-up are dropped while the latch leaves its initial state."""
    time = np.asarray(time, dtype=float)
    half = vdd / 2
    strobe = np.asarray(strobe, dtype=float)
    for name, wave in (("time", time), ("INP", inp), ("INN", inn), ("OUT", out), ("STROBE", strobe)):
        if not np.all(np.isfinite(np.asarray(wave, dtype=float))):
            raise ValueError(f"{name} has a value that is not finite")
    rising = np.nonzero((strobe[:-1] <= half) & (strobe[1:] > half))[0] + 1
    if rising.size < settle + 3:
        raise ValueError(f"only {rising.size} strobes")
    starts = time[rising]
    difference = np.interp(starts - 2e-9, time, np.asarray(inp) - np.asarray(inn))[settle:-1]
    decisions = (np.interp(starts - 2e-9, time, np.asarray(out, dtype=float)) > half)[settle + 1:]
    return difference, decisions


def comparator_offset(time, inp, inn, out, strobe, vdd, settle=2):
    """Threshold and inverted band of the comparator, in INP - INN, from decisions on a rising ramp.

    The threshold is placed after as many ramp steps as there are 0
    decisions. The band is the largest distance from the threshold at which
    the comparator decided against the input."""
    difference, decisions = strobe_decisions(time, inp, inn, out, strobe, vdd, settle)
    if np.any(np.diff(difference) <= 0):
        raise ValueError("the input does not rise from strobe to strobe")
    if decisions[0] or not decisions[-1]:
        raise ValueError("the ramp does not reach a correct decision at both ends")
    zeros = int(np.count_nonzero(~decisions))
    threshold = float((difference[zeros - 1] + difference[zeros]) / 2)
    wrong = decisions != (difference > threshold)
    band = float(np.max(np.abs(difference[wrong] - threshold))) if np.any(wrong) else 0.0
    if band >= min(threshold - difference[0], difference[-1] - threshold):
        raise ValueError("the inverted band reaches the end of the ramp")
    return threshold, band


def inverted_input(time, inp, inn, out, strobe, vdd, margin=1e-3, settle=2):
    """Widest INP - INN beyond +-margin that the comparator decided against its sign, 0 when none.

    The ramp must reach beyond twice the margin on both sides, so that
    decisions of either sign are judged."""
    difference, decisions = strobe_decisions(time, inp, inn, out, strobe, vdd, settle)
    if difference.max() < 2 * margin or difference.min() > -2 * margin:
        raise ValueError(f"the input spans {difference.min() * 1e3:.3g} to {difference.max() * 1e3:.3g} mV, "
                         f"not beyond +-{2 * margin * 1e3:.3g} mV")
    judged = np.abs(difference) > margin
    wrong = judged & (decisions != (difference > 0))
    return float(np.max(np.abs(difference[wrong]))) if np.any(wrong) else 0.0


def fit(ota, ref, cmp_offset, vdd):
    """Model parameters from the block runs at one corner.

    ota1 onto C_INT is A0 / (1 + j w tau), so its gain near DC and at the
    chopping frequency give tau and the unity-gain frequency A0 / tau."""
    ratio = ota["a_dc"] / ota["a_20k"]
    if ratio <= 1:
        raise ValueError(f"ota1's gain at 20 kHz ({ota['a_20k']:.4g}) is not below its DC gain ({ota['a_dc']:.4g})")
    tau = math.sqrt(ratio ** 2 - 1) / (2 * math.pi * CHOP_HZ)
    for name in ("c_in", "c_ptat", "c_i", "c_s"):
        if ota[name] <= 0:
            raise ValueError(f"{name} must be positive")
    if not 0 < ota["share"] < 1:
        raise ValueError(f"the input share {ota['share']:.4g} is outside 0 to 1")
    return {
        "vbeh": ref["vbeh"], "vbel": ref["vbel"], "vctp": ref["vctp"], "vctn": ref["vctn"],
        "c_in": ota["c_in"], "c_ptat": ota["c_ptat"], "c_c": ota["c_c"], "c_f": ota["c_f"],
        "share": ota["share"],
        "w_unity": ota["a_dc"] / tau, "tau": tau, "ota_offset": ota["ota_offset"],
        "k2": ota["c_s"] / ota["c_i"], "k_dac": 2 * ota["c_d"] * vdd / ota["c_i"],
        "cmp_offset": cmp_offset,
        "x1_limit": vdd - HEADROOM, "x2_limit": vdd - HEADROOM,
        "ota_density": ota["ota_density"], "ref_density": ref["ref_density"],
    }


def v_ref(params):
    """Full scale of the cdac from the fitted nodes and capacitors."""
    return (params["c_ptat"] * (params["vbeh"] - params["vbel"])
            - params["c_c"] * params["vctp"] - params["c_f"] * params["vctn"]) / params["c_in"]


def compile_model(folder):
    """Build the Icarus image of the macro model."""
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, path) for path in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", image, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, params, folder, name, v_s, cycles, seed=1, extra=None):
    """Run the model and return its bitstream as 0 and 1."""
    bits = os.path.join(folder, f"{name}.txt")
    arguments = [f"+{key}={value:.12g}" for key, value in params.items()]
    arguments += [f"+v_s={v_s:.12g}", f"+cycles={cycles}", f"+seed={seed}", f"+bits={bits}"]
    arguments += [f"+{key}={value}" for key, value in (extra or {}).items()]
    result = subprocess.run(["vvp", "-n", image, *arguments], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "bits written" not in result.stdout:
        raise ValueError(f"the model run {name} failed, see {name}.log")
    data = read_bits(bits)
    if data.size != cycles:
        raise ValueError(f"{bits}: {data.size} bits where {cycles} are expected")
    return data


def replay(image, params, folder, name, v_s, bits):
    """Run the noise-free model on recorded decisions with its loop open.

    Returns x1 at the end of phi1 and x2 at the strobe in each cycle whose
    DOUT the record holds. The first decision after release is the first bit
    that the host reads, one cycle later, so the model runs one cycle past
    the record and its own DOUT must repeat the record."""
    record = np.asarray(bits)
    if record.ndim != 1 or record.size == 0 or not np.all((record == 0) | (record == 1)):
        raise ValueError("the record must be a non-empty string of 0 and 1")
    decisions = os.path.join(folder, f"{name}_record.txt")
    states = os.path.join(folder, f"{name}_states.txt")
    with open(decisions, "w") as handle:
        handle.write("".join(f"{int(bit)}\n" for bit in record))
    quiet = dict(params, ota_density=0.0, ref_density=0.0)
    played = run_model(image, quiet, folder, name, v_s, record.size + 1,
                       extra={"replay": decisions, "states": states})
    if not np.array_equal(played[:record.size], record.astype(played.dtype)):
        first = int(np.argmax(played[:record.size] != record))
        raise ValueError(f"the replayed DOUT leaves the record at cycle {first}")

    # one line a cycle from release, the first before READY
    table = np.loadtxt(states, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < record.size + 1:
        raise ValueError(f"{states}: {table.shape[0]} cycles where {record.size + 1} are expected")
    return table[1:record.size + 1, 0], table[1:record.size + 1, 1]


def read_bits(path):
    """Bits of a model run, one 0 or 1 a line."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: no bits")
    bad = [line for line in lines if line not in ("0", "1")]
    if bad:
        raise ValueError(f"{path}: {bad[0]!r} is not a bit")
    return np.array([int(line) for line in lines], dtype=np.int8)


def bit_mean(bits):
    """Bitstream mean with 1 as +1 and 0 as -1."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    return float(np.mean(2.0 * bits - 1.0))
