// d_cosim wrapper of the sequencer
`timescale 1ns/1ps

module ricochet_seq_cosim (
    input  logic [2:0] in_vec,
    output logic [9:0] out_vec
);

    // one input and one output vector keep the port order fixed
    ricochet_seq seq (
        .clk(in_vec[0]),
        .arst_n(in_vec[1]),
        .cmp(in_vec[2]),
        .pd_n(out_vec[0]),
        .rst_n(out_vec[1]),
        .ch(out_vec[2]),
        .dac(out_vec[3]),
        .dout(out_vec[4]),
        .phi1(out_vec[5]),
        .phi2(out_vec[6]),
        .strobe(out_vec[7]),
        .dstb(out_vec[8]),
        .ready(out_vec[9])
    );

endmodule
