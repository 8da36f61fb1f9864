#!/usr/bin/env tclsh
# PA model: known answers and refused tables
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
set cases [file join $root tests cases]
set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set work [file join $tmp pa_model_known_[pid]]
file delete -force $work
file mkdir $work
set passed 0
set failed 0

proc verdict {ok what} {
    if {$ok} { incr ::passed; puts "PASS  $what" } else { incr ::failed; puts "FAIL  $what" }
}

# a model call: its value, or a FAIL and the default
proc call {what default script} {
    if {[catch {uplevel 1 $script} v]} {
        verdict 0 "$what: [lindex [split $v \n] 0]"
        return $default
    }
    return $v
}

proc case {name} { file join $::cases $name }

# the table's own rows, linear between them
proc rows {table} {
    set f [open $table]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} { lappend out $line }
    }
    return $out
}
proc interp {rows pin col} {
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {$pin >= [lindex $a 0] && $pin <= [lindex $b 0]} {
            set t [expr {($pin - [lindex $a 0])/([lindex $b 0] - [lindex $a 0])}]
            return [expr {[lindex $a $col] + $t*([lindex $b $col] - [lindex $a $col])}]
        }
    }
    error "pin $pin outside the table"
}

# the ramp level nearest a drive
proc at {levels pin} {
    set best {}
    foreach lv $levels {
        if {$best eq "" || abs([lindex $lv 0] - $pin) < abs([lindex $best 0] - $pin)} { set best $lv }
    }
    return $best
}

# the ramp as model::p1db runs it, 0.01 dB a level
proc ramp {table} {
    set r [rows $table]
    set start [expr {[lindex $r 0 0] - 10}]
    set stop [expr {[lindex $r end 0] + 6}]
    model::ramp $table $start $stop [expr {round(($stop - $start)*100)}] -work $::work
}

# --- header and samples ---
set lin [case model_linear.tbl]
set h [call "header" {} { model::header $lin -work $work }]
foreach {k v} {code 16 g_ss_db 10 idd_ma 20 p1db_dbm 10 iso_db -42 wake_us 1.1 rows 16 pin_first -20 pin_last 10} {
    set ok [expr {[dict exists $h $k] && abs([dict get $h $k] - $v) < 1e-9}]
    verdict $ok "header: $k = $v[expr {[dict exists $h $k] ? "" : " (missing)"}]"
}
# 0 V, 0 dBm at 0.3162 V, and -90 deg stay where they are
set a0 [expr {sqrt(0.2)}]
lassign [call "samples" {{} {}} { model::through $lin [list 0 $a0 0] [list 0 0 -$a0] -work $work }] yi yq
set g [expr {sqrt(10.0)}]
set want [list 0 0 [expr {$g*$a0}] 0 0 [expr {-$g*$a0}]]
set got {}
foreach i $yi q $yq { lappend got $i $q }
set ok [expr {[llength $got] == 6}]
foreach w $want v $got { if {$ok && abs($v - $w) > 1e-9} { set ok 0 } }
verdict $ok "samples: x = 0 gives y = 0; 0 dBm and -90 deg through 10 dB: $got"

# --- linear table ---
set lv [call "linear ramp" {} { ramp $lin }]
set dev 0.0
set dph 0.0
set n 0
foreach l $lv {
    lassign $l pin pout ph
    if {$pin > 10.0} continue
    incr n
    set dev [expr {max($dev, abs($pout - $pin - 10.0))}]
    set dph [expr {max($dph, abs($ph))}]
}
verdict [expr {$n > 3900 && $dev <= 0.001 && $dph <= 0.001}] \
    "linear: gain 10 dB within [format %.6f $dev] dB, phase within [format %.6f $dph] deg over $n levels (within 0.001)"
set top [at $lv 16.0]
verdict [expr {$top ne "" && abs([lindex $top 1] - 20.0) <= 0.001}] "linear: 6 dB over the last row, held at 20 dBm: $top"
set e [call "linear EVM" {} { model::evm $lin -work $work }]
verdict [expr {$e ne "" && [dict get $e evm_pct] < 0.1}] \
    "linear: EVM [expr {$e ne "" ? [format %.4f [dict get $e evm_pct]] : "none"}] % (below 0.1)"
verdict [expr {$e ne "" && abs([dict get $e pout_avg_dbm] - 4.0) <= 0.05 && [dict get $e symbols] == 1920}] \
    "linear: average output 4 dBm (p1db_dbm 10 less 6 dB), 1920 symbols: $e"

