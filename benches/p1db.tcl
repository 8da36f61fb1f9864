# p1db: compression staircase at the tester's code

source [file join [file dirname [info script]] staircase.tcl]
set deck $staircase::deck
set names {p1db_dbm pin1db_dbm gain_db ampm_deg vce_peak_v pae_pct h3_dbc idd_p1db_ma
           vce_peak_od_v ib_od_min_ua vb_shift_mv window_ok od_ok}

# junction rise and followers probed only where the netlist holds the schematic's pair and bias
set probes [tester::schematic pa_pair pa_bias]
if {$probes} { lappend names ifollow_min_ua settle_tk strict_min }

set figs [staircase::run $names]
set code $staircase::code
set params $staircase::params
set n $staircase::n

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
tester::figure g_ss_db $staircase::g_ss
tester::figure code $code
