"""Bitstream mean and reference of the whole-macro run"""

import math
import re

import numpy as np

from ricochet import measure, sinc3, wrdata

SLOT = 48.828125e-9
COLUMNS = ["v(dout)", "v(dstb)", "v(ready)", "v(vsp)", "v(vsn)",
           "v(xdut.vbeh)", "v(xdut.vbel)", "v(xdut.vctp)", "v(xdut.vctn)", "v(xdut.tap1)"]
STATE_COLUMNS = ["v(xdut.phi1)", "v(xdut.xmod.x1p)", "v(xdut.xmod.x1n)", "v(xdut.xmod.x2p)", "v(xdut.xmod.x2n)"]


def read_table(path):
    """Read a wrdata file with one time column and named vector columns."""
    header, data = wrdata.read(path, names=True)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return {name: data[:, header.index(name)] for name in header}


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, interpolated."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, wave, threshold):
    """Times at which wave crosses threshold downwards, interpolated."""
    return rising_edges(time, -np.asarray(wave), -threshold)


def cycle_strobes(table, vdd, cycles=256):
    """DSTB rising edges of the first cycles after READY rises, and the end of the last cycle."""
    time = table["time"]
    half = vdd / 2
    ready = rising_edges(time, table["v(ready)"], half)
    if ready.size == 0:
        raise ValueError("READY never rises")
    strobes = rising_edges(time, table["v(dstb)"], half)
    strobes = strobes[strobes > ready[0]]
    if strobes.size < cycles:
        raise ValueError(f"only {strobes.size} DSTB pulses after READY, {cycles} needed")
    strobes = strobes[:cycles]
    end = strobes[-1] + 3 * SLOT
    if end > time[-1]:
        raise ValueError("the run ends before the last cycle does")

    # a burst cut short by EN must not be mixed with the next one
    drops = falling_edges(time, table["v(ready)"], half)
    drops = drops[drops > ready[0]]
    if drops.size and drops[0] < end:
        raise ValueError(f"READY falls at {drops[0] * 1e6:.3f} us, inside the {cycles}-cycle window "
                         f"from {ready[0] * 1e6:.3f} to {end * 1e6:.3f} us")
    return strobes, end


def analyse(table, vdd, caps, cycles=256):
    """Bitstream mean, V_S and V_REF over the first cycles after READY rises.

    DOUT is read in the middle of slot s1, while DSTB is high, and the
    reference nodes in the middle of slot s3, long after the DAC step of s0.
    Sampling later runs into the next DAC step at ss_cold, where DSTB comes
    some 10 ns behind the clock."""
    time = table["time"]
    half = vdd / 2
    strobes, end = cycle_strobes(table, vdd, cycles)

    def sample(name, times):
        return np.interp(times, time, table[name])

    bits = dout_bits(table, strobes, vdd)
    late = strobes + 2.5 * SLOT
    zero = sample("v(xdut.tap1)", late)
    vref = measure.vref(sample("v(xdut.vbeh)", late), sample("v(xdut.vbel)", late),
                        sample("v(xdut.vctp)", late) - zero, sample("v(xdut.vctn)", late) - zero,
                        caps["c_in"], caps["c_c"], caps["c_f"])
    window = (time >= strobes[0] - SLOT) & (time <= end)
    vs = np.mean(table["v(vsp)"][window] - table["v(vsn)"][window])
    v_ref = float(np.mean(vref))
    mean = float(np.mean(np.where(bits, 1.0, -1.0)))
    return {"bit_mean": mean, "v_s_mv": vs * 1e3, "v_ref_mv": v_ref * 1e3,
            "mean_error": mean - vs / v_ref, "weighted_gain": weighted_gain(bits, vs / v_ref, cycles)}


def weighted_gain(bits, ratio, span=sinc3.RATIO):
    """Sinc3-weighted mean of span bits over V_S/V_REF."""
    if not math.isfinite(ratio) or abs(ratio) < 1e-3:
        raise ValueError(f"V_S/V_REF = {ratio:.4g} is too small to give a gain")
    return sinc3.weighted_mean(bits, span) / ratio


