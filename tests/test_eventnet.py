"""XSPICE event netlist of the sequencer"""

import os
import re
import shutil
import subprocess

import pytest

from ricochet import eventnet, gatenet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EVENT_NETLIST = os.path.join(ROOT, "build/rtl/ricochet_seq_event.sp")

TABLE = """
index_1("0.01, 0.1");
index_2("0.001, 0.005");
values("%s, %s", "%s, %s");
"""


def table(values):
    return TABLE % tuple(values)


def liberty(second_arc_ns):
    """Two small cells: an AND-NOT with two arcs and a falling-edge flop."""
    return f"""
library (test) {{
  cell ("k__andn") {{
    pin ("A") {{ direction : "input"; capacitance : 0.002; }}
    pin ("B") {{ direction : "input"; capacitance : 0.002; }}
    pin ("Y") {{
      direction : "output";
      function : "(A&!B)";
      timing () {{ related_pin : "A";
        cell_rise ("t") {{ {table([0.1, 0.3, 0.2, 0.4])} }}
        cell_fall ("t") {{ {table([0.05, 0.05, 0.05, 0.05])} }} }}
      timing () {{ related_pin : "B";
        cell_rise ("t") {{ {table([second_arc_ns] * 4)} }}
        cell_fall ("t") {{ {table([0.07, 0.07, 0.07, 0.07])} }} }}
    }}
  }}
  cell ("k__dfrn") {{
    ff ("IQ","IQ_N") {{ clear : "!RESET_B"; clocked_on : "!CLK_N"; next_state : "D"; }}
    pin ("CLK_N") {{ direction : "input"; }}
    pin ("D") {{ direction : "input"; }}
    pin ("RESET_B") {{ direction : "input"; }}
    pin ("Q") {{
      direction : "output";
      function : "IQ";
      timing () {{ related_pin : "CLK_N"; timing_type : "falling_edge";
        cell_rise ("t") {{ {table([0.3, 0.3, 0.3, 0.3])} }}
        cell_fall ("t") {{ {table([0.35, 0.35, 0.35, 0.35])} }} }}
      timing () {{ related_pin : "RESET_B"; timing_type : "clear";
        cell_fall ("t") {{ {table([0.5, 0.5, 0.5, 0.5])} }} }}
    }}
  }}
}}
"""


def write_liberty(tmp_path, second_arc_ns=0.2):
    path = tmp_path / "cells.lib"
    path.write_text(liberty(second_arc_ns))
    return str(path)


def test_boolean_functions_and_precedence():
    print("reading Liberty functions")
    cases = {
        "(A1&A2) | (B1)": lambda v: (v["A1"] and v["A2"]) or v["B1"],
        "!(A^B)": lambda v: v["A"] == v["B"],
        "A&B|C": lambda v: (v["A"] and v["B"]) or v["C"],
        "!A&B": lambda v: (not v["A"]) and v["B"],
        "A B'": lambda v: v["A"] and not v["B"],
        "A^B&C": lambda v: (v["A"] != v["B"]) and v["C"],
    }
    for text, expected in cases.items():
        names = set(re.findall(r"[A-Z][A-Z0-9]*", text))
        function = eventnet.boolean(text, names)
        for bits in range(2 ** len(names)):
            values = {name: bool(bits >> k & 1) for k, name in enumerate(sorted(names))}
            assert function(values) == bool(expected(values)), (text, values)


def test_boolean_refuses_garbled_text():
    for text in ("A&", "(A|B", "A|C", "A)"):
        with pytest.raises(ValueError):
            eventnet.boolean(text, {"A", "B"})


def test_lut_puts_the_first_input_in_the_lowest_bit():
    assert eventnet.lut_table("A&!B", ["A", "B"]) == "0100"
    assert eventnet.lut_table("A&!B", ["B", "A"]) == "0010"


def test_table_value_interpolates_between_points():
    text = "t () { " + table([0.1, 0.3, 0.2, 0.4]) + " }"
    group = eventnet.parse_group(iter(list(eventnet.tokens(text)) + ["}"]))["groups"][0]
    # slew 0.05 of 0.01..0.1 and load 0.003 of 0.001..0.005
    expected = (0.1 * 0.5 + 0.3 * 0.5) * (1 - 4 / 9) + (0.2 * 0.5 + 0.4 * 0.5) * (4 / 9)
    assert eventnet.table_value(group) == pytest.approx(expected * 1e-9, rel=1e-6)


@pytest.mark.parametrize("second_arc_ns, delay_ns", [(0.9, 0.9), (0.1, 0.2 + 0.1 * 4 / 9)])
def test_cell_delay_is_the_slowest_arc(tmp_path, second_arc_ns, delay_ns):
    cells = eventnet.read_cells(write_liberty(tmp_path, second_arc_ns), ["k__andn"])
    model, _ = eventnet.cell_model("k__andn", cells["k__andn"])
    rise = float(re.search(r"rise_delay=(\S+)", model).group(1))
    fall = float(re.search(r"fall_delay=(\S+)", model).group(1))
    assert rise == pytest.approx(delay_ns * 1e-9, rel=0.01)
    assert fall == rise
    assert 'table_values="0100"' in model


