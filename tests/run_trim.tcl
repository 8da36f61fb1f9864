#!/usr/bin/env tclsh
# trim procedure cases

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim.cases]
set proc  [file join $root trim trim.tcl]

proc run {args} {
    # Returns {status stdout stderr}.
    set out [file tempfile outname]
    set err [file tempfile errname]
    close $out; close $err
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$args >$outname 2>$errname} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set f [open $outname]; set so [read $f]; close $f
    set f [open $errname]; set se [read $f]; close $f
    file delete $outname $errname
    return [list $status $so $se]
}

set passed 0
set failed 0
set f [open $cases]
set n 0
while {[gets $f line] >= 0} {
    incr n
    if {[regexp {^\s*(#|$)} $line]} continue
    set parts [split $line |]
    if {[llength $parts] != 3} {
        puts "FAIL  line $n: not EXPECT | ARGUMENTS | WHAT: $line"
        incr failed
        continue
    }
    lassign [lmap p $parts {string trim $p}] expect argline what
    lassign [run $proc {*}[split [regsub -all {\s+} $argline " "] " "]] status so se
    if {$expect eq "refused"} {
        set ok [expr {$status == 2 && $so eq "" && [string trim $se] ne ""}]
    } elseif {[string is integer -strict $expect]} {
        set ok [expr {$status == 0 && $so eq "$expect\n" && $se eq ""}]
    } else {
        puts "FAIL  line $n: EXPECT '$expect' is neither a code nor 'refused'"
        incr failed
        continue
    }
    if {$ok} {
        incr passed
        puts "ok    $what"
    } else {
        incr failed
        puts "FAIL  $what: wanted $expect, got status $status, stdout '[string trim $so]', stderr '[string trim $se]'"
    }
}
close $f
if {$passed + $failed == 0} {
    puts "FAIL  no case read from $cases"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