# --- hard limiter: 10 dB to 5 dBm, knee at -5 dBm ---
set lim [case model_limiter.tbl]
set p1 [call "limiter P1dB" {} { model::p1db $lim -work $work }]
verdict [expr {$p1 ne "" && abs($p1 - 5.0) <= 0.02}] "limiter: model P1dB $p1 dBm, the limit 5 dBm (within 0.02 dB)"
# 3 dB under the limit: the peaks (PAPR 6.1 dB) clip
set e [call "limiter EVM" {} { model::evm $lim -backoff 3 -work $work -out [file join $work rx.txt] }]
if {$e ne ""} {
    # the same waveform at the same average drive, clipped here
    set w [model::waveform 2000 1]
    lassign [model::power [dict get $w wi] [dict get $w wq]] w_dbm
    set s [expr {pow(10, ([dict get $e pin_avg_dbm] - $w_dbm)/20.0)}]
    set amax [expr {sqrt(0.2*pow(10, 0.5))}]
    set ci {}
    set cq {}
    foreach i [dict get $w wi] q [dict get $w wq] {
        set xi [expr {$s*$i*sqrt(10.0)}]
        set xq [expr {$s*$q*sqrt(10.0)}]
        set r [expr {hypot($xi, $xq)}]
        if {$r > $amax} { set xi [expr {$xi*$amax/$r}]; set xq [expr {$xq*$amax/$r}] }
        lappend ci $xi
        lappend cq $xq
    }
    set direct [dict get [model::measure $w $ci $cq] evm_pct]
    set evm [dict get $e evm_pct]
    verdict [expr {$direct > 0.5 && abs($evm - $direct) <= 0.02*$direct}] \
        "limiter: EVM [format %.4f $evm] %, clipped here [format %.4f $direct] % (within 2 %, above 0.5 %)"
    verdict [expr {abs([dict get $e pout_avg_dbm] - 2.0) <= 0.05}] \
        "limiter: average output [format %.3f [dict get $e pout_avg_dbm]] dBm, want 2 (within 0.05)"
    set f [open [file join $work rx.txt]]; set rx [split [string trim [read $f]] \n]; close $f
    verdict [expr {[llength $rx] == 1920 && [llength [lindex $rx 0]] == 2}] "limiter: -out wrote [llength $rx] symbols, i q a line"
}
# the level it cannot reach: 3 dB over the limit
set bad [catch {model::evm $lim -backoff -3 -work $work} msg]
verdict [expr {$bad && [string match "*average output*after 6 runs*" $msg]}] \
    "limiter: 8 dBm average refused ([lindex [split $msg \n] 0])"

# --- constant AM-PM, +5 deg ---
set am [case model_ampm.tbl]
set lv [call "AM-PM ramp" {} { ramp $am }]
set bad 0
foreach l $lv { if {abs([lindex $l 2] - 5.0) > 0.005} { incr bad } }
verdict [expr {[llength $lv] > 0 && $bad == 0}] \
    "ampm: phase +5.00 deg at every level ([format %.4f [lindex $lv 0 2]] at the lowest, $bad off)"
set e [call "AM-PM EVM" {} { model::evm $am -work $work }]
verdict [expr {$e ne "" && [dict get $e evm_pct] < 0.1}] \
    "ampm: EVM [expr {$e ne "" ? [format %.4f [dict get $e evm_pct]] : "none"}] % (below 0.1: the complex gain takes it)"

# --- AM-PM rising to +8 deg ---
set rise [case model_ampm_rise.tbl]
set rr [rows $rise]
set lv [call "rising ramp" {} { ramp $rise }]
foreach pin {-5.0 3.3 -20.0} {
    set want [interp $rr $pin 2]
    set l [at $lv $pin]
    verdict [expr {$l ne "" && abs([lindex $l 0] - $pin) < 1e-6 && abs([lindex $l 2] - $want) <= 0.001}] \
        "rise: phase at $pin dBm [lindex $l 2] deg, table [format %.4f $want] deg"
}
set l [at $lv 14.0]
verdict [expr {$l ne "" && abs([lindex $l 2] - 8.0) <= 0.001}] "rise: over the table held at +8 deg: [lindex $l 2]"

# --- mute and wake: -37.5 dB muted, on 1.25 us after en rises, 10 dB and +5 deg on ---
set mu [case model_mute.tbl]
set h [call "mute header" {} { model::header $mu -work $work }]
verdict [expr {$h ne "" && [dict get $h iso_db] == -37.5 && [dict get $h wake_us] == 1.25}] \
    "mute: header iso_db -37.5, wake_us 1.25: [expr {$h ne "" ? "[dict get $h iso_db], [dict get $h wake_us]" : "none"}]"
