"""Reading of the datasheet's run folders"""

import os
import shutil

import pytest

from ricochet import datasheet
from ricochet.datasheet import DatasheetError, Row

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
ROWS = [
    Row("refcore", "window_low", "refop.low_v", "V", min=0.2, about="lower of VBEH and VBEL"),
    Row("refcore", "window_high", "refop.high_v", "V", max=0.5, about="higher of VBEH and VBEL"),
    Row("refcore", "main_typical", "whole.mean_error", "", min=-0.03, max=0.03, about="bitstream mean minus V_S/V_REF"),
    Row("refcore", "main_corners", "whole.mean_error", "", min=-0.03, max=0.03, about="bitstream mean minus V_S/V_REF"),
    Row("refcore", "drift", "leak.drift_cm_mv", "mV", min=-40, max=40, about="common-mode drift | over 50 ms"),
    Row("refcore", "offset", "offset.unchopped_uv", "uV", stretch=True, about="offset before chopping, reported"),
    Row("refcore", "failures", "logic.failures", "", max=0, about="self-checking bench"),
]
WORST = {
    "window_low": (0.24, "ss_hot temp=125"),
    "window_high": (0.445, "ss_cold temp=-40"),
    "main_typical": (-0.0052, "tt"),
    "main_corners": (-0.0088, "ss_hot"),
    "drift": (38.0, "ss_hot temp=125"),
    "failures": (0.0, "tt"),
}


def out_folder(tmp_path, case):
    """A signoff out folder whose spec/ holds the files of one case."""
    folder = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), folder / "spec")
    return str(folder)


@pytest.mark.parametrize("case", ["ascending", "descending"])
def test_worst_of_each_row(tmp_path, case):
    print(f"reading the {case} case")
    figures = datasheet.read_figures(out_folder(tmp_path, case), ROWS)
    assert set(figures) == {row.name for row in ROWS}
    for name, worst in WORST.items():
        assert figures[name].worst == worst
    assert figures["offset"].status() == "reported"
    assert figures["offset"].result_text() == "-289 to 274 uV"
    assert figures["drift"].status() == "met"
    assert figures["window_low"].source == "extracted layout"
    assert figures["failures"].source == "RTL and model"


def test_missing_row_fails(tmp_path):
    print("checking that a row without a figure fails")
    folder = out_folder(tmp_path, "missing")
    assert "drift" not in datasheet.read_figures(folder, ROWS)
    with pytest.raises(DatasheetError, match="no figure for refcore:drift"):
        datasheet.gather([folder], "refcore", ROWS, {})


def test_missing_row_named_as_not_run(tmp_path):
    print("checking that a row named as not run is accepted, and one with a figure is not")
    folder = out_folder(tmp_path, "missing")
    figures, _ = datasheet.gather([folder], "refcore", ROWS, {"refcore:drift": "the leak bench was not run"})
    table = datasheet.spec_table(ROWS, figures, {"refcore:drift": "the leak bench was not run"})
    assert "| drift | +-40 mV | not run | | not run: the leak bench was not run | |" in table
    with pytest.raises(DatasheetError, match="named as not run"):
        datasheet.gather([folder], "refcore", ROWS, {"refcore:window_low": "a reason"})


def test_garbled_value_fails(tmp_path):
    print("checking that a value that is not a number fails")
    with pytest.raises(DatasheetError, match="'1O' is not a number"):
        datasheet.read_figures(out_folder(tmp_path, "garbled"), ROWS)


def test_tables_that_disagree_fail(tmp_path):
    print("checking that table.md and values.csv must give the same worst figure")
    folder = out_folder(tmp_path, "ascending")
    path = os.path.join(folder, "spec", "table.md")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("| 38 | mV | ss_hot temp=125 |", "| 10 | mV | tt temp=125 |"))
    with pytest.raises(DatasheetError, match="row drift is 10 at tt temp=125 in table.md"):
        datasheet.read_figures(folder, ROWS)


def test_short_table_line_fails(tmp_path):
    print("checking that a table line with cells missing fails")
    folder = out_folder(tmp_path, "ascending")
    path = os.path.join(folder, "spec", "table.md")
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines[3] = lines[3].rsplit("|", 3)[0] + "|"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="table.md:4: not a row of 8 cells"):
        datasheet.read_figures(folder, ROWS)


def test_unknown_row_fails(tmp_path):
    print("checking that a row of another configuration fails")
    with pytest.raises(DatasheetError, match="row 'drift' is not in"):
        datasheet.read_figures(out_folder(tmp_path, "ascending"), [row for row in ROWS if row.name != "drift"])


def test_missing_folder_fails(tmp_path):
    print("checking that a folder without values.csv fails")
    with pytest.raises(DatasheetError, match="no such folder"):
        datasheet.gather([str(tmp_path / "none")], "refcore", ROWS, {})
    (tmp_path / "empty").mkdir()
    with pytest.raises(DatasheetError, match="no signoff out folder"):
        datasheet.gather([str(tmp_path / "empty")], "refcore", ROWS, {})


def test_extracted_cell_is_read_from_the_bench_cells(tmp_path):
    print("checking the source of a bench from its cells.spice")
    assert datasheet.extracted(out_folder(tmp_path, "extracted"), "wake")
    folder = out_folder(tmp_path, "schematic")
    assert not datasheet.extracted(folder, "wake")
    with pytest.raises(DatasheetError, match="no run folders"):
        datasheet.extracted(folder, "dacstep")


def test_rows_of_the_configurations():
    print("checking that every row of both configurations is read with its limits")
    rows, corners, _ = datasheet.load_config("ricochet")
    names = [row.name for row in rows]
    assert names[0] == "wake" and "burst_drift_dm" in names and len(names) == len(set(names))
    assert corners == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert next(row for row in rows if row.name == "tc_low").corners == ["tt"]
    rows, _, _ = datasheet.load_config("refcore")
    assert [row.name for row in rows] == ["ref_window_low", "ref_window_high", "refcore_current"]


def test_pending_rows_and_ports():
    print("checking the pending rows and the README's port table")
    pending = datasheet.read_pending()
    assert all(key.count(":") == 2 for key in pending)
    assert datasheet.read_ports().startswith("| Port | Direction | Function |")
