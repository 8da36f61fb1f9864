// pa_ctrl: serial trim register
`timescale 1ns / 1ps

module pa_ctrl (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       sdi,     // serial word, EN first, then T4..T0
    input  logic       ld,      // load strobe, sampled at clk
    output logic       en,      // 1 amplifier on, 0 muted
    output logic [4:0] t        // T4..T0 to the DAC, t[4] = T4
);

    localparam logic [4:0] MID = 5'd16;   // the DAC's middle code
    localparam logic       OFF = 1'b0;    // muted until the system writes it

    logic [5:0] sr;                       // EN, T4..T0

    // shift in, EN first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sr <= '0;
        else        sr <= {sr[4:0], sdi};
    end

    // load all bits at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)  {en, t} <= {OFF, MID};
        else if (ld) {en, t} <= sr;       // EN and code together
    end

endmodule
