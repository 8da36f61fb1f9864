// pa_ctrl: serial trim register
`timescale 1ns / 1ps

module pa_ctrl (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       sdi,     // serial code, T4 first
    input  logic       ld,      // load strobe, sampled at clk
    output logic [4:0] t        // T4..T0 to the DAC, t[4] = T4
);

    localparam logic [4:0] MID = 5'd16;   // the DAC's middle code

    logic [4:0] sr;

    // shift in, MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sr <= '0;
        else        sr <= {sr[3:0], sdi};
    end

    // load all bits at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)  t <= MID;
        else if (ld) t <= sr;
    end

endmodule
