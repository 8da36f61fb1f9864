# merge: parallel MOS stripes as one device
#
# tclsh layout/merge.tcl IN.spice OUT.spice
# IN is the flat extraction that signoff writes (one MOS a gate stripe). Stripes of one model
# and length on the same gate, bulk and (either order of) drain and source become one device:
# w and the junction terms add, ng counts the stripes. An npn13G2 with emitter on base (a
# neutralising junction) takes the schematic's selft=0. Every other line is kept as it is.

proc fail {msg} { puts stderr "merge: $msg"; exit 1 }

# SPICE number with its scale suffix
proc number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mant suf]} {
        fail "not a number: '$text'"
    }
    if {$suf eq ""} { return [expr {double($mant)}] }
    return [expr {$mant * [dict get $scale [string tolower $suf]]}]
}

lassign $argv in out
if {$in eq "" || $out eq ""} { fail "usage: tclsh layout/merge.tcl IN.spice OUT.spice" }
if {![file readable $in]} { fail "cannot read $in" }
set f [open $in]; set text [read $f]; close $f

# continuation lines joined
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set kept {}
set groups [dict create]
set order {}
set stripes 0
set dummies 0
set junctions 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [string tolower [lindex $words 5]]
    # junction dummy (emitter on base): no current, no self-heating, as the schematic says
    if {[string match -nocase x* [lindex $words 0]] && $model eq "npn13g2" && [lindex $words 2] eq [lindex $words 3]} {
        if {![regexp -nocase {\mselft=} $line]} { append line " selft=0" }
        incr junctions
        lappend kept $line
        continue
    }
    if {![string match -nocase x* [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
        lappend kept $line
        continue
    }
    lassign [lrange $words 0 4] name d g s b
    set values [dict create]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} { fail "$name: cannot read '$pair'" }
        dict set values [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} { fail "$name has no $key" }
    }
    if {[dict exists $values m] && [number [dict get $values m]] != 1} { fail "$name has m != 1" }
    incr stripes
    # dummy: drain, gate and source on one net
    if {$d eq $g && $g eq $s} { incr dummies; continue }
    set ends [lsort [list $d $s]]
    set key [list $model [format %.4g [number [dict get $values l]]] $g $b {*}$ends]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create name $name d $d s $s values $values ng 0 sum {}]
    }
    set group [dict get $groups $key]
    dict incr group ng [expr {[dict exists $values ng] ? int([number [dict get $values ng]]) : 1}]
    foreach k {w as ad ps pd} {
        if {[dict exists $values $k]} {
            set add [number [dict get $values $k]]
            if {$k in {as ad ps pd} && [dict get $group d] ne $d} {
                # stripe drawn the other way round: its drain terms belong to the source
                set k [dict get {as ad ad as ps pd pd ps w w} $k]
            }
            dict set group sum $k [expr {([dict exists $group sum $k] ? [dict get $group sum $k] : 0) + $add}]
        }
    }
    dict set groups $key $group
}

# merged devices, before the .ends
set merged {}
foreach key $order {
    set group [dict get $groups $key]
    set values [dict get $group values]
    dict for {k v} [dict get $group sum] { dict set values $k [format %.6g $v] }
    dict set values ng [dict get $group ng]
    set line "[dict get $group name] [dict get $group d] [lindex $key 2] [dict get $group s] [lindex $key 3] [lindex $key 0]"
    dict for {k v} $values { append line " $k=$v" }
    lappend merged $line
}
set at [lsearch -regexp $kept {(?i)^\s*\.ends\M}]
if {$at < 0} { fail "$in has no .ends" }
set kept [linsert $kept $at {*}$merged]
set kept [linsert $kept 1 "* MOS stripes merged by layout/merge.tcl: $stripes stripes, $dummies dummies dropped, [llength $merged] devices; $junctions junction dummies without self-heating"]
set f [open $out w]; puts $f [join $kept \n]; close $f
puts "merge: $stripes MOS stripes ($dummies dummies) as [llength $merged] devices, $junctions junction dummies without self-heating, in $out"
