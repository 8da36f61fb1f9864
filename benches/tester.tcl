# tester: trim as a tester would, then run a deck

namespace eval tester {
    variable root [pwd]
    variable runs 0
    # command prefix for ngspice: a time-out around a co-simulation that can hang
    variable guard {}
    # tester's conditions for the trim readings
    variable trim_temp 27
    variable trim_vdd 1.2
    variable trim_vddb 3.3
}

proc tester::fail {msg} {
    puts stderr "[file rootname [file tail $::argv0]]: $msg"
    exit 1
}

proc tester::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

proc tester::slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

proc tester::spit {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# header at given conditions
proc tester::header {temp vdd vddb} {
    set lines {}
    set seen {}
    foreach line [split [slurp [need SIGNOFF_HEADER]] \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"; lappend seen temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"; lappend seen vdd
        } elseif {[regexp -nocase {^\s*\.param\s+vddb\s*=} $line]} {
            set line ".param vddb=$vddb"; lappend seen vddb
        }
        lappend lines $line
    }
    foreach key {temp vdd vddb} {
        if {$key ni $seen} { fail "the header has no $key line" }
    }
    set path [file join [need SIGNOFF_DIR] header_${temp}_${vdd}_${vddb}.spice]
    spit $path [join $lines \n]
    return $path
}

# header at the corner
proc tester::corner_header {} {
    header [need SIGNOFF_TEMP] [need SIGNOFF_VDD] [need SIGNOFF_VDDB]
}

# deck text: header, netlist, parameters
proc tester::compose {deck header params control} {
    variable root
    set text [slurp [file join $root $deck]]
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include $header" ".include [need SIGNOFF_NETLIST]"]
    set set {}
    set skip 0
    foreach line [lrange $lines 1 end] {
        if {$control ne ""} {
            if {[regexp -nocase {^\s*\.control\M} $line]} { set skip 1; continue }
            if {$skip} {
                if {[regexp -nocase {^\s*\.endc\M} $line]} { set skip 0; lappend out {*}[split $control \n] }
                continue
            }
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*\S+\s*(\$.*)?$} $line -> name note]} {
            set name [string tolower $name]
            if {[dict exists $params $name]} {
                set line [string trimright ".param $name = [dict get $params $name] $note"]
                lappend set $name
            }
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> inc] && [file pathtype $inc] eq "relative"} {
            set line ".include [file join $root $inc]"
        }
        lappend out $line
    }
    foreach name [dict keys $params] {
        if {$name ni $set} { fail "$deck has no '.param $name = ...' line of its own" }
    }
    return [join $out \n]
}

# ngspice run, printed figures
proc tester::ngspice {tag text} {
    variable guard
    set dir [need SIGNOFF_DIR]
    set cir [file join $dir $tag.cir]
    set log [file join $dir $tag.log]
    spit $cir $text
    spiceinit $dir
    set rc [catch {exec {*}$guard ngspice -b $cir -o $log 2>@1} out]
    if {![file exists $log]} { fail "$tag: ngspice wrote no log: $out" }
    set figs [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {\m(error|fatal|aborted|timestep too small|no convergence|iteration limit|stepping failed)\M} $line]} {
            fail "$tag: ngspice: [string trim $line] (see $log)"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$tag: $name is not a number: '$value' (see $log)"
            }
            dict set figs $name $value
        }
    }
    if {$rc} { fail "$tag: ngspice exited with an error: $out (see $log)" }
    return $figs
}

# OSDI start-up file
proc tester::spiceinit {dir} {
    set path [file join $dir .spiceinit]
    if {[file exists $path]} return
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach o [lsort [glob -nocomplain [need PDK_ROOT]/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        lappend lines "osdi $o"
    }
    if {[llength $lines] < 3} { fail "no OSDI models under PDK_ROOT" }
    spit $path [join $lines \n]\n
}

# figures that must be there
proc tester::want {figs tag names} {
    foreach name $names {
        if {![dict exists $figs $name]} { fail "$tag: the deck printed no $name" }
    }
}

# deck at the corner
proc tester::run {deck args} {
    variable runs
    incr runs
    set tag [file rootname [file tail $deck]]_$runs
    ngspice $tag [compose $deck [corner_header] $args ""]
}

# quiescent run at given conditions
proc tester::quiescent {deck temp vdd vddb args} {
    variable runs
    variable root
    incr runs
    set ctl [control_of benches/trim.sp]
    set params $args
    if {[regexp -nocase -line {^\s*\.param\s+rfon\s*=} [slurp [file join $root $deck]]]} {
        dict set params rfon 0
    }
    set tag [file rootname [file tail $deck]]_q$runs
    set figs [ngspice $tag [compose $deck [header $temp $vdd $vddb] $params $ctl]]
    want $figs $tag {idd_ma settle_pct}
    # transient must confirm the operating point
    if {[dict get $figs settle_pct] > 0.1} { fail "$tag: idle current still moving ([dict get $figs settle_pct] %)" }
    return $figs
}

# a deck's control block
proc tester::control_of {deck} {
    variable root
    set text [slurp [file join $root $deck]]
    if {![regexp -nocase {(?w)^\s*\.control\M.*?^\s*\.endc\M[^\n]*} $text block]} {
        fail "$deck has no .control block"
    }
    return $block
}

# readings at codes 0 and 31
proc tester::readings {deck} {
    variable trim_temp; variable trim_vdd; variable trim_vddb
    set idd0 [dict get [quiescent $deck $trim_temp $trim_vdd $trim_vddb code 0] idd_ma]
    set idd31 [dict get [quiescent $deck $trim_temp $trim_vdd $trim_vddb code 31] idd_ma]
    list [format %.4f $idd0] [format %.4f $idd31]
}

proc tester::procedure {args} {
    variable root
    set rc [catch {exec [info nameofexecutable] [file join $root trim trim.tcl] {*}$args} out opts]
    if {!$rc} { return [list 0 [string trim $out]] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] == 2} { return [list 2 [string trim $out]] }
    fail "trim/trim.tcl failed: $out"
}

# tester's code
proc tester::trim {deck} {
    lassign [readings $deck] idd0 idd31
    lassign [procedure idd0=$idd0 idd31=$idd31] status out
    if {$status} { fail "untrimmable part (idd0 $idd0 mA, idd31 $idd31 mA): $out" }
    return $out
}

# 1 where the simulated netlist holds these subcircuits of the schematic, 0 on an extraction
proc tester::schematic {args} {
    set text [slurp [need SIGNOFF_NETLIST]]
    foreach cell $args {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\M" $text]} { return 0 }
    }
    return 1
}

proc tester::figure {name value} { puts [format "%s = %.8g" $name $value] }

proc tester::relay {figs} {
    dict for {name value} $figs { figure $name $value }
}
