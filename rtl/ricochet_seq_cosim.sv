// d_cosim wrapper of the sequencer
`timescale 1ns/1ps

module ricochet_seq_cosim (
    input  logic [2:0] in_vec,
    output logic [9:0] out_vec
);

    // d_cosim maps the first node of a vector to its most significant bit
    ricochet_seq seq (
        .clk(in_vec[2]),
        .arst_n(in_vec[1]),
        .cmp(in_vec[0]),
        .pd_n(out_vec[9]),
        .rst_n(out_vec[8]),
        .ch(out_vec[7]),
        .dac(out_vec[6]),
        .dout(out_vec[5]),
        .phi1(out_vec[4]),
        .phi2(out_vec[3]),
        .strobe(out_vec[2]),
        .dstb(out_vec[1]),
        .ready(out_vec[0])
    );

endmodule
