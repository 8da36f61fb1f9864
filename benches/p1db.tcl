# p1db: compression staircase at the tester's code
#
# The tester's code (benches/tester.tcl), then benches/p1db.sp at that code at the
# corner. The fine window must hold the P1dB drive and the overdrive level land within
# 0.5 dB of P1dB + 6 dB; if not, the window moves to the found drive and the deck runs
# again, at most twice more.
source [file join [file dirname [info script]] tester.tcl]
set deck benches/p1db.sp
set reruns 2
set names {p1db_dbm pin1db_dbm gain_db ampm_deg vce_peak_v pae_pct h3_dbc idd_p1db_ma
           vce_peak_od_v ifollow_min_ua vb_shift_mv window_ok od_ok}

set code [tester::trim $deck]
set params [list code $code]
set figs [tester::run $deck {*}$params]
tester::want $figs p1db $names
for {set n 0} {![dict get $figs window_ok] || ![dict get $figs od_ok]} {incr n} {
    if {$n >= $reruns} {
        tester::fail "the P1dB drive [dict get $figs pin1db_dbm] dBm is still outside the fine window after $reruns reruns"
    }
    dict set params pin_fine [format %.2f [dict get $figs pin1db_dbm]]
    set figs [tester::run $deck {*}$params]
    tester::want $figs p1db $names
}

tester::relay $figs
tester::figure reruns $n
tester::figure code $code
