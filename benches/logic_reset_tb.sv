// ricochet sequencer reset from unknown and random flops
`timescale 1ns/1ps

module logic_reset_tb;

    localparam int TRIALS = 9;
    localparam int SHOWN = 10;

    logic clk;
    logic en;
    logic clkg, arst_n, pd_n, rst_n, ready;
    logic cmp, lpd_n, lrst_n, ch, dac, dout, phi1, phi2, strobe, dstb, lready;
    real v_s = 0.02;
    int seed = 1;

    ricochet_macro macro (.*);

    // fill the RTL's flops, a task that benches/logic.py writes from the RTL
    `include "logic_state.svh"

    host_clock host (.clk(clk));

    // look for unknown outputs of the sequencer
    logic [9:0] outputs;
    logic [9:0] unknown = '0;
    bit looking = 1'b0;
    string names[10] = '{"pd_n", "rst_n", "ch", "dac", "dout", "phi1", "phi2", "strobe", "dstb", "ready"};

    assign outputs = {lpd_n, lrst_n, ch, dac, dout, phi1, phi2, strobe, dstb, lready};

    task automatic look();
        for (int index = 0; index < 10; index++)
            if (outputs[9 - index] === 1'bx || outputs[9 - index] === 1'bz) unknown[index] = 1'b1;
    endtask

    always @(negedge clk) if (looking) look();

    int x_outputs = 0;
    int shown = 0;
    logic ready_seen, ch_seen;
    string start;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        #1 en = 1'b0;

        for (int trial = 0; trial < TRIALS; trial++) begin
            // power up the flops with EN undefined while CLK is high, so CLKG stays low
            @(posedge clk);
            #5;
            en = 1'bx;
            fill_state(trial == 0);
            if (trial == 0) begin
                macro.drivers.sync1 = 1'bx;
                macro.drivers.sync2 = 1'bx;
            end else begin
                macro.drivers.sync1 = $urandom(seed);
                macro.drivers.sync2 = $urandom(seed);
            end

            // assert ARSTN through EN, then release it as the drivers do
            #1 en = 1'b0;
            #1;
            look();
            looking = 1'b1;
            #(1000.0 + 7.0 * trial);
            en = 1'b1;

            // run past READY and the first chop edge
            #40000.0;
            look();
            ready_seen = lready;
            ch_seen = ch;
            en = 1'b0;
            looking = 1'b0;

            // tally the outputs that were ever unknown
            if (trial == 0) start = "unknown";
            else start = $sformatf("random, trial %0d", trial);
            for (int index = 0; index < 10; index++) begin
                if (unknown[index]) begin
                    x_outputs++;
                    shown++;
                    if (shown <= SHOWN)
                        $display("logic_reset_tb: %s unknown after reset, flops started %s", names[index], start);
                end
            end
            $display("logic_reset_tb: flops started %s, %0d unknown outputs, READY %b and ch %b before EN fell",
                     start, $countones(unknown), ready_seen, ch_seen);
            unknown = '0;
            #100;
        end

        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
