# cosim: the trim register in Icarus loading two codes into the amplifier, muting and waking it

source [file join [file dirname [info script]] tester.tcl]
set deck benches/cosim.sp
set codea 5          ;# far below the reset code 16
set codeb 27         ;# far above it
set guard 300        ;# seconds: a failed co-simulation can hang
set sources {logic/pa_ctrl_cosim.sv logic/pa_ctrl.sv}

# tools and sources
foreach tool {iverilog timeout ngspice} {
    if {[auto_execok $tool] eq ""} { tester::fail "$tool is not on PATH" }
}
foreach src $sources {
    if {![file readable $src]} { tester::fail "cannot read $src" }
}

# the register, compiled into the run folder
set dir [tester::need SIGNOFF_DIR]
set vvp [file join $dir pa_ctrl_cosim.vvp]
file delete $vvp
if {[catch {exec iverilog -g2012 -Wall -s pa_ctrl_cosim -o $vvp {*}$sources 2>@1} out]} {
    tester::fail "iverilog failed:\n$out"
}
if {![file exists $vvp]} { tester::fail "iverilog wrote no $vvp" }

# co-simulation, d_cosim pointed at the compiled register
set text [tester::compose $deck [tester::corner_header] [list codea $codea codeb $codeb] ""]
set model {sim_args=["pa_ctrl_cosim.vvp"]}
if {[regexp -all ***=$model $text] != 1} { tester::fail "$deck does not name pa_ctrl_cosim.vvp once" }
set text [string map [list $model "sim_args=\[\"$vvp\"\]"] $text]
set tester::guard [list timeout $guard]
set figs [tester::ngspice cosim $text]
set tester::guard {}
if {[regexp -line {^.*mismatched XSPICE/co-simulator.*$} [tester::slurp [file join $dir cosim.log]] line]} {
    tester::fail "the register's ports do not match the deck: $line"
}
tester::want $figs cosim {glitches code_reset en_reset code_a code_b code_m en_m code_w en_w idd_a_ma idd_b_ma idd_w_ma idd_m_ua
    settle_a_pct settle_b_pct settle_w_pct wake_us}
if {[dict get $figs code_reset] != 16} { tester::fail "code [format %g [dict get $figs code_reset]] after the reset, not 16" }

# the trim deck at each code, same corner
foreach key {a b} code [list $codea $codeb] {
    set q [tester::quiescent benches/trim.sp [tester::need SIGNOFF_TEMP] [tester::need SIGNOFF_VDD] \
               [tester::need SIGNOFF_VDDB] code $code]
    set static($key) [dict get $q idd_ma]
}

# IDD against the static deck, the worse load
set err 0.0
foreach key {a b} {
    set e [expr {100.0*abs([dict get $figs idd_${key}_ma] - $static($key))/$static($key)}]
    set err [expr {max($err, $e)}]
}

tester::figure idd_error_pct $err
tester::figure glitches [dict get $figs glitches]
tester::figure code_a $codea
tester::figure code_a_seen [dict get $figs code_a]
tester::figure code_b $codeb
tester::figure code_b_seen [dict get $figs code_b]
tester::figure idd_a_ma [dict get $figs idd_a_ma]
tester::figure idd_b_ma [dict get $figs idd_b_ma]
tester::figure idd_a_static_ma $static(a)
tester::figure idd_b_static_ma $static(b)
tester::figure settle_a_pct [dict get $figs settle_a_pct]
tester::figure settle_b_pct [dict get $figs settle_b_pct]

# the mute: EN low from the reset and the mute's load, high after the wake; code B held through both
set held 0
foreach {name want} [list en_reset 0 en_m 0 en_w 1 code_m $codeb code_w $codeb] {
    if {[dict get $figs $name] != $want} { incr held }
    tester::figure ${name}_seen [dict get $figs $name]
}
tester::figure mute_errors $held
tester::figure idd_muted_ua [dict get $figs idd_m_ua]
tester::figure idd_woken_ma [dict get $figs idd_w_ma]
tester::figure wake_us [dict get $figs wake_us]
tester::figure woken_error_pct [expr {100.0*abs([dict get $figs idd_w_ma] - $static(b))/$static(b)}]

# each load read back from T4..T0, its IDD settled
foreach key {a b w} code [list $codea $codeb $codeb] {
    if {[dict get $figs code_$key] != $code} {
        tester::fail "load $key: T4..T0 read [format %g [dict get $figs code_$key]], not the $code loaded"
    }
    if {[dict get $figs settle_${key}_pct] > 0.1} {
        tester::fail "IDD still moving after load $key ([dict get $figs settle_${key}_pct] %)"
    }
}
