#!/usr/bin/env tclsh
# p1db deck: known answers and refused inputs
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test p1db]
file mkdir $work
set deck [file join $root benches p1db.sp]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

proc verdict {ok what} {
    if {$ok} { incr ::passed; puts "PASS  $what" } else { incr ::failed; puts "FAIL  $what" }
}

# The deck with a stand-in in place of bight_relay and parameters set.
# Returns {status figures log-text}; status is 1 on an ngspice error or exit.
proc run {tag netlist args} {
    global root work deck
    # no schematic devices in a stand-in
    dict set args probes 0
    spit [file join $work header.spice] ".param vdd=1.2\n.param vddb=3.3\n.temp 27\n"
    set out {}
    set seen {}
    foreach line [split [slurp $deck] \n] {
        if {[regexp -nocase {^\s*\.include\s+cells/bight_relay\.spice\s*$} $line]} {
            set line ".include $netlist"; lappend seen include
        } elseif {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> name] && [dict exists $args $name]} {
            set line ".param $name = [dict get $args $name]"; lappend seen $name
        }
        lappend out $line
    }
    foreach key [concat include [dict keys $args]] {
        if {$key ni $seen} { puts "FAIL  $tag: the deck has no line for $key"; exit 1 }
    }
    set out [linsert $out 1 ".include [file join $work header.spice]"]
    set cir [file join $work $tag.cir]
    set log [file join $work $tag.log]
    spit $cir [join $out \n]
    file delete $log
    set status [catch {exec ngspice -b $cir -o $log 2>@1}]
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    if {[regexp -nocase -line {\m(error|fatal|aborted)\M} $text]} { set status 1 }
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figs $name $value
        }
    }
    return [list $status $figs $text]
}

# Closed form of the compressor: y = a1 x + a3 x^3 + b3 x^2 xq, |x|^2 = u = 200 Pav.
set a1 6.324555320
set a3 -9.4
set b3 19.7
proc fund {u} {
    global a1 a3 b3
    list [expr {$a1 + 0.75*$a3*$u}] [expr {-0.25*$b3*$u}]
}
proc gain {u} { lassign [fund $u] re im; expr {10*log10(($re*$re + $im*$im)/4.0)} }
proc phase {u} { lassign [fund $u] re im; expr {atan2($im, $re)*180/acos(-1)} }
proc h3 {u} {
    global a3 b3
    lassign [fund $u] re im
    expr {20*log10($u*hypot($a3, $b3)/4.0/hypot($re, $im))}
}
proc udrive {dbm} { expr {200.0*pow(10, $dbm/10.0)*1e-3} }
proc dbm {u} { expr {10*log10($u/200.0/1e-3)} }
# peak of VCC + y/2 over a period at drive u
proc vcepk {u} {
    global a1 a3 b3
    set x [expr {sqrt($u)}]
    set best -1e9
    for {set i 0} {$i < 7200} {incr i} {
        set t [expr {$i*acos(-1)/3600}]
        set c [expr {$x*cos($t)}]; set s [expr {$x*sin($t)}]
        set y [expr {$a1*$c + $a3*$c*$c*$c + $b3*$c*$c*$s}]
        set best [expr {max($best, 1.2 + $y/2)}]
    }
    return $best
}

# Expected figures for a schedule whose lowest level is at pin0 dBm.
proc expected {pin0} {
    set u0 [udrive $pin0]
    set g1 [expr {[gain $u0] - 1}]
    set lo $u0
    set hi [expr {$u0*10}]
    while {[gain $hi] > $g1} { set hi [expr {$hi*2}] }
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {($lo + $hi)/2}]
        if {[gain $mid] > $g1} { set lo $mid } else { set hi $mid }
    }
    set u1 [expr {($lo + $hi)/2}]
    set pin1 [dbm $u1]
    set p1 [expr {$pin1 + $g1}]
    set pdc [expr {1.2*20e-3 + 3.3*1.01e-3}]
    dict create p1db_dbm $p1 pin1db_dbm $pin1 gain_db [gain $u0] \
        ampm_deg [expr {abs([phase $u1] - [phase $u0])}] h3_dbc [h3 $u1] \
        vce_peak_v [vcepk $u1] idd_p1db_ma 20.0 vb_shift_mv 0.0 \
        ib_od_min_ua 50.0 iddb_od_shift_ua 0.0 \
        pae_pct [expr {100*(pow(10, $p1/10.0) - pow(10, $pin1/10.0))*1e-3/$pdc}]
}

