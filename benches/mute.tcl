# mute: muted operating point, wake and mute at the tester's code and at codes 0 and 31

source [file join [file dirname [info script]] tester.tcl]
set deck benches/mute.sp
set names {ivcc_off_ua ivddb_off_ua iq_off_ua iq_ma settle_q_pct enb_on_v wake_us wake_ok wake_peak mute_vce_v idd_end_ua}

# the tester reads codes 0 and 31 with EN high
set code [tester::trim benches/trim.sp]
set worst [dict create iq_off_ua 0 wake_us 0 wake_peak 0 mute_vce_v 0 enb_on_v 0]
foreach c [list $code 0 31] {
    set figs [tester::run $deck code $c]
    tester::want $figs mute $names
    if {[dict get $figs settle_q_pct] > 0.1} { tester::fail "code $c: the quiescent run is still moving ([dict get $figs settle_q_pct] %)" }
    # still outside 1 % near the window's end: no wake time to give
    if {![dict get $figs wake_ok]} { tester::fail "code $c: VCC's current not within 1 % before the window ends" }
    set tag [expr {$c == $code ? "trim" : "c$c"}]
    foreach name {iq_off_ua ivcc_off_ua ivddb_off_ua wake_us wake_peak mute_vce_v iq_ma} {
        tester::figure ${name}_$tag [dict get $figs $name]
    }
    dict for {name value} $worst {
        if {[dict get $figs $name] > $value} { dict set worst $name [dict get $figs $name] }
    }
}
# the worst of the three codes
tester::relay $worst
tester::figure code $code
