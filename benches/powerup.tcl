# powerup: both supply orders at the tester's code

source [file join [file dirname [info script]] tester.tcl]
set deck benches/powerup.sp
set names {iq_ma ic_q_p_ma ic_q_n_ma ic_peak_ratio_bf ic_peak_ratio_cf settle_bf_us settle_cf_us
           ic_peak_ratio settle_us settled_all}

set code [tester::trim $deck]
set figs [tester::run $deck code $code]
tester::want $figs powerup $names
if {[dict get $figs settle_q_pct] > 0.1} { tester::fail "the quiescent run is still moving ([dict get $figs settle_q_pct] %)" }
# Iq still outside 1 % at the end: watch past the row's 10 us, so the figure is a bound that fails it
if {![dict get $figs settled_all]} {
    set figs [tester::run $deck code $code tobs 11u tmax 2n]
    tester::want $figs powerup $names
}
tester::relay $figs
tester::figure code $code

# muted: EN low through both orders
set off [tester::run $deck code $code enable 0]
tester::want $off powerup_muted {ic_peak_ratio idd_end_bf_ma idd_end_cf_ma}
tester::figure muted_peak_ratio [dict get $off ic_peak_ratio]
tester::figure muted_idd_end_ua [expr {1000*max(abs([dict get $off idd_end_bf_ma]), abs([dict get $off idd_end_cf_ma]))}]
