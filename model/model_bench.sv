// ricochet macro model: drivers, sequencer and modulator
`timescale 1ns/1ps

module model_bench;

    localparam real PI = 3.14159265358979;
    localparam real HALF_PERIOD = 0.5e9 / 20.48e6;

    // stimulus, from plusargs
    real v_s_dc = 0.02, v_s_amp = 0.0, v_s_freq = 1.0e3;
    real en_ns = 500.0;
    int cycles = 256;
    string bits_file = "bits.txt";

    logic clk = 1'b0;
    logic en;
    logic en_latched, clkg, sync1, sync2, arst_n;
    logic cmp, pd_n, rst_n, ch, dac, dout, phi1, phi2, strobe, dstb, ready;
    logic lpd_n, lrst_n, lready;
    real v_s = 0.0;
    int written = 0;
    int out;

    // CLK at 20.48 MHz, first rise at 20 ns
    initial begin
        #20;
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // clock gate and reset synchroniser of the drivers
    // The gate latches EN while CLK is low, and the second stage takes the
    // falling edge, so ARSTN rises half a period away from the sequencer's edges.
    always_latch if (!clk) en_latched = en;
    assign clkg = clk & en_latched;

    always_ff @(posedge clkg or negedge en)
        if (!en) sync1 <= 1'b0;
        else sync1 <= 1'b1;

    always_ff @(negedge clkg or negedge en)
        if (!en) sync2 <= 1'b0;
        else sync2 <= sync1;

    assign arst_n = sync2;

    // clamps on pd, rst and READY while ARSTN is low
    assign pd_n = lpd_n & arst_n;
    assign rst_n = lrst_n & arst_n;
    assign ready = lready & arst_n;

    ricochet_seq seq (
        .clk(clkg), .arst_n(arst_n), .cmp(cmp),
        .pd_n(lpd_n), .rst_n(lrst_n), .ch(ch), .dac(dac), .dout(dout),
        .phi1(phi1), .phi2(phi2), .strobe(strobe), .dstb(dstb), .ready(lready)
    );

    ricochet_model modulator (
        .clk(clkg), .pd_n(pd_n), .rst_n(rst_n), .ch(ch), .dac(dac), .dout(dout),
        .phi1(phi1), .phi2(phi2), .strobe(strobe), .v_s(v_s), .cmp(cmp)
    );

    // shunt voltage, DC plus an optional sine
    always @(posedge clk)
        v_s = v_s_dc + v_s_amp * $sin(2.0 * PI * v_s_freq * $realtime * 1.0e-9);

    initial begin
        void'($value$plusargs("v_s=%f", v_s_dc));
        void'($value$plusargs("v_s_amp=%f", v_s_amp));
        void'($value$plusargs("v_s_freq=%f", v_s_freq));
        void'($value$plusargs("en_ns=%f", en_ns));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("bits=%s", bits_file));
        // EN low from power-on resets the synchroniser and, through ARSTN, the sequencer
        en = 1'b0;
        out = $fopen(bits_file, "w");
        if (out == 0) begin
            $display("model_bench: cannot write %s", bits_file);
            $fatal(1);
        end
        #(en_ns);
        en = 1'b1;
    end

    // write DOUT while DSTB and READY are high, as the host reads it
    always @(negedge clk) begin
        if (dstb && ready) begin
            if (written == 0) $display("model_bench: READY at %0.3f us after EN", ($realtime - en_ns) * 1.0e-3);
            $fwrite(out, "%0d\n", dout);
            written++;
            if (written == cycles) begin
                $fclose(out);
                $display("model_bench: %0d bits written to %s", written, bits_file);
                $finish;
            end
        end
    end

endmodule
