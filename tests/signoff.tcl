#!/usr/bin/env tclsh
# signoff run and the pending list

set config [lindex $argv 0]
if {$config eq ""} { puts stderr "usage: signoff.tcl CONFIG"; exit 2 }
set status 0
if {[catch {exec signoff run $config 2>@1} out opts]} {
    set status [lindex [dict get $opts -errorcode] 2]
}
puts $out
puts "\n== signoff/pending (what is not met or not built yet) =="
set f [open signoff/pending]; puts [read $f]; close $f
set last [lindex [split [string trim $out] \n] end]
if {[lrange [split $last " "] 0 1] ni {{SIGNOFF PASS} {SIGNOFF OPEN}}} {
    puts "signoff ended '$last' (status $status): failing"
    exit 1
}
puts "signoff ended '$last'"
exit 0
