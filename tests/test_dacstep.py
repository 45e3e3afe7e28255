"""The DAC-step measurement of benches/dacstep.sp on known waveforms"""

import os
import re
import shutil

import pytest

from ricochet.command import run_ngspice

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "dacstep.sp")
NODES = ["vbeh", "vbel", "vctp", "vctn", "tap1"]
LEVELS = {"vbeh": 0.3, "vbel": 0.24, "vctp": 0.14, "vctn": 0.127, "tap1": 0.119}

# the bench's steps: twelve one modulator cycle apart from 2 us, then one after a 0.6 us hold
CYCLE = 195.3125e-9
STEPS = [2.0e-6 + k * CYCLE for k in range(12)]
STEPS.append(STEPS[-1] + 0.6e-6)
STOP = 5.35e-6
RUNS = ["mid", "low", "top"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def control_block():
    text = open(BENCH).read()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.7g} {value:.9g}" for time, value in points) + ")"


def bump(level, start, stop, offset):
    """A flat excursion of offset volts from start to stop, on the level elsewhere."""
    return [(0, level), (start, level), (start + 0.1e-9, level + offset),
            (stop, level + offset), (stop + 0.1e-9, level)]


def drive(steps):
    """dacb and dac for the given step times: the side that turns off moves first, the other 0.5 ns later."""
    dacb, dac = [(0, 1.8)], [(0, 0)]
    for index, time in enumerate(steps):
        first, second = (dacb, dac) if index % 2 == 0 else (dac, dacb)
        first += [(time, first[-1][1]), (time + 0.1e-9, 1.8 - first[-1][1])]
        second += [(time + 0.5e-9, second[-1][1]), (time + 0.6e-9, 1.8 - second[-1][1])]
    return dacb, dac


