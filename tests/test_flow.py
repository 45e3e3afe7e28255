"""Figures of the sequencer's OpenROAD flow"""

import os
import shutil

import pytest

from ricochet import flow

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "flow")
FIXTURES = os.path.join(HERE, "fixtures", "flow")
CASE_FILES = {
    "route_log": "route.log",
    "route_drc": "route_drc.rpt",
    "drc": "drc.lyrdb",
    "corner_slack": "corner_slack.rpt",
    "metrics": "metrics.json",
}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def fixture(name):
    with open(os.path.join(FIXTURES, name)) as handle:
        return handle.read()


def lay_out(work):
    """Put the hand-made reports where the flow writes its own."""
    for key, path in flow.report_paths(str(work)).items():
        os.makedirs(os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(CASES, CASE_FILES[key]), path)
    return flow.report_paths(str(work))


def path_block(check, corner, slack, group="clk"):
    state = "VIOLATED" if slack < 0 else "MET"
    return (
        "Startpoint: sync[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
        "Endpoint: sync[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
        f"Path Group: {group}\nPath Type: {check}\nCorner: {corner}\n\n"
        "---------------------------------------------------------\n"
        f"{slack:18.4f}   slack ({state})\n\n\n"
    )


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (path_block("max", "slow", slow_setup) + path_block("min", "slow", slow_hold)
            + path_block("max", "fast", fast_setup) + path_block("min", "fast", fast_hold))


def test_known_answer(tmp_path):
    print("reading the hand-made reports: 2 routed, 1 antenna and 2 DRC violations")
    lay_out(tmp_path)
    assert flow.figures(str(tmp_path)) == {
        "violations": 5, "setup_slack_ns": 12.3456, "hold_slack_ns": 0.2468,
    }


def test_real_corner_report():
    print("reading a corner report of the flow with its final metrics")
    slacks = flow.corner_slacks(fixture("corner_slack.rpt"))
    assert slacks == {
        ("setup", "slow"): 21.1453, ("hold", "slow"): 0.6442,
        ("setup", "fast"): 21.1732, ("hold", "fast"): 0.1557,
    }
    setup, hold = flow.worst_slacks(slacks)
    assert (setup, hold) == (21.1453, 0.1557)
    flow.check_metrics(setup, hold, '{"finish__timing__setup__ws": 21.1453, "finish__timing__hold__ws": 0.155729}')


def test_real_route_report():
    print("reading the router's log and list after it was stopped with five violations")
    assert flow.route_violations(fixture("route_stopped.log"), fixture("route_stopped_drc.rpt")) == 5


@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_corner_in_both_orders(slow_worse):
    print(f"picking the worst slacks with the {'slow' if slow_worse else 'fast'} corner worse")
    worse, better = (1.25, 7.5), (3.75, 9.0)
    slow, fast = (worse, better) if slow_worse else (better, worse)
    report = corner_report(slow[0], slow[1] / 10, fast[0], fast[1] / 10)
    assert flow.worst_slacks(flow.corner_slacks(report)) == (1.25, 0.75)


def test_worst_of_setup_and_hold_cross():
    print("taking setup from the slow corner and hold from the fast one")
    report = corner_report(2.5, 0.9, 4.0, 0.3)
    assert flow.worst_slacks(flow.corner_slacks(report)) == (2.5, 0.3)


def test_worst_path_of_a_corner():
    print("taking the worst of two path groups at one corner")
    report = corner_report(8.0, 0.5, 9.0, 0.6) + path_block("max", "fast", 3.5, "asynchronous")
    assert flow.worst_slacks(flow.corner_slacks(report)) == (3.5, 0.5)


def test_negative_slack_keeps_its_sign():
    print("reading a violated hold path")
    report = corner_report(8.0, 0.5, 9.0, -0.125)
    assert flow.worst_slacks(flow.corner_slacks(report)) == (8.0, -0.125)


def test_clean_route_with_an_empty_list():
    print("reading a route that ends clean")
    log = case("route.log").replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert flow.route_violations(log, "") == 0


def test_empty_drc_database():
    print("reading a DRC database without items")
    lyrdb = case("drc.lyrdb")
    start, end = lyrdb.index("<items>"), lyrdb.index("</items>")
    assert flow.drc_violations(lyrdb[:start] + "<items>\n " + lyrdb[end:]) == 0


