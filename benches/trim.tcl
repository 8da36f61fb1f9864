# trim: production trim, then Iq at the corner

source [file join [file dirname [info script]] tester.tcl]
set deck benches/trim.sp
set target 20.0

# tester's readings
lassign [tester::readings $deck] idd0 idd31
if {$idd31 <= $idd0} { tester::fail "idd31 $idd31 mA is not above idd0 $idd0 mA: the DAC does not move Iq" }
lassign [tester::procedure idd0=$idd0 idd31=$idd31] status code
set trimmable [expr {$status == 0}]
if {!$trimmable} {
    set code [expr {max(0, min(31, round(31*($target - $idd0)/($idd31 - $idd0))))}]
}

# third reading at the programmed code
set iddv [dict get [tester::quiescent $deck 27 1.2 3.3 code $code] idd_ma]
set readback_ok 0
if {$trimmable} {
    set readback_ok [expr {[lindex [tester::procedure idd0=$idd0 idd31=$idd31 iddv=[format %.4f $iddv]] 0] == 0}]
}

# supply sensitivity at 27 C
set i [dict create]
foreach {key vdd vddb} {vl 1.14 3.3 vh 1.26 3.3 bl 1.2 3.135 bh 1.2 3.465} {
    dict set i $key [dict get [tester::quiescent $deck 27 $vdd $vddb code $code] idd_ma]
}

# at the corner: trimmed and mid code
set figs [tester::run $deck code $code]
tester::want $figs trim {idd_ma iddb_ma pdc_mw imbalance_pct}
set idd [dict get $figs idd_ma]
set mid [tester::run $deck code 16]
tester::want $mid trim {idd_ma}

tester::figure idd0_ma $idd0
tester::figure idd31_ma $idd31
tester::figure code $code
tester::figure trimmable $trimmable
tester::figure iddv_ma $iddv
tester::figure readback_ok $readback_ok
tester::figure idd_trimmed_ma $idd
tester::figure idd_error_pct [expr {100.0*abs($idd - $target)/$target}]
tester::figure idd_untrimmed_ma [dict get $mid idd_ma]
tester::figure imbalance_pct [dict get $figs imbalance_pct]
tester::figure didd_dvcc_pct [expr {100.0*([dict get $i vh] - [dict get $i vl])/(2*$iddv)}]
tester::figure didd_dvddb_pct [expr {100.0*([dict get $i bh] - [dict get $i bl])/(2*$iddv)}]
tester::figure pdc_mw [dict get $figs pdc_mw]
tester::figure iddb_ma [dict get $figs iddb_ma]
