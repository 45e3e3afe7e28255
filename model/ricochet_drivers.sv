// ricochet drivers around the sequencer
`timescale 1ns/1ps

module ricochet_drivers (
    input  logic clk,
    input  logic en,
    input  logic lpd_n,
    input  logic lrst_n,
    input  logic lready,
    output logic clkg,
    output logic arst_n,
    output logic pd_n,
    output logic rst_n,
    output logic ready
);

    logic en_latched, sync1, sync2;

    // gate CLK with EN latched while CLK is low
    always_latch if (!clk) en_latched = en;
    assign clkg = clk & en_latched;

    // synchronise the reset release, second stage on the falling edge
    always_ff @(posedge clkg or negedge en)
        if (!en) sync1 <= 1'b0;
        else sync1 <= 1'b1;

    always_ff @(negedge clkg or negedge en)
        if (!en) sync2 <= 1'b0;
        else sync2 <= sync1;

    assign arst_n = sync2;

    // clamp pd, rst and READY while ARSTN is low
    assign pd_n = lpd_n & arst_n;
    assign rst_n = lrst_n & arst_n;
    assign ready = lready & arst_n;

endmodule
