"""tc bench helpers"""

import pytest

from benches.tc import code_levels, read_caps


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
