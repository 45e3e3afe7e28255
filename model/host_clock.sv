// host clock at 20.48 MHz
`timescale 1ns/1ps

module host_clock (
    output logic clk
);

    localparam real HALF_PERIOD = 0.5e9 / 20.48e6;

    // first rise at 20 ns, as in the whole deck
    initial begin
        clk = 1'b0;
        #20;
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

endmodule
