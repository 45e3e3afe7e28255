// sequencer testbench
`timescale 1ns/1ps

module seq_tb;
    logic clk = 0, arst_n = 1, cmp = 0;
    logic pd_n, rst_n, ch, dac, dout, phi1, phi2, strobe, dstb, ready;
    int errors = 0;
    int edges = 0;
    int ready_edge = -1;
    int pd_edge = -1;
    int rst_edge = -1;
    int strobe_edge = -1;
    int decided_edge = -1;
    int cycles = 0;
    logic last_ch = 0;
    int ch_toggles[$];

    logic [9:0] outs;

    ricochet_seq dut (.*);
    assign outs = {pd_n, rst_n, ch, dac, dout, phi1, phi2, strobe, dstb, ready};

    always #24.414 clk = ~clk;

    // drive the comparator from a pseudo-random stream
    int seed = 7;
    always @(negedge clk) cmp <= $urandom(seed) & 1;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            errors++;
            if (errors < 10) $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    always @(posedge clk) begin
        #1;
        if (arst_n) begin
            edges++;
            check(((^outs) !== 1'bx), "unknown output");
            check((phi1 + phi2 + strobe) <= 1, "phases overlap");
            check(!ready || rst_n, "ready while the integrators are reset");
            check(dac == (dout ^ ch) || !ready, "dac is not dout xor ch");
            if (pd_n && pd_edge < 0) pd_edge = edges;
            if (rst_n && rst_edge < 0) rst_edge = edges;
            if (ready && ready_edge < 0) begin
                ready_edge = edges;
                decided_edge = strobe_edge;
            end
            if (strobe) strobe_edge = edges;
            if (ready && ch != last_ch) ch_toggles.push_back(edges);
            last_ch = ch;
        end
    end

    initial begin
        #2 arst_n = 0;
        #8;
        check(((^outs) !== 1'bx), "unknown output in reset");
        check(!pd_n && !rst_n && !ready && !phi1 && !phi2 && !strobe, "reset state");
        #200 arst_n = 1;
        #(48.828 * 4 * 400);
        $display("pd released at clock %0d, rst at clock %0d, ready at clock %0d, first valid bit decided at clock %0d",
                 pd_edge, rst_edge, ready_edge, decided_edge);
        check(pd_edge == 2, "pd is not released on the second clock");
        check(rst_edge - pd_edge == 56 * 4, "wake count is not 56 cycles");
        check(ready_edge - rst_edge == 4, "ready does not follow rst by one cycle");
        check(decided_edge > rst_edge, "the first valid bit was decided in reset");
        check(ch_toggles.size() >= 2, "chopper does not toggle");
        if (ch_toggles.size() >= 2) check(ch_toggles[1] - ch_toggles[0] == 128 * 4, "chop period is not 128 cycles");
        if (ch_toggles.size() >= 1) check(ch_toggles[0] - rst_edge == 128 * 4, "first chop edge is not 128 cycles after rst");
        $display("%0d errors", errors);
        $finish;
    end
endmodule
