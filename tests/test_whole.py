"""Bitstream mean of the whole-macro run"""

import numpy as np
import pytest

from ricochet import whole

CAPS = {"c_in": 2e-12, "c_c": 200e-15, "c_f": 50e-15}
VREF = 2 * (0.40 - 0.35) - (200e-15 * 0.20 + 50e-15 * 0.10) / 2e-12


def synthetic(bits, vs=0.02, cycles_before=5, vdd=1.8, extra=4):
    """A waveform table with one DOUT value a cycle and DSTB high in slot s1."""
    slot = whole.SLOT
    step = slot / 20
    total = (cycles_before + len(bits) + extra) * 4 * slot
    time = np.arange(0, total, step)
    cycle = (time // (4 * slot)).astype(int)
    position = (time % (4 * slot)) / slot
    ready = np.where(cycle >= cycles_before, vdd, 0.0)
    dstb = np.where((position >= 1) & (position < 2) & (cycle >= cycles_before), vdd, 0.0)
    index = np.clip(cycle - cycles_before, 0, len(bits) - 1)
    dout = np.where(np.asarray(bits)[index] & (cycle >= cycles_before), vdd, 0.0)
    ones = np.ones_like(time)
    return {"time": time, "v(dout)": dout, "v(dstb)": dstb, "v(ready)": ready,
            "v(vsp)": 0.1 + vs / 2 * ones, "v(vsn)": 0.1 - vs / 2 * ones,
            "v(xdut.vbeh)": 0.40 * ones, "v(xdut.vbel)": 0.35 * ones,
            "v(xdut.vctp)": 0.20 * ones, "v(xdut.vctn)": 0.10 * ones}


def test_known_mean_and_error():
    bits = np.array([1, 1, 1, 0] * 64, dtype=bool)
    result = whole.analyse(synthetic(bits), 1.8, CAPS)
    assert result["bit_mean"] == pytest.approx(0.5)
    assert result["v_ref_mv"] == pytest.approx(VREF * 1e3, rel=1e-6)
    assert result["mean_error"] == pytest.approx(0.5 - 0.02 / VREF, abs=1e-6)


def test_sign_of_input():
    bits = np.array([1, 0, 0, 0] * 64, dtype=bool)
    result = whole.analyse(synthetic(bits, vs=-0.02), 1.8, CAPS)
    assert result["bit_mean"] == pytest.approx(-0.5)
    assert result["mean_error"] == pytest.approx(-0.5 + 0.02 / VREF, abs=1e-6)


def test_counts_exactly_256_cycles():
    bits = np.array([1] * 256 + [0] * 40, dtype=bool)
    result = whole.analyse(synthetic(bits), 1.8, CAPS)
    assert result["bit_mean"] == pytest.approx(1.0)


def test_short_run_fails():
    bits = np.array([1, 0] * 100, dtype=bool)
    with pytest.raises(ValueError):
        whole.analyse(synthetic(bits, extra=0), 1.8, CAPS)


def test_garbled_and_missing_files_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(dout)\n0 1 2\n")
    with pytest.raises(ValueError):
        whole.read_table(bad)
    with pytest.raises(OSError):
        whole.read_table(tmp_path / "none.txt")
    log = tmp_path / "run.log"
    log.write_text("c_in_f = 2e-12\n")
    with pytest.raises(ValueError):
        whole.read_caps(log)


def test_reference_sampled_clear_of_the_dac_step():
    bits = np.array([1, 1, 1, 0] * 64, dtype=bool)
    table = synthetic(bits)
    slot = whole.SLOT
    time = table["time"]

    # delay DSTB by 10 ns as the drivers do at ss_cold
    shift = int(round(10e-9 / (slot / 20)))
    table["v(dstb)"] = np.concatenate((np.zeros(shift), table["v(dstb)"][:-shift]))

    # disturb the reference for 15 ns after every cycle start
    position = (time % (4 * slot))
    kicked = position < 15e-9
    table["v(xdut.vbeh)"] = np.where(kicked, 0.30, table["v(xdut.vbeh)"])
    result = whole.analyse(table, 1.8, CAPS)
    assert result["v_ref_mv"] == pytest.approx(VREF * 1e3, rel=1e-6)


def burst_cut_short(bits, low_from, low_to):
    """READY and DSTB low from cycle low_from to low_to, as when EN falls and rises again."""
    table = synthetic(bits)
    cycle = (table["time"] // (4 * whole.SLOT)).astype(int) - 5
    gap = (cycle >= low_from) & (cycle < low_to)
    table["v(ready)"] = np.where(gap, 0.0, table["v(ready)"])
    table["v(dstb)"] = np.where(gap, 0.0, table["v(dstb)"])
    return table


def test_ready_falling_inside_the_window_fails():
    bits = np.array([1, 1, 1, 0] * 80, dtype=bool)
    with pytest.raises(ValueError, match="READY falls"):
        whole.analyse(burst_cut_short(bits, 69, 79), 1.8, CAPS)


def test_ready_falling_after_the_window_passes():
    bits = np.array([1, 1, 1, 0] * 70, dtype=bool)
    result = whole.analyse(burst_cut_short(bits, 262, 270), 1.8, CAPS)
    assert result["bit_mean"] == pytest.approx(0.5)