def deck(folder, runs, steps=STEPS):
    """The bench's measurement on ideal sources.

    runs maps each run (mid, low, top) to its node waveforms; a node missing from a run sits on its level.
    The bench selects its runs by its trim sources: vtc3 alone high is the mid code, all low code 0 and
    all high code 127, so vtc3 and vtc0 pick the waveforms here.
    """
    lines = ["dac step measurement on known waveforms", "vdd vdd 0 1.8",
             "vtc3 a 0 1.8", "vtc0 b 0 0", "ra a 0 1meg", "rb b 0 1meg"]
    # the bench's other trim and input sources, which its control block alters
    for name in ["vtc2", "vtc1", "vtf2", "vtf1", "vtf0", "vsp", "vsn"]:
        lines += [f"{name} {name}_n 0 0", f"r{name} {name}_n 0 1meg"]
    if steps:
        dacb, dac = drive(steps)
        lines += ["vdacb dacb 0 " + pwl(dacb), "vdac dac 0 " + pwl(dac)]
    else:
        lines += ["vdacb dacb 0 1.8", "vdac dac 0 0"]
    for node in NODES:
        waves = [runs.get(run, {}).get(node, [(0, LEVELS[node])]) for run in RUNS]
        for run, wave in zip(RUNS, waves):
            lines.append(f"v{run}{node} {run}{node} 0 " + pwl(wave))
        lines.append(f"b{node} {node} 0 v = v(mid{node}) * v(a) / 1.8 * (1 - v(b) / 1.8)"
                     f" + v(low{node}) * (1 - v(a) / 1.8) * (1 - v(b) / 1.8) + v(top{node}) * v(b) / 1.8")
        lines.append(f"r{node} {node} 0 1meg")
    lines += [control_block(), ".end"]
    path = os.path.join(folder, "dacstep_test.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def measure(tmp_path, runs, steps=STEPS):
    output = run_ngspice(deck(str(tmp_path), runs, steps), str(tmp_path), "dacstep_test.log")
    found = re.findall(r"err_40ns_uv = (\S+)", output)
    if len(found) != 1:
        raise ValueError("no err_40ns_uv in the output")
    return float(found[0]), output


def test_excursion_before_40_ns_is_not_judged(tmp_path):
    print("after step 5: 50 uV from 20 to 30 ns, then 12 uV from 100 to 120 ns")
    edge = STEPS[5]
    vbeh = bump(0.3, edge + 20e-9, edge + 30e-9, 50e-6)[:-1] + [(edge + 30.1e-9, 0.3), (edge + 100e-9, 0.3),
                                                              (edge + 100.1e-9, 0.3 - 12e-6),
                                                              (edge + 120e-9, 0.3 - 12e-6),
                                                              (edge + 120.1e-9, 0.3)]
    assert measure(tmp_path, {"mid": {"vbeh": vbeh}})[0] == pytest.approx(12, abs=0.2)


def test_level_is_taken_before_the_next_step(tmp_path):
    print("vbel moves by 15 uV 100 ns after step 3 and holds there until after step 4")
    edge = STEPS[3]
    vbel = bump(0.24, edge + 100e-9, STEPS[4] + 100e-9, 15e-6)
    assert measure(tmp_path, {"low": {"vbel": vbel}})[0] == pytest.approx(15, abs=0.2)


@pytest.mark.parametrize("order", ["rising first", "falling first"])
def test_worst_of_both_directions_and_nodes(tmp_path, order):
    print(f"a 10 uV and a 20 uV excursion on two nodes after a rising and a falling step, {order}")
    rising, falling = STEPS[6] + 60e-9, STEPS[7] + 60e-9
    small, large = (rising, falling) if order == "rising first" else (falling, rising)
    nodes = {"vctp": bump(0.14, small, small + 50e-9, 10e-6),
             "tap1": bump(0.119, large, large + 50e-9, -20e-6)}
    value, output = measure(tmp_path, {"mid": nodes})
    assert value == pytest.approx(20, abs=0.2)
    assert re.search(r"worst \S+ uV on tap1 after step %d" % (7 if order == "rising first" else 6), output)


def test_falling_step_is_timed_from_its_own_edge(tmp_path):
    print("after the falling step 9: 50 uV from 20 to 38 ns, not judged, and 30 uV from 45 to 60 ns")
    edge = STEPS[9]
    vctn = bump(0.127, edge + 20e-9, edge + 38e-9, 50e-6)[:-1] + [(edge + 38.1e-9, 0.127),
                                                                (edge + 45e-9, 0.127),
                                                                (edge + 45.1e-9, 0.127 + 30e-6),
                                                                (edge + 60e-9, 0.127 + 30e-6),
                                                                (edge + 60.1e-9, 0.127)]
    assert measure(tmp_path, {"top": {"vctn": vctn}})[0] == pytest.approx(30, abs=0.2)


def test_last_step_is_judged_against_the_end_of_the_hold(tmp_path):
    print("vbel sits 14 uV low from 60 ns after the last step until 100 ns before the end of the run")
    vbel = bump(0.24, STEPS[12] + 60e-9, STOP - 100e-9, -14e-6)
    value, output = measure(tmp_path, {"top": {"vbel": vbel}})
    assert value == pytest.approx(14, abs=0.2)
    assert re.search(r"step_run2 = 12\b", output)


@pytest.mark.parametrize("worse", RUNS)
def test_worst_of_the_three_runs(tmp_path, worse):
    print(f"a 23 uV excursion in the {worse} run and 9 uV in the other two")
    runs = {run: {"vbeh": bump(0.3, STEPS[2] + 60e-9, STEPS[2] + 90e-9, 9e-6)} for run in RUNS}
    runs[worse] = {"vbeh": bump(0.3, STEPS[11] + 60e-9, STEPS[11] + 90e-9, -23e-6)}
    value, output = measure(tmp_path, runs)
    assert value == pytest.approx(23, abs=0.2)
    assert re.search(r"err_uv_run%d = 23" % RUNS.index(worse), output)


def test_missing_edge_fails(tmp_path):
    print("dac and dacb never move, so the steps cannot be timed")
    with pytest.raises(ValueError):
        measure(tmp_path, {}, steps=[])


def test_short_train_fails(tmp_path):
    print("only eleven steps, so the twelfth edge cannot be found")
    with pytest.raises(ValueError):
        measure(tmp_path, {}, steps=STEPS[:11])
