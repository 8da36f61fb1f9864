# staircase: the tester's code, the fine window, one settled staircase

source [file join [file dirname [info script]] tester.tcl]

namespace eval staircase {
    variable deck benches/p1db.sp
    variable reruns 2
    # set by run: the tester's code, the deck's parameters, the small-signal gain,
    # the reruns made and the log of the staircase whose figures it returns
    variable code
    variable params
    variable g_ss
    variable n
    variable log
}

# the staircase's figures, checked for names
proc staircase::run {names} {
    variable deck; variable reruns
    variable code; variable params; variable g_ss; variable n; variable log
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
    # estimate, fitted on the junction-neutralised pair's five extracted corners and ffx_cold:
    # 10.42 dBm at typ, the swing above a 0.45 V knee, 0.144 dB a dB of small-signal gain,
    # -0.0024 dB a kelvin
    set g_ss [dict get $ac g_ss_db]
    set temp [tester::need SIGNOFF_TEMP]
    set p1db_est [expr {10.42 + 20*log10(($vdd - 0.45)/0.75) + 0.144*($g_ss - 11.87) - 0.0024*($temp - 27)}]
    set params [list code $code probes [tester::schematic pa_pair pa_bias] \
                    pin_fine [format %.2f [expr {$p1db_est - $g_ss + 1}]]]
    # schedule set from the command line (signoff sim --at dwell=120n)
    foreach name {dwell ncoarse nlow cstep nfine fstep nod pin_fine} {
        set var SIGNOFF_[string toupper $name]
        if {[info exists ::env($var)]} { dict set params $name $::env($var) }
    }
    set figs [step $names]
    # a P1dB outside the fine window: the staircase again, centred on it
    for {set n 0} {![dict get $figs window_ok]} {incr n} {
        if {$n >= $reruns} {
            tester::fail "the P1dB drive [dict get $figs pin1db_dbm] dBm is still outside the fine window after $reruns reruns"
        }
        dict set params pin_fine [format %.2f [dict get $figs pin1db_dbm]]
        set figs [step $names]
    }
    return $figs
}

# one staircase run and its log
proc staircase::step {names} {
    variable deck; variable params; variable log
    set figs [tester::run $deck {*}$params]
    set log [file join [tester::need SIGNOFF_DIR] [file rootname [file tail $deck]]_$tester::runs.log]
    if {![file readable $log]} { tester::fail "the staircase's log $log is missing" }
    tester::want $figs p1db $names
    return $figs
}
