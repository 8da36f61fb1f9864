# sp known answers
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sp_known.[pid]]
file delete -force $work
set passed 0
set failed 0

proc result {ok name detail} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name" } else { incr failed; puts "FAIL $name: $detail" }
}

# bench run on one netlist
proc bench {name netlist header} {
    global work env
    set dir [file join $work $name]
    file mkdir $dir
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_TEMP) 27
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VDDB) 3.3
    set rc [catch {exec [info nameofexecutable] benches/sp.tcl 16 2>@1} out]
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    list $rc $figs $out
}

# resistive network: name, expected, tolerance
set known {
    s21_db       -2.923  0.01
    s11_max_db  -22.92   0.05
    s22_db      -16.90   0.05
    k_min_dm      1.200  0.005
    delta_max_dm  0.500  0.005
    s21_cm_db    -0.828  0.01
    s11_cm_db   -20.83   0.05
    k_min_cm      1.000  0.005
    delta_max_cm  0.818  0.005
    k_min_core    1.200  0.005
    delta_max_core 0.500 0.005
    k_drawn_l     1.000  0.005
    k_drawn_l_dm  1.200  0.005
    k_drawn_l_cm  1.000  0.005
    k_drawn_l_core 1.200 0.005
    s11_x0p5_db -22.92   0.05
    s11_x2_db   -22.92   0.05
}
set header [file join $cases sp_header.spice]
lassign [bench resistive [file join $cases sp_resistive.spice] $header] rc figs out
if {$rc} {
    result 0 resistive "the bench failed: $out"
} else {
    foreach {name want tol} $known {
        if {![dict exists $figs $name]} {
            result 0 resistive.$name "not printed"
        } else {
            set got [dict get $figs $name]
            result [expr {abs($got - $want) <= $tol}] resistive.$name "got $got, want $want +- $tol"
        }
    }
}

# inputs that must fail
foreach {name netlist hdr} [list \
    missing   [file join $cases sp_nonexistent.spice] $header \
    empty     [file join $cases sp_empty.spice] $header \
    letters   [file join $cases sp_letters.spice] $header \
    truncated [file join $cases sp_truncated.spice] $header \
    open      [file join $cases sp_open.spice] $header \
    nolscale  [file join $cases sp_nolscale.spice] $header \
    noheader  [file join $cases sp_resistive.spice] [file join $cases sp_nonexistent.spice]] {
    lassign [bench $name $netlist $hdr] rc figs out
    result [expr {$rc != 0 && ![dict exists $figs s21_db]}] must_fail.$name "the bench passed: $out"
}

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
