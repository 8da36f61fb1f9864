#!/usr/bin/env tclsh
# bight-relay production bias trim

# span band, mA
set SPAN_MIN_MA 7.0     ;# weak part spans 8.6, the specification's example 7.1
set SPAN_MAX_MA 16.0    ;# strong part spans 13.9
set INL_LSB 0.15        ;# the DAC's INL over 30 mismatch samples

proc fail {msg} {
    puts stderr "trim: $msg"
    exit 2
}

# a plain positive decimal
proc reading {name value} {
    if {$value eq ""} { fail "$name: missing reading" }
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]} {
        fail "$name: '$value' is not a plain decimal in mA"
    }
    set v [expr {double($value)}]
    if {$v <= 0.0} { fail "$name: '$value' is not positive" }
    return $v
}

set given [dict create]
foreach arg $argv {
    if {![regexp {^(idd0|idd31|target|iddv|out)=(.*)$} $arg -> key value]} {
        fail "unknown argument '$arg' (want idd0=, idd31=, target=, iddv=, out=)"
    }
    if {[dict exists $given $key]} { fail "$key given twice" }
    dict set given $key $value
}
foreach key {idd0 idd31} {
    if {![dict exists $given $key]} { fail "$key: missing reading" }
}

set idd0  [reading idd0  [dict get $given idd0]]
set idd31 [reading idd31 [dict get $given idd31]]
set out code
if {[dict exists $given out]} { set out [dict get $given out] }
if {$out ni {code word}} { fail "out: '$out' is neither code nor word" }
set target 20.0
if {[dict exists $given target]} { set target [reading target [dict get $given target]] }

set span [expr {$idd31 - $idd0}]
if {$span <= 0.0} {
    fail "idd31 ($idd31 mA) is not above idd0 ($idd0 mA): swapped readings or a dead DAC"
}
if {$span < $SPAN_MIN_MA || $span > $SPAN_MAX_MA} {
    fail [format "span idd31 - idd0 = %.3f mA is outside the design's band %.1f..%.1f mA" \
              $span $SPAN_MIN_MA $SPAN_MAX_MA]
}

# code, computed once (31.5 rounds to 32: refused)
set lsb  [expr {$span / 31.0}]
set code [expr {round(($target - $idd0) / $lsb)}]
if {$code < 0 || $code > 31} {
    fail [format "target %.3f mA needs code %d, outside 0..31: the part cannot be trimmed" \
              $target $code]
}

if {[dict exists $given iddv]} {
    set iddv [reading iddv [dict get $given iddv]]
    set tol  [expr {(0.5 + $INL_LSB) * $lsb}]
    if {abs($iddv - $target) > $tol} {
        fail [format "iddv %.3f mA at code %d is %.3f mA from the target, more than %.3f mA (0.5 LSB + INL): wrong bit order or a bad part" \
                  $iddv $code [expr {$iddv - $target}] $tol]
    }
}

# the code, or the register's word: EN 1, then T4..T0
if {$out eq "word"} { puts 1[format %05b $code] } else { puts $code }
exit 0