@pytest.mark.parametrize("key", sorted(CASE_FILES))
def test_missing_report_fails(tmp_path, key):
    print(f"removing {CASE_FILES[key]}")
    paths = lay_out(tmp_path)
    os.remove(paths[key])
    with pytest.raises(ValueError, match="missing flow report"):
        flow.figures(str(tmp_path))


@pytest.mark.parametrize("key, end, message", [
    ("route_log", "[INFO DRT-0198] Complete", "never says that detail routing completed"),
    ("route_drc", "bbox = (34.1", "not part of a violation"),
    ("route_drc", "net:net16\n", "ends inside a violation"),
    ("drc", "<items>", "not readable XML"),
    ("corner_slack", "            24.2000", "no readable slack line"),
    ("metrics", '"finish__timing__setup__ws"', "not readable JSON"),
])
def test_truncated_report_fails(tmp_path, key, end, message):
    print(f"cutting {CASE_FILES[key]} after {end!r}")
    paths = lay_out(tmp_path)
    with open(paths[key]) as handle:
        text = handle.read()
    with open(paths[key], "w") as handle:
        handle.write(text[:text.rindex(end) + len(end)])
    with pytest.raises(ValueError, match=message):
        flow.figures(str(tmp_path))


def test_report_without_a_corner_fails():
    print("dropping the fast hold paths")
    report = path_block("max", "slow", 1.0) + path_block("min", "slow", 0.2) + path_block("max", "fast", 2.0)
    with pytest.raises(ValueError, match="hold at fast"):
        flow.corner_slacks(report)


@pytest.mark.parametrize("old, new, message", [
    ("12.3456   slack (MET)", "12.3456   slack (VIOLATED)", "as VIOLATED"),
    ("0.2468   slack (MET)", "0.2468x  slack (MET)", "no readable slack line"),
    ("Path Type: min\nCorner: fast", "Path Type: min\nCorner:", "names no corner"),
    ("Path Type: max\nCorner: slow", "Path Type: setup\nCorner: slow", "no max or min path type"),
])
def test_garbled_corner_report_fails(old, new, message):
    print(f"garbling the corner report: {new!r}")
    report = case("corner_slack.rpt")
    assert old in report
    with pytest.raises(ValueError, match=message):
        flow.corner_slacks(report.replace(old, new, 1))


def test_report_that_does_not_begin_with_a_path_fails():
    print("putting text ahead of the first path")
    with pytest.raises(ValueError, match="does not begin with a path"):
        flow.corner_slacks("Error: unknown scene slow\n" + case("corner_slack.rpt"))


def test_route_count_against_list_fails():
    print("listing one violation where the log counts two")
    drc_report = case("route_drc.rpt")
    with pytest.raises(ValueError, match="counts 2 violations but the route DRC report lists 1"):
        flow.route_violations(case("route.log"), drc_report[:drc_report.index("violation type: Metal")])


def test_route_log_without_antenna_check_fails():
    print("dropping the antenna check after routing")
    log = case("route.log")
    with pytest.raises(ValueError, match="no antenna check"):
        flow.route_violations(log[:log.index("[INFO ANT-0002]")], case("route_drc.rpt"))


def test_foreign_xml_fails():
    print("reading an XML file that is no report database")
    with pytest.raises(ValueError, match="not a KLayout report database"):
        flow.drc_violations("<?xml version='1.0'?><testsuite/>")


@pytest.mark.parametrize("metrics, message", [
    ('{"finish__timing__setup__ws": 24.6912, "finish__timing__hold__ws": 0.2468}', "setup slack 12.3456"),
    ('{"finish__timing__setup__ws": 12.3456, "finish__timing__hold__ws": -0.2468}', "hold slack 0.2468"),
    ('{"finish__timing__setup__ws": 12.3456}', "no number for finish__timing__hold__ws"),
])
def test_metrics_disagreement_fails(metrics, message):
    print(f"comparing with metrics {metrics}")
    with pytest.raises(ValueError, match=message):
        flow.check_metrics(12.3456, 0.2468, metrics)


def test_command_line_prints_the_figures(tmp_path, capsys):
    print("running python3 -m ricochet.flow on the hand-made reports")
    lay_out(tmp_path)
    assert flow.main(["flow", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["violations = 5", "setup_slack_ns = 12.3456", "hold_slack_ns = 0.2468"]
    os.remove(flow.report_paths(str(tmp_path))["drc"])
    assert flow.main(["flow", str(tmp_path)]) == 1
