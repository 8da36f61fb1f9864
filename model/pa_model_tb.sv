// pa_model_tb: ramp, file and gate benches of the PA model
`timescale 1ns / 1ps

// the table: iverilog -DPA_TABLE=\"path\" (Icarus 13 binds no parameter to a string parameter's override)
`ifndef PA_TABLE
  `define PA_TABLE ""
`endif

module pa_model_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real W0 = 0.2;            // |x|^2 at 0 dBm across 100 ohm differential

    logic       en = 1'b1;               // on unless the gate bench steps it
    real        x_i = 0.0, x_q = 0.0;
    real        y_i, y_q, g_ss_db, idd_ma, p1db_dbm;
    logic [4:0] code;

    pa_model #(.TABLE(`PA_TABLE)) dut (
        .en(en), .x_i(x_i), .x_q(x_q), .y_i(y_i), .y_q(y_q),
        .g_ss_db(g_ss_db), .idd_ma(idd_ma), .p1db_dbm(p1db_dbm), .code(code)
    );

    // one plusarg as a number
    function automatic real number(input string name);
        string v;
        real   r;
        if (!$value$plusargs({name, "=%s"}, v)) $fatal(1, "pa_model_tb: +%s= missing", name);
        if (!dut.is_number(v)) $fatal(1, "pa_model_tb: +%s=%s is not a number", name, v);
        r = v.atoreal();
        return r;
    endfunction

    // ramp: pin_dbm pout_dbm phase_deg a line, real input
    task automatic ramp;
        real start, stop, pin, a, b;
        int  steps, k;
        start = number("start");
        stop  = number("stop");
        steps = $rtoi(number("steps"));
        if (steps < 1) $fatal(1, "pa_model_tb: +steps must be 1 or more");
        $display("# pin_dbm pout_dbm phase_deg");
        for (k = 0; k <= steps; k++) begin
            pin = start + (stop - start)*k/steps;
            a = $sqrt(W0*$pow(10.0, pin/10.0));
            x_i = a;
            x_q = 0.0;
            #1;
            b = $sqrt(y_i*y_i + y_q*y_q);
            $display("%.6f %.6f %.6f", pin, 10.0*$log10(b*b/W0), $atan2(y_q, y_i)*180.0/PI);
        end
        $display("levels = %0d", steps + 1);
    endtask

    // file: x_i x_q a line in, y_i y_q a line out
    task automatic samples;
        string fin, fout, line, rest;
        int    fi, fo, n, ln;
        real   xi, xq;
        if (!$value$plusargs("in=%s", fin)) $fatal(1, "pa_model_tb: +in= missing");
        if (!$value$plusargs("out=%s", fout)) $fatal(1, "pa_model_tb: +out= missing");
        fi = $fopen(fin, "r");
        if (fi == 0) $fatal(1, "pa_model_tb: cannot open the samples '%s'", fin);
        fo = $fopen(fout, "w");
        if (fo == 0) $fatal(1, "pa_model_tb: cannot write '%s'", fout);
        ln = 0;
        while (!$feof(fi)) begin
            line = "";
            n = $fgets(line, fi);
            if (n == 0) break;
            ln++;
            rest = "";
            if ($sscanf(line, "%f %f %s", xi, xq, rest) != 2)
                $fatal(1, "pa_model_tb: %s line %0d: want two numbers, x_i x_q", fin, ln);
            x_i = xi;
            x_q = xq;
            #1;
            $fdisplay(fo, "%.12e %.12e", y_i, y_q);
        end
        $fclose(fi);
        $fclose(fo);
        $display("samples = %0d", ln);
    endtask

    // gate: t_ns en x_i x_q a line in, set at t; t_ns y_i y_q a line out, read at the end of t
    task automatic gate;
        string fin, fout, line, rest;
        int    fi, fo, n, ln, e;
        real   t, xi, xq;
        if (!$value$plusargs("in=%s", fin)) $fatal(1, "pa_model_tb: +in= missing");
        if (!$value$plusargs("out=%s", fout)) $fatal(1, "pa_model_tb: +out= missing");
        fi = $fopen(fin, "r");
        if (fi == 0) $fatal(1, "pa_model_tb: cannot open the steps '%s'", fin);
        fo = $fopen(fout, "w");
        if (fo == 0) $fatal(1, "pa_model_tb: cannot write '%s'", fout);
        ln = 0;
        while (!$feof(fi)) begin
            line = "";
            n = $fgets(line, fi);
            if (n == 0) break;
            ln++;
            rest = "";
            if ($sscanf(line, "%f %d %f %f %s", t, e, xi, xq, rest) != 4 || (e != 0 && e != 1))
                $fatal(1, "pa_model_tb: %s line %0d: want t_ns, en 0 or 1, x_i, x_q", fin, ln);
            if (t <= $realtime)
                $fatal(1, "pa_model_tb: %s line %0d: %.3f ns is not after %.3f ns", fin, ln, t, $realtime);
            #(t - $realtime);
            en = e[0];
            x_i = xi;
            x_q = xq;
            $fstrobe(fo, "%.3f %.12e %.12e", $realtime, y_i, y_q);  // the time step settled
        end
        #1;  // the last strobe written
        $fclose(fi);
        $fclose(fo);
        $display("steps = %0d", ln);
    endtask

    initial begin
        #1;  // the model reads its table at time zero
        $display("header code %0d g_ss_db %.6f idd_ma %.6f p1db_dbm %.6f iso_db %.6f wake_us %.6f",
                 code, g_ss_db, idd_ma, p1db_dbm, dut.iso_db, dut.wake_us);
        $display("table rows %0d pin_first %.6f pin_last %.6f",
                 dut.rows, dut.pin_db[0], dut.pin_db[dut.rows - 1]);
        if ($test$plusargs("ramp")) ramp;
        else if ($test$plusargs("file")) samples;
        else if ($test$plusargs("gate")) gate;
        else if (!$test$plusargs("info")) $fatal(1, "pa_model_tb: no mode (+info, +ramp, +file or +gate)");
        $display("done");
        $finish;
    end

endmodule
