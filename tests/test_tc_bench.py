"""tc bench helpers"""

import pytest

from benches.tc import cdac_caps, code_levels


def test_cdac_caps_read_from_cell():
    print("reading the cdac capacitors")
    c_in, c_c, c_f = cdac_caps("cells/cdac.sp")
    assert c_in == pytest.approx(2000, rel=0.01)
    assert c_c == pytest.approx(200, rel=0.01)
    assert c_f == pytest.approx(50, rel=0.01)


def test_cdac_caps_missing_capacitor(tmp_path):
    print("checking that a cell without C_F fails")
    cell = tmp_path / "cdac.sp"
    cell.write_text(
        "xcinp BINP SP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47\n"
        "xccp BCTP SP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
    )
    with pytest.raises(ValueError):
        cdac_caps(str(cell))


def test_cdac_caps_garbled_size(tmp_path):
    print("checking that a capacitor without a length fails")
    cell = tmp_path / "cdac.sp"
    cell.write_text(
        "xcinp BINP SP sky130_fd_pr__cap_mim_m3_1 w=31.47\n"
        "xccp BCTP SP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
        "xcfp BFTP SP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85\n"
    )
    with pytest.raises(ValueError):
        cdac_caps(str(cell))


def test_code_levels_split_coarse_and_fine():
    print("checking the trim pin levels of two codes")
    levels = code_levels(8 * 9 + 6, 1.8)
    assert [levels[f"vtc{bit}"] for bit in range(4)] == [1.8, 0.0, 0.0, 1.8]
    assert [levels[f"vtf{bit}"] for bit in range(3)] == [0.0, 1.8, 1.8]
    swapped = code_levels(8 * 6 + 1, 1.8)
    assert [swapped[f"vtc{bit}"] for bit in range(4)] == [0.0, 1.8, 1.8, 0.0]
    assert [swapped[f"vtf{bit}"] for bit in range(3)] == [1.8, 0.0, 0.0]
