"""Sequencer in Icarus and its gate netlist"""

import json
import os
import subprocess

import pytest

from ricochet import gatenet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def test_sequencer_bench(tmp_path):
    image = tmp_path / "seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    os.path.join(ROOT, "rtl/ricochet_seq.sv"), os.path.join(ROOT, "tests/seq_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "\n0 errors" in result.stdout


def test_gate_netlist_has_every_port():
    netlist = os.path.join(ROOT, "build/rtl/ricochet_seq.sp")
    with open(netlist) as handle:
        text = handle.read()
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert header[2:] == [name for name, _ in gatenet.PORTS]
    assert "sky130_fd_sc_hd__dfrtp_1" in text


def small_design():
    return {"modules": {"ricochet_seq": {
        "ports": {rtl: {"direction": "input", "bits": [index + 2]}
                  for index, (_, rtl) in enumerate(gatenet.PORTS) if rtl},
        "cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1",
                         "connections": {"A": [4], "Y": [99]}}},
    }}}


def test_convert_maps_supplies_and_nets():
    pins = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    text = gatenet.convert(small_design(), pins)
    assert "x0 CLKG VSS VSS VDDL VDDL n99 sky130_fd_sc_hd__inv_1" in text


def test_convert_refuses_unknown_cell_and_constants():
    pins = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    design = small_design()
    design["modules"]["ricochet_seq"]["cells"]["u1"]["type"] = "nokit_inv"
    with pytest.raises(ValueError):
        gatenet.convert(design, pins)
    design = small_design()
    design["modules"]["ricochet_seq"]["cells"]["u1"]["connections"]["A"] = ["1"]
    with pytest.raises(ValueError):
        gatenet.convert(design, pins)
    with pytest.raises(ValueError):
        gatenet.convert({"modules": {}}, pins)


def test_main_fails_on_missing_or_garbled_file(tmp_path):
    garbled = tmp_path / "bad.json"
    garbled.write_text("{ not json")
    assert gatenet.main([str(tmp_path / "none.json"), KIT_CELLS, str(tmp_path / "out.sp")]) != 0
    assert gatenet.main([str(garbled), KIT_CELLS, str(tmp_path / "out.sp")]) != 0
