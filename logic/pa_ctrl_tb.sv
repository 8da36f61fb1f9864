// pa_ctrl_tb: self-checking trim register bench
`timescale 1ns / 1ps

module pa_ctrl_tb;

    localparam time HALF = 5ns;           // 10 ns clock, as the flow's SDC
    localparam logic [4:0] MID = 5'd16;   // the reset code

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdi = 1'b0;
    logic       ld = 1'b0;
    logic [4:0] t;
    logic       armed = 1'b0;
    int         failures = 0;
    int         checks = 0;

    pa_ctrl dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .t(t));

    always #HALF clk = ~clk;

    // X or Z on t after the first reset
    always @(t) begin
        if (armed && (^t) === 1'bx) begin
            failures++;
            $display("FAIL t went unknown: t = %b at %0t", t, $time);
        end
    end

    // one check of t
    task automatic check(input logic [4:0] want, input string what);
        checks++;
        if ((^t) === 1'bx || t !== want) begin
            failures++;
            $display("FAIL %s: t = %b, want %b at %0t", what, t, want, $time);
        end
    endtask

    // one clock: drive after the falling edge, look after the rising one
    task automatic cycle(input logic s, input logic l);
        @(negedge clk);
        sdi = s;
        ld  = l;
        @(posedge clk);
        #1;
    endtask

    // five bits, T4 first, no load
    task automatic shift(input logic [4:0] code, input logic [4:0] held);
        for (int i = 4; i >= 0; i--) begin
            cycle(code[i], 1'b0);
            check(held, $sformatf("shifting %0d without load", code));
        end
    endtask

    // one load strobe
    task automatic load(input logic [4:0] code);
        cycle(1'b0, 1'b1);
        check(code, $sformatf("load of %0d", code));
    endtask

    initial begin
        // times in ns
        $timeformat(-9, 0, " ns", 0);

        // reset after time zero
        #(HALF / 2);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check(MID, "reset asserted");
        @(posedge clk);
        #1;
        check(MID, "clock in reset");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(MID, "first clock after reset");

        // every code, MSB first
        for (int code = 0; code < 32; code++) begin
            shift(5'(code), 5'(code == 0 ? MID : code - 1));
            load(5'(code));
        end

        // tester's order: 10000 is 16, not 1
        shift(5'b10000, 5'd31);
        load(5'd16);

        // ten shifts without a load
        shift(5'b01010, MID);
        shift(5'b00111, MID);

        // reset during operation
        shift(5'b00101, MID);
        load(5'd5);
        shift(5'b11111, 5'd5);
        @(posedge clk);
        #(HALF / 2);
        rst_n = 1'b0;
        #1;
        check(MID, "reset mid-cycle, at once");
        @(posedge clk);
        #1;
        check(MID, "clock in reset");
        @(negedge clk);
        rst_n = 1'b1;
        sdi   = 1'b1;
        ld    = 1'b1;
        @(posedge clk);
        #1;
        check(5'd0, "load after reset: shift register cleared");
        shift(5'b01101, 5'd0);
        load(5'd13);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
