"""Sequencer power-up measurement"""

import numpy as np
import pytest

from ricochet.powerup import analyse, flop_outputs

NETLIST = """* gate netlist
.subckt ricochet_seq VDDL VSS CLKG ARSTN LSTB
x1 CLKG n5 ARSTN VSS VSS VDDL VDDL LSTB sky130_fd_sc_hd__dfrtp_1
x2 CLKG n6 ARSTN VSS VSS VDDL VDDL n7 sky130_fd_sc_hd__dfrtp_1
x3 n7 n8 VSS VSS VDDL VDDL n6 sky130_fd_sc_hd__inv_1
.ends
"""


def pulses(time, rises, width=48.8e-9, vdd=1.8):
    wave = np.zeros_like(time)
    for start in rises:
        wave[(time >= start) & (time < start + width)] = vdd
    return wave


def waveforms(strobe_rises, set_flop=False, rail=1.8):
    time = np.arange(0, 2e-6, 0.5e-9)
    waves = {
        "v(vdd)": np.full_like(time, 1.8),
        "v(en)": np.where(time >= 0.3e-6, 1.8, 0.0),
        "v(arstn)": np.where(time >= 0.34e-6, 1.8, 0.0),
        "v(vddl)": np.where(time >= 0.31e-6, rail, 0.0),
        "v(lstb)": pulses(time, strobe_rises),
        "v(xseq.n7)": np.where(time >= 0.32e-6, 1.8 if set_flop else 0.0, 0.0),
    }
    return time, waves


def test_flop_outputs_ports_and_inner_nets():
    print("reading the flop outputs of a small gate netlist")
    assert flop_outputs(NETLIST) == ["v(lstb)", "v(xseq.n7)"]


def test_flop_outputs_other_storage_cell():
    print("checking that a flop of another kind fails")
    with pytest.raises(ValueError):
        flop_outputs(NETLIST.replace("n6 sky130_fd_sc_hd__dfrtp_1", "n6 sky130_fd_sc_hd__dfstp_1")
                     .replace("VDDL VDDL n7 sky130_fd_sc_hd__dfrtp_1", "VDDL VDDL n7 sky130_fd_sc_hd__dfstp_1"))


def test_flop_outputs_missing():
    print("checking that a netlist without flops or without a subcircuit fails")
    with pytest.raises(ValueError):
        flop_outputs(".subckt a X\nx1 X Y inv\n.ends\n")
    with pytest.raises(ValueError):
        flop_outputs("x1 CLKG n5 ARSTN VSS VSS VDDL VDDL Q sky130_fd_sc_hd__dfrtp_1\n")


def test_analyse_known_strobes():
    print("measuring release, first strobe and period on known edges")
    rises = 0.557e-6 + 195.3125e-9 * np.arange(6)
    time, waves = waveforms(rises)
    figures = analyse(time, waves, ["v(lstb)", "v(xseq.n7)"])
    assert figures["t_arstn_ns"] == pytest.approx(40.0, abs=0.6)
    assert figures["t_first_strobe_ns"] == pytest.approx(257.0, abs=0.6)
    assert figures["strobe_period_ns"] == pytest.approx(195.3, abs=0.6)
    assert figures["flops_set"] == 0


def test_analyse_double_clocking_halves_period():
    print("checking that strobes on both clock edges give half the period")
    rises = 0.557e-6 + 97.65625e-9 * np.arange(8)
    time, waves = waveforms(rises)
    figures = analyse(time, waves, ["v(lstb)"])
    assert figures["strobe_period_ns"] == pytest.approx(97.7, abs=0.6)


def test_analyse_counts_flop_left_set():
    print("counting a flop left set at the release, and none when it is clear")
    rises = 0.557e-6 + 195.3125e-9 * np.arange(6)
    time, waves = waveforms(rises, set_flop=True)
    assert analyse(time, waves, ["v(lstb)", "v(xseq.n7)"])["flops_set"] == 1
    time, waves = waveforms(rises, set_flop=False)
    assert analyse(time, waves, ["v(xseq.n7)", "v(lstb)"])["flops_set"] == 0


def test_analyse_bad_input():
    print("checking that a missing column, too few strobes or a low rail fails")
    rises = 0.557e-6 + 195.3125e-9 * np.arange(6)
    time, waves = waveforms(rises)
    with pytest.raises(ValueError):
        analyse(time, waves, ["v(xseq.n9)"])
    time, waves = waveforms(rises[:2])
    with pytest.raises(ValueError):
        analyse(time, waves, ["v(lstb)"])
    time, waves = waveforms(rises, rail=1.0)
    with pytest.raises(ValueError):
        analyse(time, waves, ["v(lstb)"])
    with pytest.raises(ValueError):
        analyse(time[::-1], waves, ["v(lstb)"])
