"""Bitstream mean of the whole-macro run"""

import numpy as np
import pytest

from ricochet import sinc3, whole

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
            "v(xdut.vctp)": 0.25 * ones, "v(xdut.vctn)": 0.15 * ones, "v(xdut.tap1)": 0.05 * ones}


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


DECK_OUTPUT = """Circuit: whole macro, +20 mV, 256 cycles
No. of Data Rows : 62501
c_in_f = 2.0013e-12
t_en                =  5.010000e-07
t_ready             =  1.174270e-05
i_mean              =  -4.871000e-04 from=  1.174270e-05 to=  6.174270e-05
t_wake_ready_us = 11.2417
i_active_ua = 487.1
gap_dac_rise_ns = 1.52
gap_dac_fall_ns = 1.61
gap_ch_rise_ns = -0.8
Note: Simulation executed from .control section
"""
REQUIRED = ["t_wake_ready_us", "i_active_ua", "gap_dac_rise_ns", "gap_dac_fall_ns", "gap_ch_rise_ns"]


def test_deck_figures_in_order():
    print("reading the figures of a whole-deck log")
    found = whole.deck_figures(DECK_OUTPUT, REQUIRED)
    assert [name for name, _ in found] == ["c_in_f", "t_en", "t_ready", "i_mean"] + REQUIRED
    values = dict(found)
    assert values["i_mean"] == pytest.approx(-4.871e-4)
    assert values["i_active_ua"] == pytest.approx(487.1)
    assert values["gap_ch_rise_ns"] == pytest.approx(-0.8)
    assert values["t_wake_ready_us"] == pytest.approx(11.2417)


@pytest.mark.parametrize("old, new", [
    ("i_active_ua = 487.1\n", ""),
    ("i_active_ua = 487.1\n", "i_active_ua = 487.1\ni_active_ua = 490.0\n"),
    ("i_active_ua = 487.1", "i_active_ua = 4x7.1"),
    ("gap_dac_rise_ns = 1.52", "gap_dac_rise_ns = nan"),
    ("t_ready             =  1.174270e-05", "t_ready = inf"),
])
def test_deck_figures_missing_or_garbled_fail(old, new):
    print(f"replacing {old.strip()!r} with {new.strip()!r}")
    with pytest.raises(ValueError):
        whole.deck_figures(DECK_OUTPUT.replace(old, new), REQUIRED)


def test_model_gap_is_model_minus_transistors():
    print("model 0.1406 against a transistor mean of 0.1328")
    gap = whole.model_gap(0.140625, {"bit_mean": 0.1328125})
    assert gap["model_mean"] == 0.140625
    assert gap["transistor_mean"] == 0.1328125
    assert gap["mean_gap"] == pytest.approx(0.0078125, abs=1e-12)


def second_order(u, cycles=256, gain=1.0):
    """Bitstream of an ideal second-order loop with one cycle of delay, from rest."""
    x1 = x2 = 0.0
    feedback = 1.0
    bits = []
    for _ in range(cycles):
        x1 += gain * u - feedback
        x2 += x1 - feedback
        feedback = 1.0 if x2 > 0 else -1.0
        bits.append(feedback > 0)
    return np.array(bits)


@pytest.mark.parametrize("u", [0.19, -0.2])
def test_weighted_gain_of_an_ideal_loop(u):
    print(f"ideal loop at {u}, 256 cycles")
    bits = second_order(u)
    assert whole.weighted_gain(bits, u) == pytest.approx(1.0, abs=1e-3)

    # the plain mean is a step of 2/256 coarse
    assert abs(np.mean(2.0 * bits - 1) / u - 1) > 5e-3


def test_weighted_gain_recovers_a_short_loop():
    print("loop gain 0.98 at 0.19")
    assert whole.weighted_gain(second_order(0.19, gain=0.98), 0.19) == pytest.approx(0.98, abs=1e-3)
    assert whole.weighted_gain(second_order(0.19, gain=0.98), 0.19 * 0.98) == pytest.approx(1.0, abs=1e-3)


def test_weighted_gain_from_the_deck_waveforms():
    bits = second_order(0.02 / VREF, cycles=300)
    result = whole.analyse(synthetic(bits), 1.8, CAPS)
    print(f"weighted gain {result['weighted_gain']:.5f} through the waveform table")
    assert result["weighted_gain"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("bits", [np.ones(255, dtype=bool), np.ones(257, dtype=bool),
                                  np.r_[np.ones(255), 2.0], np.array([])])
def test_weighted_gain_of_a_bad_record_fails(bits):
    with pytest.raises(ValueError):
        sinc3.weighted_mean(bits)


def test_weighted_gain_at_no_input_fails():
    with pytest.raises(ValueError):
        whole.weighted_gain(second_order(0.19), 0.0)


def test_weighted_gain_of_a_truncated_record_fails():
    print("253 bits, which a 3 L - 2 window would also fit")
    with pytest.raises(ValueError):
        whole.weighted_gain(second_order(0.19, cycles=253), 0.19)


def test_disjoint_windows_of_a_long_record():
    print("four windows of an ideal loop at 0.19, then a pattern of 3 in 4")
    bits = second_order(0.19, cycles=1024)
    plain, weighted = whole.windows(bits)
    assert plain.size == weighted.size == 4
    assert np.all(np.abs(weighted / 0.19 - 1) < 2e-3)
    assert np.all(np.abs(plain - 0.19) <= 3 * 2 / 256)
    plain, weighted = whole.windows(np.tile([1, 1, 1, 0], 128))
    assert plain.tolist() == [0.5, 0.5]
    for bad in (bits[:-1], bits[:100]):
        with pytest.raises(ValueError):
            whole.windows(bad)
