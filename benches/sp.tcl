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
tester::want $figs sp {s21_db s11_max_db s22_db k_min_dm delta_max_dm k_min_cm delta_max_cm s21_cm_db}
set core [tester::run benches/sp_core.sp code $code]
tester::want $core sp_core {k_min_core delta_max_core}
tester::relay $figs
tester::relay $core
tester::figure code $code