# --- known answer: the deck as it stands ---
set window {pin_fine -3 ncoarse 13 dwell 22n}
set short [concat $window {dwell 4n}]
set pin0 [expr {-3 - 1.5 - 13}]
set want [expected $pin0]
lassign [run known [file join $cases p1db_compressor.spice] {*}$window] status figs text
verdict [expr {$status == 0}] "known: the deck runs on the compressor"
foreach {name tol} {p1db_dbm 0.05 pin1db_dbm 0.05 gain_db 0.02 ampm_deg 0.1 h3_dbc 0.1
                    vce_peak_v 0.005 idd_p1db_ma 0.001 pae_pct 0.1 vb_shift_mv 0.001
                    ib_od_min_ua 0.001 iddb_od_shift_ua 0.001} {
    set w [dict get $want $name]
    if {![dict exists $figs $name]} {
        verdict 0 "known: $name missing (closed form [format %.4f $w])"
        continue
    }
    set got [dict get $figs $name]
    set ok [expr {[string is double -strict $got] && abs($got - $w) <= $tol}]
    verdict $ok [format "known: %-12s %10.4f, closed form %10.4f, tolerance %g" $name $got $w $tol]
}
foreach {name value} {window_ok 1 od_ok 1 levels 27 probes 0} {
    set ok [expr {[dict exists $figs $name] && [dict get $figs $name] == $value}]
    verdict $ok "known: $name = $value"
}

# --- known answer: the overdrive level alone, warmed up at the P1dB drive ---
set pin1 [dict get $want pin1db_dbm]
lassign [run odonly [file join $cases p1db_compressor.spice] dwell 22n odonly 1 ncoarse 1 nlow 0 \
             cstep 0 nfine 1 pin_fine [format %.4f $pin1]] status figs text
verdict [expr {$status == 0}] "odonly: the deck runs on the compressor"
set wod [dict create od_db 6.0 vce_peak_od_v [vcepk [udrive [expr {$pin1 + 6}]]] ib_od_p_ua 50.0 \
             vb_od_p_mv 0.0 iddb_od_ua 0.0 levels 3]
# the peak falls between 64 samples a period, and the overdrive sharpens it
foreach {name tol} {od_db 0.01 vce_peak_od_v 0.015 ib_od_p_ua 0.001 vb_od_p_mv 0.001 iddb_od_ua 0.001 levels 0} {
    set w [dict get $wod $name]
    set ok [expr {[dict exists $figs $name] && abs([dict get $figs $name] - $w) <= $tol}]
    set got [expr {[dict exists $figs $name] ? [dict get $figs $name] : "missing"}]
    verdict $ok "odonly: $name $got, closed form [format %.4f $w], tolerance $tol"
}
verdict [expr {![dict exists $figs p1db_dbm]}] "odonly: no P1dB of its own"

# --- known answer: p1db_ref's short schedule at 128 points a period ---
set pinr [format %.3f [expr {$pin1 + 0.1}]]
lassign [run ref [file join $cases p1db_compressor.spice] pin_fine $pinr ncoarse 1 nlow 0 cstep 12.25 \
             nfine 3 fstep 0.25 odb 0.25 nod 0 dwell0 36n dwellc 72n ppp 128] status figs text
verdict [expr {$status == 0}] "ref: the deck runs on the compressor"
set wref [expected [expr {$pinr - 12.5}]]
foreach {name tol} {p1db_dbm 0.05 pin1db_dbm 0.05 gain_db 0.02 ampm_deg 0.1} {
    set w [dict get $wref $name]
    set ok [expr {[dict exists $figs $name] && abs([dict get $figs $name] - $w) <= $tol}]
    set got [expr {[dict exists $figs $name] ? [dict get $figs $name] : "missing"}]
    verdict $ok "ref: $name $got, closed form [format %.4f $w], tolerance $tol"
}
foreach {name value} {window_ok 1 levels 5} {
    set ok [expr {[dict exists $figs $name] && [dict get $figs $name] == $value}]
    verdict $ok "ref: $name = $value"
}
# the step limit: four times as many points as at 64
set ok [expr {[dict exists $figs points] && [dict get $figs points] >= 128*30e9*156e-9}]
verdict $ok "ref: at least 128 points a period"

# --- inputs that must be refused ---
proc refused {tag what netlist pattern args} {
    lassign [run $tag $netlist {*}$args] status figs text
    set said [regexp -nocase -line $pattern $text line]
    set ok [expr {$status != 0 && $said && ![dict exists $figs p1db_dbm]}]
    verdict $ok "$tag: $what[expr {$said ? " ([string trim $line])" : ", wanted /$pattern/"}]"
}
refused missing "no netlist" [file join $cases p1db_absent.spice] {could not find include file} {*}$short
refused empty "an empty netlist" [file join $cases p1db_empty.spice] {(unknown subckt|error).*} {*}$short
refused syntax "a syntax error" [file join $cases p1db_syntax.spice] {error.*} {*}$short
refused linear "a part that never compresses 1 dB" [file join $cases p1db_linear.spice] \
    {^p1db error: the sweep never reaches 1 dB} {*}$short
refused unsettled "emitter currents still moving" [file join $cases p1db_unsettled.spice] \
    {^p1db error: level \d+ has not settled} {*}$short
refused window "windows longer than the level" [file join $cases p1db_compressor.spice] \
    {^p1db error: a level is shorter} {*}$window dwell 1n
refused nlow "more short coarse levels than coarse levels" [file join $cases p1db_compressor.spice] \
    {^p1db error: nlow must lie} {*}$window nlow 13

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
