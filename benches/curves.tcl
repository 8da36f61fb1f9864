# curves: the datasheet's sweeps at one corner

source [file join [file dirname [info script]] tester.tcl]
set dir [tester::need SIGNOFF_DIR]
set corner [tester::need SIGNOFF_CORNER]
set code [tester::trim benches/sp.sp]

# Sdd21, Sdd11, K in both modes, 1-60 GHz: the sp deck's own wide sweep, written out
set out [file join $dir sp_$corner.txt]
set anchor "let s21_cm_db = db(c21\[58\])\n"
set spctl [tester::control_of benches/sp.sp]
if {[string first $anchor $spctl] < 0} { tester::fail "benches/sp.sp has no wide sweep to write out" }
set spctl [string map [list $anchor "${anchor}let sdd21_db = db(d21)\nlet sdd11_db = db(d11)\nset wr_singlescale\nset wr_vecnames\nwrdata $out sdd21_db sdd11_db kd kc\n"] $spctl]
set sp [tester::ngspice curves_sp [tester::compose benches/sp.sp [tester::corner_header] [list code $code] $spctl]]
tester::want $sp curves_sp {s21_db k_min_dm}
set points 0
if {[file readable $out]} {
    foreach line [split [tester::slurp $out] \n] {
        if {[string is double -strict [lindex $line 0]] && [llength $line] == 5} { incr points }
    }
}
if {$points != 119} { tester::fail "the S-parameter sweep wrote $points points, not 119" }

# IDD against code, and trimmed IDD against temperature, at typ
if {$corner eq "typ"} {
    set f [open [file join $dir idd_code.txt] w]
    puts $f "code idd_ma"
    for {set c 0} {$c < 32} {incr c} {
        puts $f "$c [dict get [tester::quiescent benches/trim.sp 27 1.2 3.3 code $c] idd_ma]"
    }
    close $f
    set f [open [file join $dir idd_temp.txt] w]
    puts $f "temp_c idd_ma"
    foreach t {-40 -10 27 55 85} {
        puts $f "$t [dict get [tester::quiescent benches/trim.sp $t 1.2 3.3 code $code] idd_ma]"
    }
    close $f
}
tester::figure code $code
tester::figure points $points
