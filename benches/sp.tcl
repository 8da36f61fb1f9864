# sp: trim, then the small-signal decks
source [file join [file dirname [info script]] tester.tcl]

# tester's code, or a given one
if {[llength $argv] > 0} {
    set code [lindex $argv 0]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { tester::fail "code '$code' is not 0 to 31" }
} else {
    set code [tester::trim benches/sp.sp]
}

# amplifier, then core alone
set figs [tester::run benches/sp.sp code $code]
tester::want $figs sp {s21_db s11_max_db s22_db k_min_dm delta_max_dm k_min_cm delta_max_cm s21_cm_db s11_cm_db}
set core [tester::run benches/sp_core.sp code $code]
tester::want $core sp_core {k_min_core delta_max_core}
tester::relay $figs
tester::relay $core
tester::figure code $code

# muted: EN low, the code held
set off [tester::run benches/sp.sp code $code enable 0]
tester::want $off sp_muted {s21_db s11_max_db s22_db}
tester::figure mute_iso_db [dict get $off s21_db]
tester::figure mute_s11_db [dict get $off s11_max_db]
tester::figure mute_s22_db [dict get $off s22_db]

# drawn inductances at x0.5 and x2
foreach scale {0.5 2} tag {x0p5 x2} {
    set amp [tester::run benches/sp.sp code $code lscale $scale]
    tester::want $amp sp_$tag {s11_max_db k_min_dm k_min_cm}
    set alone [tester::run benches/sp_core.sp code $code lscale $scale]
    tester::want $alone sp_core_$tag {k_min_core}
    set s11($tag) [dict get $amp s11_max_db]
    lappend k(dm) [dict get $amp k_min_dm]
    lappend k(cm) [dict get $amp k_min_cm]
    lappend k(core) [dict get $alone k_min_core]
}
foreach mode {dm cm core} { set k($mode) [tcl::mathfunc::min {*}$k($mode)] }
tester::figure k_drawn_l [tcl::mathfunc::min $k(dm) $k(cm) $k(core)]
foreach mode {dm cm core} { tester::figure k_drawn_l_$mode $k($mode) }
foreach tag {x0p5 x2} { tester::figure s11_${tag}_db $s11($tag) }