def test_falling_edge_flop_inverts_clock_and_reset(tmp_path):
    cells = eventnet.read_cells(write_liberty(tmp_path), ["k__dfrn"])
    model, place = eventnet.cell_model("k__dfrn", cells["k__dfrn"])
    line = place("a1", lambda pin: pin.lower())
    assert line == "a1 d ~clk_n null ~reset_b q null"
    assert "d_dff(" in model
    assert float(re.search(r"reset_delay=(\S+)", model).group(1)) == pytest.approx(0.15e-9, rel=0.01)


def small_design(kind="k__andn", a_bit=4):
    ports = {rtl: {"direction": "input", "bits": [index + 2]}
             for index, (_, rtl) in enumerate(gatenet.PORTS) if rtl}
    return {"modules": {"ricochet_seq": {
        "ports": ports,
        "cells": {"u1": {"type": kind, "connections": {"A": [a_bit], "B": [99], "Y": [100]}}},
    }}}


def test_convert_writes_bridges_and_cells(tmp_path):
    cells = eventnet.read_cells(write_liberty(tmp_path), ["k__andn"])
    text = eventnet.convert(small_design(), cells)
    assert text.startswith(".subckt ricochet_seq VDDL VSS CLKG ARSTN CMP")
    assert "ain [CLKG ARSTN CMP] [d_clkg d_arstn d_cmp] seq_in" in text
    assert "a0 [d_clkg d99] d100 seq_andn" not in text
    assert re.search(r"^a0 \[d_\w+ d99\] d100 seq_k__andn$", text, re.M)
    assert "rlready o_lready LREADY 1000" in text


def test_convert_refuses_unknown_cell_and_constants(tmp_path):
    cells = eventnet.read_cells(write_liberty(tmp_path), ["k__andn"])
    with pytest.raises(ValueError):
        eventnet.convert(small_design(kind="k__missing"), cells)
    with pytest.raises(ValueError):
        eventnet.convert(small_design(a_bit="1"), cells)
    with pytest.raises(ValueError):
        eventnet.convert({"modules": {}}, cells)


def test_read_cells_fails_on_missing_cell_or_cut_file(tmp_path):
    path = write_liberty(tmp_path)
    with pytest.raises(ValueError):
        eventnet.read_cells(path, ["k__nothere"])
    cut = tmp_path / "cut.lib"
    cut.write_text(liberty(0.2)[:600])
    with pytest.raises(ValueError):
        eventnet.read_cells(str(cut), ["k__andn"])


def test_main_fails_on_missing_or_garbled_file(tmp_path):
    garbled = tmp_path / "bad.json"
    garbled.write_text("{ not json")
    lib = write_liberty(tmp_path)
    assert eventnet.main([str(tmp_path / "none.json"), lib, str(tmp_path / "out.sp")]) != 0
    assert eventnet.main([str(garbled), lib, str(tmp_path / "out.sp")]) != 0


DECK = """event netlist against the sequencer's timing
.param vdd=1.8
.include {netlist}
vclk clk 0 pulse(0 1.8 20n 0.1n 0.1n 24.314n 48.828n)
varst arst 0 pwl(0 0 110n 0 110.1n 1.8)
vcmp cmp 0 pulse(0 1.8 60n 0.1n 0.1n 97n 195.3n)
xseq vddl 0 clk arst cmp lpdb lrstb lch ldac lbit lphi1 lphi2 lstb ldstb lready ricochet_seq
.control
tran 1n 40u
meas tran t_pd when v(lpdb)=0.9 rise=1
meas tran t_rst when v(lrstb)=0.9 rise=1
meas tran t_ready when v(lready)=0.9 rise=1
meas tran t_ch when v(lch)=0.9 rise=1
let pd_edges = (t_pd - 20n) / 48.828n
let rst_edges = (t_rst - t_pd) / 48.828n
let ready_edges = (t_ready - t_rst) / 48.828n
let ch_edges = (t_ch - t_rst) / 48.828n
print pd_edges rst_edges ready_edges ch_edges
.endc
.end
"""


@pytest.mark.skipif(not os.path.exists(EVENT_NETLIST) or shutil.which("ngspice") is None,
                    reason="needs make rtl and ngspice")
def test_event_netlist_follows_the_sequencer(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(netlist=EVENT_NETLIST))
    print("running the event netlist in ngspice")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    print(result.stdout[-2000:])
    assert "rror" not in result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+_edges) = (\S+)", result.stdout, re.M)}
    assert set(figures) == {"pd_edges", "rst_edges", "ready_edges", "ch_edges"}
    # ARSTN rises between the clock edges at 69 and 118 ns, so pd follows
    # the edge at 166.5 ns, the third after 20 ns
    assert round(figures["pd_edges"]) == 3
    assert round(figures["rst_edges"]) == 56 * 4
    assert round(figures["ready_edges"]) == 4
    assert round(figures["ch_edges"]) == 128 * 4