set x1 {0.3 -0.2}                         ;# -1.9 dBm, inside the table
set x2 {2.0 1.0}                          ;# 14 dBm, over it: on would limit
set g_iso [expr {pow(10, -37.5/20.0)}]
set g_on [expr {sqrt(10.0)}]
set ph [expr {5.0*acos(-1)/180.0}]
proc muted {x} { lmap v $x { expr {$::g_iso*$v} } }
proc table_on {x} {
    lassign $x i q
    list [expr {$::g_on*(cos($::ph)*$i - sin($::ph)*$q)}] [expr {$::g_on*(sin($::ph)*$i + cos($::ph)*$q)}]
}
# t_ns en x, and the answer; en is high from time zero
set plan [list \
    10       1 $x1 on    "on from time zero" \
    100      0 $x1 muted "en falls: muted at once" \
    200      0 $x2 muted "muted over the table: no limiter" \
    300      1 $x1 muted "en rises at 300 ns: still muted" \
    1549.999 1 $x1 muted "1 ps before the wake (1550 ns)" \
    1550     1 $x1 on    "at the wake" \
    1550.001 1 $x1 on    "1 ps after the wake" \
    2000     0 $x1 muted "en falls: muted at once" \
    2100     1 $x1 muted "en rises at 2100 ns" \
    2400     0 $x1 muted "falls at 2400 ns" \
    2500     1 $x1 muted "rises again at 2500 ns" \
    3350     1 $x1 muted "the first rise's wake: superseded" \
    3749.999 1 $x1 muted "1 ps before the second rise's wake (3750 ns)" \
    3750.001 1 $x1 on    "1 ps after it" \
]
set steps {}
foreach {t en x state what} $plan { lappend steps [list $t $en {*}$x] }
set ys [call "gate" {} { model::gate $mu $steps -work $work }]
set n 0
foreach {t en x state what} $plan {
    set y [lindex $ys $n]
    incr n
    set want [expr {$state eq "muted" ? [muted $x] : [table_on $x]}]
    lassign $want wi wq
    # 1e-9 of |y|: a factor of 2, a sign or a phase is far outside
    set ok [expr {[llength $y] == 3 && abs([lindex $y 0] - $t) < 5e-4
                  && hypot([lindex $y 1] - $wi, [lindex $y 2] - $wq) <= 1e-9*hypot($wi, $wq)}]
    verdict $ok "mute: $t ns, en $en, $state ($what): y [lrange $y 1 2], want [format "%.9e %.9e" $wi $wq]"
}

# --- the EVM measure alone ---
set w [model::waveform 2000 1]
set wi [dict get $w wi]
set wq [dict get $w wq]
# IQ image y = x + d conj(x), d = 0.02: 2 %
set d 0.02
set yi [lmap i $wi { expr {$i*(1 + $d)} }]
set yq [lmap q $wq { expr {$q*(1 - $d)} }]
set m [dict get [model::measure $w $yi $yq] evm_pct]
verdict [expr {abs($m - 2.0) <= 0.05}] "measure: IQ image d = 0.02 gives [format %.4f $m] %, want 2.00 (within 0.05)"
# a complex gain alone: nothing
set yi {}
set yq {}
foreach i $wi q $wq { lappend yi [expr {0.5*$i - 0.3*$q}]; lappend yq [expr {0.3*$i + 0.5*$q}] }
set m [dict get [model::measure $w $yi $yq] evm_pct]
verdict [expr {$m < 0.1}] "measure: a complex gain alone gives [format %.4f $m] % (below 0.1)"
# a ramp that never compresses
set bad [catch {model::compress {{-10 0 0} {0 10 0} {10 20.5 0}}} msg]
verdict [expr {$bad && [string match "*never compresses*" $msg]}] "measure: no 1 dB compression refused ($msg)"

# --- refused tables ---
proc refused {name pattern} {
    set table [case $name]
    set bad [catch {model::header $table -work $::work} msg]
    set said [regexp -line $pattern $msg line]
    verdict [expr {$bad && $said}] "refused: $name[expr {$said ? " ([string trim $line])" : ", wanted /$pattern/, got: $msg"}]"
}
refused model_bad_column.tbl {pa_model: \S+model_bad_column\.tbl line 6: 2 columns, want 3}
refused model_bad_extra.tbl {pa_model: \S+model_bad_extra\.tbl line 6: 4 columns, want 3}
refused model_bad_number.tbl {pa_model: \S+model_bad_number\.tbl line 6: '-6\.0x0' is not a number}
refused model_bad_order.tbl {pa_model: \S+model_bad_order\.tbl line 7: pin -16\.000 dBm does not rise}
refused model_bad_key.tbl {pa_model: \S+model_bad_key\.tbl line 2: the header has no key 'p1db_dbm'}
refused model_bad_key_iso.tbl {pa_model: \S+model_bad_key_iso\.tbl line 2: the header has no key 'iso_db'}
refused model_bad_key_wake.tbl {pa_model: \S+model_bad_key_wake\.tbl line 2: the header has no key 'wake_us'}
refused model_bad_iso.tbl {pa_model: \S+model_bad_iso\.tbl line 2: iso_db '-42dB' is not a number}
refused model_bad_wake.tbl {pa_model: \S+model_bad_wake\.tbl line 2: wake_us '1\.1\.0' is not a number}
refused model_bad_wake_sign.tbl {pa_model: \S+model_bad_wake_sign\.tbl line 2: wake_us '-1\.10' is not a number of 0 or more}
refused model_bad_header.tbl {pa_model: \S+model_bad_header\.tbl: no header line}
refused model_bad_rows.tbl {pa_model: \S+model_bad_rows\.tbl: fewer than 2 rows \(1\)}
refused model_absent.tbl {pa_model: cannot open the table '\S+model_absent\.tbl'}

if {$failed == 0} { file delete -force $work }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
