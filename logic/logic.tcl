# logic: the trim register's self-checking bench

set here [file dirname [file normalize [info script]]]
set sources [list [file join $here pa_ctrl.sv] [file join $here pa_ctrl_tb.sv]]

proc fail {msg} {
    puts stderr "logic: $msg"
    exit 1
}

# tools and sources
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach src $sources {
    if {![file readable $src]} { fail "cannot read $src" }
}

# a folder of its own
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
    set own 0
} else {
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $tmp pa_ctrl_logic_[pid]]
    set own 1
}
file mkdir $dir
set vvp [file join $dir pa_ctrl_tb.vvp]
set log [file join $dir pa_ctrl_tb.log]

# compile
file delete $vvp
if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$sources 2>@1} out]} {
    fail "iverilog failed:\n$out"
}
if {![file exists $vvp]} { fail "iverilog wrote no $vvp" }

# run, bounded by the bench's own count
set status [catch {exec timeout 120 vvp -n $vvp >$log 2>@1} out]
set f [open $log]; set text [read $f]; close $f
if {$status} { fail "vvp failed or timed out ($out), log in $log:\n$text" }

# both figures, each once
set figs [dict create]
set shown 0
foreach line [split $text \n] {
    if {[regexp {^(failures|checks) = ([0-9]+)$} [string trim $line] -> name value]} {
        if {[dict exists $figs $name]} { fail "$name printed twice, log in $log" }
        dict set figs $name $value
    } elseif {[string match "FAIL *" $line] && [incr shown] <= 10} {
        puts stderr $line
    }
}
foreach name {failures checks} {
    if {![dict exists $figs $name]} { fail "the bench printed no '$name = N', log in $log" }
}
if {[dict get $figs checks] == 0} { fail "the bench made no checks, log in $log" }
if {$shown > 10} { puts stderr "logic: [expr {$shown - 10}] more failures in $log" }
if {$own && $shown == 0} { file delete -force $dir }

puts "failures = [dict get $figs failures]"
puts "checks = [dict get $figs checks]"
