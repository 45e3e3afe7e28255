"""Figures and flops of the logic testbenches"""

import pytest

from benches import logic as bench
from ricochet import logic

OUTPUT = """logic_tb: V_S 20.0 mV
logic_tb: FAIL at 120.0 ns, ch is 1, expected 0
x_failures = 7
failures = 3
logic_tb.sv:255: $finish called at 192642068 (1ps)
"""

RTL = """module small (input logic clk, input logic arst_n, output logic done);
    logic [2:0] count;
    logic seen;
    // seen <= 1'b1 in a comment is no flop
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) count <= '0;
        else if (count <= 3'd5) begin
            count[0] <= 1'b1;
            done <= 1'b0;
        end else done <= 1'b1;
    end
endmodule
"""


def test_figure_reads_a_known_output():
    print("reading failures from a known output")
    assert logic.figure(OUTPUT, "failures") == 3
    assert logic.figure(OUTPUT, "x_failures") == 7


@pytest.mark.parametrize("text", [
    "logic_tb: 807 valid bits\n",
    "failures = 3\nfailures = 3\n",
    "failures = \n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = nan\n",
    "failures == 0\n",
])
def test_figure_refuses_missing_duplicated_or_garbled_lines(text):
    print(f"refusing {text!r}")
    with pytest.raises(ValueError):
        logic.figure(text, "failures")


def test_state_names_of_a_small_module():
    print("listing the flops of a small module")
    assert logic.state_names(RTL) == ["count", "done"]


def test_state_names_refuse_a_module_without_flops():
    with pytest.raises(ValueError):
        logic.state_names("module empty (input logic a, output logic y);\n    assign y = a;\nendmodule\n")


def test_state_task_fills_every_flop():
    text = logic.state_task(["count", "done"], "dut")
    assert "dut.count = 'x;" in text and "dut.done = 'x;" in text
    assert "dut.count = $urandom(seed);" in text and "dut.done = $urandom(seed);" in text


def test_bench_prints_both_figures(tmp_path, monkeypatch, capsys):
    print("running both testbenches on the sequencer")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert logic.figure(out, "failures") == 0
    assert logic.figure(out, "x_outputs") == 0


def test_bench_fails_when_the_rtl_does_not_compile(tmp_path, monkeypatch):
    broken = tmp_path / "ricochet_seq.sv"
    broken.write_text("module ricochet_seq (input logic clk);\n    always_ff @(posedge clk) begin\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "RTL", str(broken))
    monkeypatch.setattr(bench, "SOURCES", [str(broken)] + bench.SOURCES[1:])
    with pytest.raises(ValueError):
        bench.main()


def test_bench_fails_when_a_figure_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "FIGURES", {"logic_tb": "x_outputs"})
    with pytest.raises(ValueError):
        bench.main()
