"""The DAC-step measurement of benches/dacstep.sp on known waveforms"""

import os
import re
import shutil

import pytest

from ricochet.command import run_ngspice

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "dacstep.sp")
NODES = ["vbeh", "vbel", "vctp", "vctn", "tap1"]
LEVELS = {"vbeh": 0.3, "vbel": 0.24, "vctp": 0.14, "vctn": 0.127, "tap1": 0.119}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def control_block():
    text = open(BENCH).read()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + ")"


def bump(level, start, stop, offset):
    """A flat excursion of offset volts from start to stop, on the level elsewhere."""
    return [(0, level), (start, level), (start + 0.1e-9, level + offset),
            (stop, level + offset), (stop + 0.1e-9, level)]


def deck(folder, nodes, edges=True, low=None):
    """The bench's measurement on ideal sources: dacb falls at 2 us and dac at 3 us, 0.5 ns before the other edge.

    nodes holds the waveforms of the bench's first run (the mid code) and low those of its second (code 0),
    which the bench selects by setting its trim and input sources; a node missing from low repeats its first run.
    """
    low = nodes if low is None else low
    lines = ["dac step measurement on known waveforms", "vdd vdd 0 1.8"]
    # the bench's trim and input sources: vtc3 at 1 V selects the first run's waveforms, at 0 V the second's
    lines += ["vtc3 sel 0 1", "rsel sel 0 1meg", "vtf2 tf2s 0 1.8", "vsp sp_src 0 0.1", "vsn sn_src 0 0.1",
              "rtf2 tf2s 0 1meg", "rsp sp_src 0 1meg", "rsn sn_src 0 1meg"]
    if edges:
        lines.append("vdacb dacb 0 " + pwl([(0, 1.8), (2e-6, 1.8), (2.0001e-6, 0), (3.0005e-6, 0), (3.0006e-6, 1.8)]))
        lines.append("vdac dac 0 " + pwl([(0, 0), (2.0005e-6, 0), (2.0006e-6, 1.8), (3e-6, 1.8), (3.0001e-6, 0)]))
    else:
        lines += ["vdacb dacb 0 1.8", "vdac dac 0 0"]
    for node in NODES:
        first = nodes.get(node, [(0, LEVELS[node])])
        second = low.get(node, first)
        lines.append(f"vm{node} m{node} 0 " + pwl(first))
        lines.append(f"vl{node} l{node} 0 " + pwl(second))
        lines.append(f"b{node} {node} 0 v = v(m{node}) * v(sel) + v(l{node}) * (1 - v(sel))")
        lines.append(f"r{node} {node} 0 1meg")
    lines += [control_block(), ".end"]
    path = os.path.join(folder, "dacstep_test.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def measure(tmp_path, nodes, edges=True, low=None):
    output = run_ngspice(deck(str(tmp_path), nodes, edges, low), str(tmp_path), "dacstep_test.log")
    found = re.findall(r"err_40ns_uv = (\S+)", output)
    if len(found) != 1:
        raise ValueError("no err_40ns_uv in the output")
    return float(found[0])


def test_excursion_before_40_ns_is_not_judged(tmp_path):
    print("a 50 uV excursion 20 to 30 ns after the rising edge, 12 uV from 100 to 200 ns")
    vbeh = bump(0.3, 2.02e-6, 2.03e-6, 50e-6)
    vbeh = vbeh + [(2.1e-6, 0.3), (2.1001e-6, 0.3 - 12e-6), (2.2e-6, 0.3 - 12e-6), (2.2001e-6, 0.3)]
    assert measure(tmp_path, {"vbeh": vbeh}) == pytest.approx(12, abs=0.2)


def test_level_is_taken_before_the_next_edge(tmp_path):
    print("vbel moves by 15 uV at 2.5 us and holds there until the falling step")
    vbel = [(0, 0.24), (2.5e-6, 0.24), (2.5001e-6, 0.24 + 15e-6), (3.5e-6, 0.24 + 15e-6)]
    assert measure(tmp_path, {"vbel": vbel}) == pytest.approx(15, abs=0.2)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_worst_of_both_steps_and_nodes(tmp_path, order):
    print(f"a 10 uV and a 20 uV excursion on two nodes, {order}")
    small, large = (2.1e-6, 3.1e-6) if order == "rise first" else (3.1e-6, 2.1e-6)
    nodes = {"vctp": bump(0.14, small, small + 50e-9, 10e-6),
             "tap1": bump(0.119, large, large + 50e-9, -20e-6)}
    assert measure(tmp_path, nodes) == pytest.approx(20, abs=0.2)


def test_falling_step_is_timed_from_its_own_edge(tmp_path):
    print("after the falling edge of dac: 50 uV from 20 to 38 ns, not judged, and 30 uV from 45 to 60 ns")
    vctn = bump(0.127, 3.02e-6, 3.038e-6, 50e-6)
    vctn = vctn + [(3.045e-6, 0.127), (3.0451e-6, 0.127 + 30e-6), (3.06e-6, 0.127 + 30e-6), (3.0601e-6, 0.127)]
    assert measure(tmp_path, {"vctn": vctn}) == pytest.approx(30, abs=0.2)


@pytest.mark.parametrize("order", ["mid code worse", "code 0 worse"])
def test_worst_of_both_runs(tmp_path, order):
    print(f"a 9 uV excursion in one run and a 23 uV one in the other, {order}")
    small, large = bump(0.3, 2.1e-6, 2.2e-6, 9e-6), bump(0.3, 3.1e-6, 3.2e-6, -23e-6)
    mid, low = (large, small) if order == "mid code worse" else (small, large)
    assert measure(tmp_path, {"vbeh": mid}, low={"vbeh": low}) == pytest.approx(23, abs=0.2)


def test_missing_edge_fails(tmp_path):
    print("dac and dacb never move, so the steps cannot be timed")
    with pytest.raises(ValueError):
        measure(tmp_path, {}, edges=False)
