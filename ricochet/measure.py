"""Reference and settling measurements"""

import numpy as np


def _array(name, values):
    data = np.asarray(values, dtype=float)
    if data.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name} holds a value that is not finite")
    return data


def trim_taps(code):
    """Divider taps (0 is VSS) that VCTP and VCTN take for a 7-bit lambda code, coarse in the top four bits."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"the trim code {code!r} is not an integer")
    if not 0 <= code < 128:
        raise ValueError(f"the trim code {code} is outside 0 to 127")
    coarse, fine = divmod(int(code), 8)
    return 15 - coarse, 7 - fine


def vref(vbeh, vbel, vctp, vctn, c_in, c_c, c_f):
    """Full scale of the cdac: 2 (VBEH - VBEL) - (C_C VCTP + C_F VCTN) / C_IN.

    VCTP and VCTN are taken against VCTZ (tap 1), the level that the CTAT
    plates return to. The CTAT caps take their taps while C_PTAT sits on
    VBEL, so the CTAT term is subtracted at every trim code."""
    if c_in <= 0 or c_c < 0 or c_f < 0:
        raise ValueError("capacitor values must be positive")
    high = _array("vbeh", vbeh)
    low = _array("vbel", vbel)
    coarse = _array("vctp", vctp)
    fine = _array("vctn", vctn)
    result = 2.0 * (high - low) - (c_c * coarse + c_f * fine) / c_in
    return float(result) if result.ndim == 0 else result


def tc_line(temps, values, reference):
    """Slope of a least-squares line over temperature, over a simulated reference value, in %/C."""
    t = _array("temps", temps)
    v = _array("values", values)
    if t.shape != v.shape:
        raise ValueError("temps and values differ in length")
    if t.size < 3:
        raise ValueError("a line fit needs at least three points")
    if np.ptp(t) <= 0:
        raise ValueError("temperatures must span a range")
    if not np.isfinite(reference) or reference == 0:
        raise ValueError("the reference value must be finite and not zero")
    slope, _ = np.polyfit(t, v, 1)
    return float(100.0 * slope / reference)


# copper shunt
COPPER_TC = 0.00393
COPPER_T0 = 20.0
COPPER_TRIM_TEMP = 25.0


def copper_error(temps, values, reference):
    """Largest deviation of (V_REF(T) / V_REF(25 C)) / (R_Cu(T) / R_Cu(25 C)) from 1, in %.

    reference is the simulated V_REF at 25 C, the gain trim point, and not
    a value read off the sweep."""
    t = _array("temps", temps)
    v = _array("values", values)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("temps and values differ in length")
    if t.size < 2:
        raise ValueError("the copper error needs at least two temperatures")
    if reference is None:
        raise ValueError("no V_REF at 25 C was given")
    reference = float(reference)
    if not np.isfinite(reference) or reference == 0:
        raise ValueError("V_REF at 25 C must be finite and not zero")
    copper = (1 + COPPER_TC * (t - COPPER_T0)) / (1 + COPPER_TC * (COPPER_TRIM_TEMP - COPPER_T0))
    deviation = v / reference / copper - 1
    return float(100.0 * np.max(np.abs(deviation)))


def best_code(errors):
    """Code with the lowest error and that error; the lower code wins a tie."""
    values = _array("errors", errors)
    if values.ndim != 1:
        raise ValueError("errors must be one value a code")
    code = int(np.argmin(values))
    return code, float(values[code])


def tc_gap(tcs, low, high):
    """Largest step between neighbouring sorted TC values (%/C) over [low, high], in ppm/C.

    The range ends count as neighbours, so a code set that stops short of
    either end shows the missing span as a gap."""
    values = np.sort(_array("tcs", tcs))
    if low >= high:
        raise ValueError("the range is empty")
    inside = values[(values >= low) & (values <= high)]
    points = np.concatenate(([low], inside, [high]))
    return float(np.max(np.diff(points)) * 1e4)


def settling_time(t, y, final, tol_abs, t0=0.0):
    """Time after t0 at which y last enters final +- tol_abs and stays there."""
    time = _array("t", t)
    wave = _array("y", y)
    if time.shape != wave.shape:
        raise ValueError("t and y differ in length")
    if tol_abs <= 0:
        raise ValueError("the tolerance must be positive")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    after = time >= t0
    if not np.any(after):
        raise ValueError("no sample after t0")
    outside = after & (np.abs(wave - final) > tol_abs)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == time.size - 1:
        raise ValueError("the waveform has not settled by its end")
    return float(time[last + 1] - t0)
