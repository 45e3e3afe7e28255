// ricochet macro model: drivers, sequencer and modulator
`timescale 1ns/1ps

module ricochet_macro (
    input  logic clk,
    input  logic en,
    input  real  v_s,
    output logic clkg,
    output logic arst_n,
    output logic pd_n,
    output logic rst_n,
    output logic ready,
    output logic cmp,
    output logic lpd_n,
    output logic lrst_n,
    output logic ch,
    output logic dac,
    output logic dout,
    output logic phi1,
    output logic phi2,
    output logic strobe,
    output logic dstb,
    output logic lready
);

    ricochet_drivers drivers (
        .clk(clk), .en(en), .lpd_n(lpd_n), .lrst_n(lrst_n), .lready(lready),
        .clkg(clkg), .arst_n(arst_n), .pd_n(pd_n), .rst_n(rst_n), .ready(ready)
    );

    ricochet_seq seq (
        .clk(clkg), .arst_n(arst_n), .cmp(cmp),
        .pd_n(lpd_n), .rst_n(lrst_n), .ch(ch), .dac(dac), .dout(dout),
        .phi1(phi1), .phi2(phi2), .strobe(strobe), .dstb(dstb), .ready(lready)
    );

    ricochet_model modulator (
        .clk(clkg), .pd_n(pd_n), .rst_n(rst_n), .ch(ch), .dac(dac), .dout(dout),
        .phi1(phi1), .phi2(phi2), .strobe(strobe), .v_s(v_s), .cmp(cmp)
    );

endmodule
