"""tc bench helpers"""

import pytest

import numpy as np

from benches import tc
from benches.tc import code_columns, code_levels, core_spread, read_caps, runs_for_code, setting_code


def test_read_caps_from_deck_output():
    print("reading the cdac capacitors printed by the deck")
    log = "c_in_f = 2.0002e-12\nc_c_f = 4.0010e-13\nc_f_f = 5.0004e-14\n"
    c_in, c_c, c_f = read_caps(log)
    assert c_in == pytest.approx(2.0002e-12)
    assert c_c == pytest.approx(4.001e-13)
    assert c_f == pytest.approx(5.0004e-14)


def test_read_caps_missing_value():
    print("checking that a log without C_F fails")
    with pytest.raises(ValueError):
        read_caps("c_in_f = 2e-12\nc_c_f = 4e-13\n")


def test_read_caps_garbled_value():
    print("checking that a garbled or zero capacitance fails")
    with pytest.raises(ValueError):
        read_caps("c_in_f = 2e-12\nc_c_f = x\nc_f_f = 5e-14\n")
    with pytest.raises(ValueError):
        read_caps("c_in_f = 0\nc_c_f = 4e-13\nc_f_f = 5e-14\n")


def test_code_levels_split_coarse_and_fine():
    print("checking the trim pin levels of two codes")
    levels = code_levels(8 * 9 + 6, 1.8)
    assert [levels[f"vtc{bit}"] for bit in range(4)] == [1.8, 0.0, 0.0, 1.8]
    assert [levels[f"vtf{bit}"] for bit in range(3)] == [0.0, 1.8, 1.8]
    swapped = code_levels(8 * 6 + 1, 1.8)
    assert [swapped[f"vtc{bit}"] for bit in range(4)] == [0.0, 1.8, 1.8, 0.0]
    assert [swapped[f"vtf{bit}"] for bit in range(3)] == [1.8, 0.0, 0.0]


def test_select_settings_cover_every_tap():
    print("checking that the 16 runs hold every coarse and every fine tap")
    settings = [divmod(setting_code(run), 8) for run in range(16)]
    assert [coarse for coarse, _ in settings] == list(range(16))
    for fine in range(8):
        assert settings[fine][1] == fine
    assert runs_for_code(8 * 9 + 6) == (9, 6)
    assert runs_for_code(8 * 6 + 1) == (6, 1)


def test_runs_for_code_outside_range():
    print("checking that a code outside 0 to 127 fails")
    with pytest.raises(ValueError):
        runs_for_code(128)
    with pytest.raises(ValueError):
        runs_for_code(-1)


def test_code_columns_take_vctn_from_fine_run():
    print("checking that a code takes VCTN from its fine run and the rest from its coarse run")
    temps = np.array([-40.0, 125.0])
    coarse = np.column_stack([temps, [0.4, 0.3], [0.35, 0.25], [0.06, 0.05], [0.011, 0.012]])
    fine = np.column_stack([temps, [0.4, 0.3], [0.35, 0.25], [0.07, 0.08], [0.021, 0.022]])
    columns = code_columns(coarse, fine)
    assert columns[:, 3].tolist() == [0.06, 0.05]
    assert columns[:, 4].tolist() == [0.021, 0.022]
    assert code_columns(fine, coarse)[:, 4].tolist() == [0.011, 0.012]


def test_code_columns_unequal_runs_fail():
    print("checking that runs at other temperatures or lengths fail")
    a = np.zeros((2, 5))
    b = np.zeros((2, 5))
    b[1, 0] = 1.0
    with pytest.raises(ValueError):
        code_columns(a, b)
    with pytest.raises(ValueError):
        code_columns(a, np.zeros((3, 5)))


def test_core_spread_either_order():
    print("checking the spread of VBEH and VBEL over runs in both orders")
    base = np.column_stack([[-40.0, 125.0], [0.4, 0.3], [0.35, 0.25], [0.06, 0.05], [0.01, 0.02]])
    moved = base.copy()
    moved[1, 2] += 3e-6
    assert core_spread([base, moved]) == pytest.approx(3e-6)
    assert core_spread([moved, base]) == pytest.approx(3e-6)
    assert core_spread([base, base]) == 0.0


def test_sweep_spans_the_copper_range():
    print("checking that the sweep has a point at -40 C and at 125 C and a valid batch code")
    temps = tc.TEMP_START + tc.TEMP_STEP * np.arange(tc.TEMP_POINTS)
    assert temps[0] == -40.0
    assert temps[-1] == 125.0
    assert 0 <= tc.BATCH_CODE < tc.CODES
