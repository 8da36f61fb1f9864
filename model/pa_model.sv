// pa_model: complex-envelope model of the PA
`timescale 1ns / 1ps

module pa_model #(
    parameter string TABLE = ""          // pin_dbm pout_dbm phase_deg rows under a corner header
) (
    input  logic       en,               // 1 on, 0 muted
    input  real        x_i,              // input envelope: V peak across 100 ohm differential
    input  real        x_q,
    output real        y_i,              // output envelope: same reference
    output real        y_q,
    output real        g_ss_db,          // header: small-signal gain
    output real        idd_ma,           // header: quiescent current
    output real        p1db_dbm,         // header: output P1dB of the circuit
    output logic [4:0] code              // header: trim code
);

    localparam real PI = 3.14159265358979323846;
    localparam real W0 = 0.2;            // |x|^2 at 0 dBm: 2 x 100 ohm x 1 mW

    // the table, row by row
    real   pin_db[$];                    // drive axis: dBm available from the source
    real   gain_db[$];                   // pout - pin
    real   phase_deg[$];                 // relative to the first row
    real   a_top;                        // last row's output amplitude: the limiter
    int    rows = 0;
    logic  loaded = 1'b0;

    // muted: header figures
    real   iso_db;                       // S21 with the amplifier muted
    real   wake_us;                      // rise of en to the table's response
    real   g_iso;                        // 10^(iso_db/20)

    // one line's words
    string tok[$];

    // dBm of an amplitude and back
    function automatic real dbm(input real a);
        return 10.0*$log10(a*a/W0);
    endfunction

    function automatic real amp(input real p);
        return $sqrt(W0*$pow(10.0, p/10.0));
    endfunction

    // a decimal number, nothing else
    function automatic bit is_number(input string s);
        int i, n, mant, expo;
        i = 0; n = s.len(); mant = 0; expo = 0;
        if (i < n && (s[i] == "+" || s[i] == "-")) i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; mant++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; mant++; end
        end
        if (mant == 0) return 1'b0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; expo++; end
            if (expo == 0) return 1'b0;
        end
        return i == n;
    endfunction

    // split a line at blanks
    task automatic split(input string s);
        int i, b;
        tok.delete();
        b = -1;
        for (i = 0; i <= s.len(); i++) begin
            if (i == s.len() || s[i] == " " || s[i] == 8'd9 || s[i] == 8'd10 || s[i] == 8'd13) begin
                if (b >= 0) tok.push_back(s.substr(b, i - 1));
                b = -1;
            end else if (b < 0) begin
                b = i;
            end
        end
    endtask

    // the header's value for a key
    task automatic header_value(input string key, input int ln, output string v);
        int i;
        for (i = 0; i + 1 < tok.size(); i += 2)
            if (tok[i] == key) begin
                v = tok[i + 1];
                return;
            end
        $fatal(1, "pa_model: %s line %0d: the header has no key '%s' (wants corner code g_ss_db idd_ma p1db_dbm iso_db wake_us)",
               TABLE, ln, key);
    endtask

    // read the table at time zero
    initial begin : read_table
        int    fd, ln, n, k, header;
        string line, v;
        real   r[3];
        header = 0;
        ln = 0;
        if (TABLE == "") $fatal(1, "pa_model: no TABLE given");
        fd = $fopen(TABLE, "r");
        if (fd == 0) $fatal(1, "pa_model: cannot open the table '%s'", TABLE);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n == 0) break;
            ln++;
            split(line);
            if (tok.size() == 0) continue;
            // comments, and the header among them
            v = tok[0];
            if (v[0] == "#") begin
                if (tok[0] == "#") void'(tok.pop_front());
                else tok[0] = tok[0].substr(1, tok[0].len() - 1);
                if (tok.size() == 0 || tok[0] != "corner") continue;
                if (header != 0)
                    $fatal(1, "pa_model: %s line %0d: a second header (the first on line %0d)", TABLE, ln, header);
                if (tok.size() % 2 != 0)
                    $fatal(1, "pa_model: %s line %0d: the header is not key-value pairs", TABLE, ln);
                header = ln;
                header_value("corner", ln, v);
                header_value("code", ln, v);
                if (!is_number(v) || v.atoreal() != $floor(v.atoreal()) || v.atoreal() < 0 || v.atoreal() > 31)
                    $fatal(1, "pa_model: %s line %0d: code '%s' is not an integer 0 to 31", TABLE, ln, v);
                code = v.atoi();
                header_value("g_ss_db", ln, v);
                if (!is_number(v)) $fatal(1, "pa_model: %s line %0d: g_ss_db '%s' is not a number", TABLE, ln, v);
                g_ss_db = v.atoreal();
                header_value("idd_ma", ln, v);
                if (!is_number(v)) $fatal(1, "pa_model: %s line %0d: idd_ma '%s' is not a number", TABLE, ln, v);
                idd_ma = v.atoreal();
                header_value("p1db_dbm", ln, v);
                if (!is_number(v)) $fatal(1, "pa_model: %s line %0d: p1db_dbm '%s' is not a number", TABLE, ln, v);
                p1db_dbm = v.atoreal();
                header_value("iso_db", ln, v);
                if (!is_number(v)) $fatal(1, "pa_model: %s line %0d: iso_db '%s' is not a number", TABLE, ln, v);
                iso_db = v.atoreal();
                header_value("wake_us", ln, v);
                if (!is_number(v) || v.atoreal() < 0)
                    $fatal(1, "pa_model: %s line %0d: wake_us '%s' is not a number of 0 or more", TABLE, ln, v);
                wake_us = v.atoreal();
                continue;
            end
            // a row: pin, pout, phase
            if (tok.size() != 3)
                $fatal(1, "pa_model: %s line %0d: %0d columns, want 3 (pin_dbm pout_dbm phase_deg)",
                       TABLE, ln, tok.size());
            for (k = 0; k < 3; k++) begin
                if (!is_number(tok[k]))
                    $fatal(1, "pa_model: %s line %0d: '%s' is not a number", TABLE, ln, tok[k]);
                r[k] = tok[k].atoreal();
            end
            if (rows > 0 && r[0] <= pin_db[rows - 1])
                $fatal(1, "pa_model: %s line %0d: pin %s dBm does not rise above the row before (%0.3f dBm)",
                       TABLE, ln, tok[0], pin_db[rows - 1]);
            pin_db.push_back(r[0]);
            gain_db.push_back(r[1] - r[0]);
            phase_deg.push_back(r[2]);
            rows++;
        end
        $fclose(fd);
        if (header == 0)
            $fatal(1, "pa_model: %s: no header line '# corner .. code .. g_ss_db .. idd_ma .. p1db_dbm .. iso_db .. wake_us ..'", TABLE);
        if (rows < 2)
            $fatal(1, "pa_model: %s: fewer than 2 rows (%0d)", TABLE, rows);
        a_top = amp(pin_db[rows - 1] + gain_db[rows - 1]);
        g_iso = $pow(10.0, iso_db/20.0);
        loaded = 1'b1;
    end

    // the row at or below a drive inside the table
    function automatic int row_below(input real p);
        int lo, hi, mid;
        lo = 0; hi = rows - 1;
        while (hi - lo > 1) begin
            mid = (lo + hi)/2;
            if (pin_db[mid] <= p) lo = mid; else hi = mid;
        end
        return lo;
    endfunction

    // on: en high, and wake_us past its last rise
    logic  on = 1'b0;
    int    rises = 0;                    // rises of en after time zero
    int    woke = 0;                     // the rise whose wake_us has passed
    initial begin : wake
        logic was;
        was = 1'b0;
        wait (loaded);                   // wake_us read
        forever begin
            if (en === 1'b1 && !was && $realtime > 0) begin  // en high at time zero: on from the start
                rises++;
                woke <= #(wake_us*1000.0) rises;  // timescale 1 ns; a later rise supersedes it
            end
            was = en === 1'b1;
            on = was && woke == rises;   // a fall (or x, z) mutes at once
            @(en or woke);
        end
    end

    // y = G(|x|) exp(j Phi(|x|)) x/|x| on, y = 10^(iso_db/20) x muted
    always @* begin : envelope
        real a, p, t, b, phi, c, s;
        int  k;
        a = $sqrt(x_i*x_i + x_q*x_q);
        if (!loaded || a == 0.0) begin
            y_i = 0.0;
            y_q = 0.0;
        end else if (!on) begin
            y_i = g_iso*x_i;             // a real gain: no AM-PM muted
            y_q = g_iso*x_q;
        end else begin
            p = dbm(a);
            // |y| and Phi: the first row's gain below the table, the last row's output above it
            if (p <= pin_db[0]) begin
                b = a*$pow(10.0, gain_db[0]/20.0);
                phi = phase_deg[0];
            end else if (p >= pin_db[rows - 1]) begin
                b = a_top;
                phi = phase_deg[rows - 1];
            end else begin
                k = row_below(p);
                t = (p - pin_db[k])/(pin_db[k + 1] - pin_db[k]);
                b = a*$pow(10.0, (gain_db[k] + t*(gain_db[k + 1] - gain_db[k]))/20.0);
                phi = phase_deg[k] + t*(phase_deg[k + 1] - phase_deg[k]);
            end
            c = $cos(phi*PI/180.0);
            s = $sin(phi*PI/180.0);
            y_i = b*(c*x_i - s*x_q)/a;
            y_q = b*(s*x_i + c*x_q)/a;
        end
    end

endmodule
