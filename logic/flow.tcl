# flow: the trim register through the stock OpenROAD flow

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set config [file join $here flow config.mk]
set sdc    [file join $here flow pa_ctrl.sdc]
set work   [file join $root build logic_flow]
set base   ihp-sg13g2/pa_ctrl/base

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# tools and sources
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set to the OpenROAD flow"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach src [list $config $sdc [file join $here pa_ctrl.sv]] {
    if {![file readable $src]} { fail "cannot read $src" }
}

# a fresh work folder
file delete -force $work
file mkdir $work
set ::env(LOGIC_DIR) $here

# synthesis to the routed and reported design
set log [file join $work flow.log]
set start [clock milliseconds]
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
                LOGIC_DIR=$here finish >$log 2>@1} out]} {
    fail "the flow stopped ($out), log in $log:\n[join [lrange [split [slurp $log] \n] end-20 end] \n]"
}
puts stderr [format "flow: routed in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

set results [file join $work results $base]
set reports [file join $work reports $base]
set logs    [file join $work logs $base]

# routed DRC: the detailed router's report and its last count
set rpt [file join $reports 5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type:} [slurp $rpt]]
set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = ([0-9]+)\.} \
                [slurp [file join $logs 5_2_route.log]]]
if {$counts eq ""} { fail "5_2_route.log has no final violation count" }
set drc [lindex $counts end]
if {$drc != $markers} { fail "the router counted $drc violations, its report $markers" }

# both corners on the routed design, the committed SDC
set lib [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set sta [file join $work sta.tcl]
set script {
define_corners slow fast
read_liberty -corner slow @LIB@/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @LIB@/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db @RESULTS@/6_final.odb
read_sdc @SDC@
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
foreach c {slow fast} {
    puts "slack $c [worst_slack -max -corner $c] [worst_slack -min -corner $c]"
}
report_design_area
puts "die [ord::get_die_area]"
}
set f [open $sta w]
puts $f [string map [list @LIB@ $lib @RESULTS@ $results @SDC@ $sdc] $script]
close $f
set stalog [file join $work sta.log]
if {[catch {exec openroad -exit -no_init -threads 1 $sta >$stalog 2>@1} out]} {
    fail "openroad's timing run failed ($out), log in $stalog"
}
set text [slurp $stalog]
if {[regexp -line {^\[ERROR} $text]} { fail "openroad's timing run reported an error, log in $stalog" }

# worst of both corners
set number {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
foreach c {slow fast} {
    if {![regexp -line "^slack $c $number $number\$" $text -> setup($c) hold($c)]} {
        fail "no slack at $c in $stalog"
    }
    foreach v [list $setup($c) $hold($c)] {
        if {abs($v) > 1e3} { fail "no constrained path at $c (slack $v), log in $stalog" }
    }
}
set setup_ns [expr {min($setup(slow), $setup(fast))}]
set hold_ns  [expr {min($hold(slow), $hold(fast))}]
if {![regexp -line {^Design area ([0-9.]+) um\^2} $text -> area]} { fail "no design area in $stalog" }
if {![regexp -line "^die $number $number $number $number\$" $text -> x0 y0 x1 y1]} {
    fail "no die area in $stalog"
}

puts [format "setup_slack_ns = %.4f" $setup_ns]
puts [format "hold_slack_ns = %.4f" $hold_ns]
foreach c {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $c $setup($c)]
    puts [format "hold_slack_%s_ns = %.4f" $c $hold($c)]
}
puts "drc_violations = $drc"
puts "area_um2 = $area"
puts [format "die_area_um2 = %.1f" [expr {($x1 - $x0) * ($y1 - $y0)}]]
