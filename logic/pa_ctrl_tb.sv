// pa_ctrl_tb: self-checking trim register bench
`timescale 1ns / 1ps

module pa_ctrl_tb;

    localparam time HALF = 5ns;             // 10 ns clock, as the flow's SDC
    localparam logic [5:0] RST = 6'b010000; // the reset word: EN 0, code 16

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdi = 1'b0;
    logic       ld = 1'b0;
    logic       en;
    logic [4:0] t;
    logic       armed = 1'b0;
    int         failures = 0;
    int         checks = 0;

    pa_ctrl dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .en(en), .t(t));

    always #HALF clk = ~clk;

    // X or Z on en or t after the first reset
    always @(en, t) begin
        if (armed && (^{en, t}) === 1'bx) begin
            failures++;
            $display("FAIL output went unknown: en = %b t = %b at %0t", en, t, $time);
        end
    end

    // en or t moving without a load or a reset
    always @(en, t) begin
        if (armed && rst_n === 1'b1 && ld !== 1'b1) begin
            failures++;
            $display("FAIL moved without ld: en = %b t = %b at %0t", en, t, $time);
        end
    end

    // one check of en and t
    task automatic check(input logic [5:0] want, input string what);
        checks++;
        if ((^{en, t}) === 1'bx || {en, t} !== want) begin
            failures++;
            $display("FAIL %s: en = %b t = %b, want en = %b t = %b at %0t",
                     what, en, t, want[5], want[4:0], $time);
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

    // six bits, EN first, then T4..T0, no load
    task automatic shift(input logic [5:0] word, input logic [5:0] held);
        for (int i = 5; i >= 0; i--) begin
            cycle(word[i], 1'b0);
            check(held, $sformatf("shifting %b_%b without load", word[5], word[4:0]));
        end
    endtask

    // one load strobe
    task automatic load(input logic [5:0] word);
        cycle(1'b0, 1'b1);
        check(word, $sformatf("load of en %b code %0d", word[5], word[4:0]));
    endtask

    // reset in operation, half a clock in
    task automatic reset_now();
        @(posedge clk);
        #(HALF / 2);
        rst_n = 1'b0;
        #1;
        check(RST, "reset mid-cycle, at once");
        @(posedge clk);
        #1;
        check(RST, "clock in reset");
    endtask

    logic [5:0] last;
    logic [4:0] old = 5'd27;                // a five-clock write, EN left out

    initial begin
        // times in ns
        $timeformat(-9, 0, " ns", 0);

        // reset after time zero
        #(HALF / 2);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check(RST, "reset asserted");
        @(posedge clk);
        #1;
        check(RST, "clock in reset");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(RST, "first clock after reset");

        // every code, EN 1 then 0: EN alone, then both, change at each load
        last = RST;
        for (int code = 0; code < 32; code++) begin
            for (int e = 1; e >= 0; e--) begin
                shift({1'(e), 5'(code)}, last);
                load({1'(e), 5'(code)});
                last = {1'(e), 5'(code)};
            end
        end

        // code alone, EN held
        shift({1'b0, 5'd21}, last);
        load({1'b0, 5'd21});
        shift({1'b1, 5'd21}, {1'b0, 5'd21});
        load({1'b1, 5'd21});
        shift({1'b1, 5'd10}, {1'b1, 5'd21});
        load({1'b1, 5'd10});

        // tester's order: EN first, 1_10000 is on at 16, not 0_00011 reversed
        shift(6'b110000, {1'b1, 5'd10});
        load(6'b110000);
        // 0_00001 is muted at 1, not on at 0
        shift(6'b000001, 6'b110000);
        load(6'b000001);

        // twelve shifts without a load
        shift(6'b101010, 6'b000001);
        shift(6'b100111, 6'b000001);

        // reset during operation, on and half shifted
        shift(6'b100101, 6'b000001);
        load({1'b1, 5'd5});
        cycle(1'b1, 1'b0);
        check({1'b1, 5'd5}, "shifting before reset");
        cycle(1'b1, 1'b0);
        check({1'b1, 5'd5}, "shifting before reset");
        cycle(1'b0, 1'b0);
        check({1'b1, 5'd5}, "shifting before reset");
        reset_now();
        @(negedge clk);
        rst_n = 1'b1;
        sdi   = 1'b1;
        ld    = 1'b1;
        @(posedge clk);
        #1;
        check(6'b000000, "load after reset: shift register cleared");
        shift(6'b101101, 6'b000000);
        load({1'b1, 5'd13});

        // five clocks after a reset leave EN 0
        reset_now();
        @(negedge clk);
        rst_n = 1'b1;
        sdi   = 1'b0;
        ld    = 1'b0;
        for (int i = 4; i >= 0; i--) begin
            cycle(old[i], 1'b0);
            check(RST, "five clocks of 27 without load");
        end
        load({1'b0, old});

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
