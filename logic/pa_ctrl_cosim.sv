// pa_ctrl_cosim: trim register for d_cosim
`timescale 1ns / 1ps

// d_cosim maps ports by position: inputs as declared, then outputs, MSB first
module pa_ctrl_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       ld,
    output logic       en,      // first output: EN, then T4..T0
    output logic [4:0] t        // T4..T0
);

    pa_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .en(en), .t(t));

endmodule
