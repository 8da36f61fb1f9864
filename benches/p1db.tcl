# p1db: compression staircase at the tester's code

source [file join [file dirname [info script]] tester.tcl]
set deck benches/p1db.sp
set reruns 2
set names {p1db_dbm pin1db_dbm gain_db ampm_deg vce_peak_v pae_pct h3_dbc idd_p1db_ma
           vce_peak_od_v ib_od_min_ua vb_shift_mv window_ok od_ok}

# junction rise and followers probed only where the netlist holds the schematic's pair and bias
set probes [tester::schematic pa_pair pa_bias]
if {$probes} { lappend names ifollow_min_ua settle_tk strict_min }

set code [tester::trim $deck]

# fine window from the small-signal gain
set acctl {.control
set num_threads=1
op
ac lin 1 30e9 30e9
let e = v(esp) - v(esn)
let vo = v(rfout_p) - v(rfout_n)
let g_ss_db = 10*log10(mag(vo)^2/200) - 10*log10(mag(e)^2/800)
print g_ss_db
.endc}
set ac [tester::ngspice p1db_ac [tester::compose $deck [tester::corner_header] [list code $code] $acctl]]
tester::want $ac p1db_ac {g_ss_db}
set vdd [tester::need SIGNOFF_VDD]
# estimate, fitted on the compact pair's five extracted corners: 10.04 dBm at typ, the swing
# above a 0.45 V knee, 0.219 dB a dB of small-signal gain, -0.0002 dB a kelvin
set g_ss [dict get $ac g_ss_db]
set temp [tester::need SIGNOFF_TEMP]
set p1db_est [expr {10.04 + 20*log10(($vdd - 0.45)/0.75) + 0.219*($g_ss - 11.87) - 0.0002*($temp - 27)}]
set params [list code $code probes $probes pin_fine [format %.2f [expr {$p1db_est - $g_ss + 1}]]]
# schedule set from the command line (signoff sim --at dwell=120n)
foreach name {dwell ncoarse nlow cstep nfine fstep nod pin_fine} {
    set var SIGNOFF_[string toupper $name]
    if {[info exists ::env($var)]} { dict set params $name $::env($var) }
}
set figs [tester::run $deck {*}$params]
tester::want $figs p1db $names
# a P1dB outside the fine window: the staircase again, centred on it
for {set n 0} {![dict get $figs window_ok]} {incr n} {
    if {$n >= $reruns} {
        tester::fail "the P1dB drive [dict get $figs pin1db_dbm] dBm is still outside the fine window after $reruns reruns"
    }
    dict set params pin_fine [format %.2f [dict get $figs pin1db_dbm]]
    set figs [tester::run $deck {*}$params]
    tester::want $figs p1db $names
}

# an overdrive level off P1dB + 6 dB: that level alone, warmed up at the P1dB drive
set odb 6
set od_rerun 0
if {![dict get $figs od_ok]} {
    set od [tester::run $deck {*}$params odonly 1 ncoarse 1 nlow 0 cstep 0 nfine 1 \
                pin_fine [format %.3f [dict get $figs pin1db_dbm]]]
    tester::want $od p1db_od {od_db vce_peak_od_v ib_od_p_ua ib_od_n_ua vb_od_p_mv vb_od_n_mv iddb_od_ua settle_ratio}
    if {abs([dict get $od od_db] - $odb) >= 0.5} {
        tester::fail "the overdrive-only level is [dict get $od od_db] dB above the P1dB drive, not $odb"
    }
    # shifts from the lowest level: the staircase's to the P1dB drive, then this run's from it
    set vp [expr {[dict get $figs vb_p1db_p_mv] + [dict get $od vb_od_p_mv]}]
    set vn [expr {[dict get $figs vb_p1db_n_mv] + [dict get $od vb_od_n_mv]}]
    dict set figs vb_shift_mv [expr {abs($vn) > abs($vp) ? $vn : $vp}]
    dict set figs iddb_od_shift_ua [expr {[dict get $figs iddb_p1db_shift_ua] + [dict get $od iddb_od_ua]}]
    foreach name {od_db vce_peak_od_v ib_od_p_ua ib_od_n_ua} { dict set figs $name [dict get $od $name] }
    dict set figs ib_od_min_ua [expr {min([dict get $od ib_od_p_ua], [dict get $od ib_od_n_ua])}]
    if {$probes} { dict set figs ifollow_min_ua [dict get $od ifollow_min_ua] }
    dict set figs settle_ratio_od [dict get $od settle_ratio]
    dict set figs od_ok 1
    set od_rerun 1
}

tester::relay $figs
tester::figure schematic_probes $probes
tester::figure reruns $n
tester::figure od_rerun $od_rerun
tester::figure g_ss_db [dict get $ac g_ss_db]
tester::figure code $code
