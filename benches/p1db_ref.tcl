# p1db_ref: P1dB and AM-PM against the time step

source [file join [file dirname [info script]] tester.tcl]
set deck benches/p1db.sp
# points a period, in turn, until both figures hold twice running
set schedule {64 128 256 512}
set hold_p1db 0.05             ;# dB from the step before
set hold_ampm 0.2              ;# deg from the step before
set names {p1db_dbm pin1db_dbm gain_db ampm_deg window_ok settle_ratio points}

# the P1dB drive that p1db read at this corner (signoff sim --at pin=DBM)
set pin [tester::need SIGNOFF_PIN]
if {![string is double -strict $pin]} { tester::fail "pin '$pin' is not a drive in dBm" }

set probes [tester::schematic pa_pair pa_bias]
set code [tester::trim $deck]

# short schedule: the staircase's lowest level, then the drive and 0.25 dB either side
set params [list code $code probes $probes pin_fine [format %.3f $pin] \
                ncoarse 1 nlow 0 cstep 12.25 nfine 3 fstep 0.25 strict 1]
# no overdrive: the last fine level read again
lappend params odb 0.25 nod 0
# the first fine level follows a 12.25 dB step: three dwells (36 ns left it at 2.5 of its tolerance)
lappend params dwell0 36n dwellc 72n

set converged 0
set small 0
set last {}
foreach ppp $schedule {
    set t0 [clock milliseconds]
    set figs [tester::run $deck {*}$params ppp $ppp]
    set minutes [expr {([clock milliseconds] - $t0)/60000.0}]
    tester::want $figs p1db_ref $names
    if {![dict get $figs window_ok]} {
        tester::fail "at $ppp points a period the P1dB drive is [dict get $figs pin1db_dbm] dBm, outside $pin +- 0.25 dBm"
    }
    foreach name {p1db_dbm pin1db_dbm gain_db ampm_deg settle_ratio points} {
        tester::figure ${name}_$ppp [dict get $figs $name]
    }
    tester::figure minutes_$ppp $minutes
    # moves from the step before
    if {$last ne ""} {
        set dp [expr {[dict get $figs p1db_dbm] - [dict get $last p1db_dbm]}]
        set da [expr {[dict get $figs ampm_deg] - [dict get $last ampm_deg]}]
        tester::figure p1db_move_db_$ppp $dp
        tester::figure ampm_move_deg_$ppp $da
        # two moves in a row within the holds: one small move can come before larger ones
        if {abs($dp) < $hold_p1db && abs($da) < $hold_ampm} { incr small } else { set small 0 }
        if {$small >= 2} {
            set converged 1
            break
        }
    }
    set last $figs
}
if {!$converged} {
    puts stderr "p1db_ref: P1dB or AM-PM still moved at $ppp points a period: not converged"
}

tester::figure p1db_ref_dbm [dict get $figs p1db_dbm]
tester::figure pin1db_ref_dbm [dict get $figs pin1db_dbm]
tester::figure ampm_ref_deg [dict get $figs ampm_deg]
tester::figure converged $converged
tester::figure ppp_ref $ppp
tester::figure pin_dbm $pin
tester::figure code $code
