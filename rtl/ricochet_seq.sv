// ricochet sequencer and phase generator
`timescale 1ns/1ps

module ricochet_seq #(
    parameter int WAKE_CYCLES = 56,
    parameter int CHOP_BITS = 7
) (
    input  logic clk,
    input  logic arst_n,
    input  logic cmp,
    output logic pd_n,
    output logic rst_n,
    output logic ch,
    output logic dac,
    output logic dout,
    output logic phi1,
    output logic phi2,
    output logic strobe,
    output logic dstb,
    output logic ready
);

    logic [1:0] sync;
    logic [1:0] slot;
    logic [5:0] wake;
    logic [CHOP_BITS-1:0] chop;
    logic running;
    logic cycle_edge;
    logic start;
    logic ch_next;

    // release reset two clocks after the always-on reset lifts
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign pd_n = sync[1];
    assign rst_n = running;

    // slot s3 ends here, so the next cycle starts with its DAC update
    assign cycle_edge = sync[1] && (slot == 2'd3);
    assign start = !running && (wake == 6'(WAKE_CYCLES - 1));
    assign ch_next = ch ^ (running && (&chop));

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            slot <= 2'd0;
            phi1 <= 1'b0;
            phi2 <= 1'b0;
            strobe <= 1'b0;
            dstb <= 1'b0;
        end else if (sync[1]) begin
            slot <= slot + 2'd1;
            phi1 <= (slot == 2'd0);
            phi2 <= (slot == 2'd1);
            strobe <= (slot == 2'd2);
            dstb <= running && (slot == 2'd0);
        end
    end

    // count the settle time, then chop every 2**CHOP_BITS cycles
    // READY waits one cycle after rst falls, for the first bit decided with
    // the integrators released.
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            wake <= 6'd0;
            running <= 1'b0;
            chop <= '0;
            ch <= 1'b0;
            dout <= 1'b0;
            dac <= 1'b0;
            ready <= 1'b0;
        end else if (cycle_edge) begin
            if (running) begin
                chop <= chop + 1'b1;
                ch <= ch_next;
                ready <= 1'b1;
            end else begin
                wake <= wake + 6'd1;
                running <= start;
            end
            // The bit decided while the integrators were reset is never fed
            // back. With x2 held at zero that decision is set by the latch's
            // memory, so the first cycle starts from dout = 0 instead.
            if (running) begin
                dout <= cmp;
                dac <= cmp ^ ch_next;
            end
        end
    end

endmodule