def dout_bits(table, strobes, vdd):
    """DOUT in the middle of s1 of each cycle, 1 for high."""
    return (np.interp(strobes + 0.5 * SLOT, table["time"], table["v(dout)"]) > vdd / 2).astype(np.int8)


def read_bits(table, vdd, cycles=256):
    """DOUT of the first cycles after READY, read in the middle of s1."""
    strobes, _ = cycle_strobes(table, vdd, cycles)
    return dout_bits(table, strobes, vdd)


def cycle_states(table, vdd, cycles=256):
    """x1 where phi1 falls and x2 in the middle of s3, in each of the first cycles after READY.

    phi1 is the driver's output at int2's switches, so its falling edge is
    the moment int2 holds x1, a few ns after the clock edge that ends s1."""
    missing = [name for name in STATE_COLUMNS if name not in table]
    if missing:
        raise ValueError(f"the table holds no {', '.join(missing)}")
    time = table["time"]
    strobes, _ = cycle_strobes(table, vdd, cycles)
    falls = falling_edges(time, table["v(xdut.phi1)"], vdd / 2)

    # the first phi1 fall after each DSTB rise, within two slots
    index = np.searchsorted(falls, strobes)
    if np.any(index >= falls.size):
        raise ValueError("phi1 does not fall after the last DSTB pulse")
    ends = falls[index]
    late = ends - strobes
    if np.any(late > 2 * SLOT):
        cycle = int(np.argmax(late > 2 * SLOT))
        raise ValueError(f"phi1 falls {late[cycle] * 1e9:.1f} ns after DSTB rises in cycle {cycle}")

    def differential(plus, minus, times):
        return np.interp(times, time, table[plus] - table[minus])

    x1 = differential("v(xdut.xmod.x1p)", "v(xdut.xmod.x1n)", ends)
    x2 = differential("v(xdut.xmod.x2p)", "v(xdut.xmod.x2n)", strobes + 2.5 * SLOT)
    return x1, x2


def windows(bits, span=sinc3.RATIO):
    """Plain and sinc3-weighted means of the disjoint span-bit windows of a long record."""
    data = np.asarray(bits)
    if data.ndim != 1 or data.size < span or data.size % span:
        raise ValueError(f"{data.size} bits are not a whole number of {span}-bit windows")
    rows = data.reshape(-1, span)
    weighted = np.array([sinc3.weighted_mean(row, span) for row in rows])
    return np.mean(2.0 * rows - 1, axis=1), weighted


def read_caps(log_path):
    """Capacitor values that the deck printed into its log."""
    caps = {}
    with open(log_path) as handle:
        for line in handle:
            found = re.match(r"\s*(c_in|c_c|c_f)_f\s*=\s*(\S+)", line)
            if found:
                caps[found.group(1)] = float(found.group(2))
    missing = {"c_in", "c_c", "c_f"} - set(caps)
    if missing:
        raise ValueError(f"{log_path}: capacitor values missing: {sorted(missing)}")
    return caps


def deck_figures(text, required):
    """Every 'name = number' line of the deck's output, in order; the required names must appear exactly once."""
    found = []
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            if name in required:
                raise ValueError(f"{name} = {field} is not a number") from None
            continue
        if not math.isfinite(value):
            raise ValueError(f"{name} = {field} is not finite")
        found.append((name, value))

    # each required figure once
    names = [name for name, _ in found]
    missing = [name for name in required if name not in names]
    if missing:
        raise ValueError(f"the deck printed no value for {', '.join(missing)}")
    twice = [name for name in required if names.count(name) > 1]
    if twice:
        raise ValueError(f"the deck printed {', '.join(twice)} more than once")
    return found


def model_gap(model_mean, result):
    """Model against transistor bitstream mean at the same input."""
    transistor_mean = result["bit_mean"]
    return {"model_mean": model_mean, "transistor_mean": transistor_mean,
            "mean_gap": model_mean - transistor_mean}

