// ricochet macro model bench
`timescale 1ns/1ps

module model_bench;

    localparam real PI = 3.14159265358979;

    // stimulus, from plusargs
    real v_s_dc = 0.02, v_s_amp = 0.0, v_s_freq = 1.0e3;
    real en_ns = 500.0;
    int cycles = 256;
    string bits_file = "bits.txt";

    logic clk;
    logic en;
    logic clkg, arst_n, pd_n, rst_n, ready;
    logic cmp, lpd_n, lrst_n, ch, dac, dout, phi1, phi2, strobe, dstb, lready;
    real v_s = 0.0;
    int written = 0;
    int out;

    host_clock host (.clk(clk));

    ricochet_macro macro (.*);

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
