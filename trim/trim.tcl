#!/usr/bin/env tclsh
# bight-relay production bias trim
#
#   tclsh trim/trim.tcl idd0=MA idd31=MA ?target=MA? ?iddv=MA?
#
# idd0, idd31: 1.2 V rail quiescent current read at codes 0 and 31, 27 C,
# nominal supplies. target: the wanted current (20 mA). iddv: an optional
# third reading taken at the programmed code, which catches a register whose
# bit order is wrong and a part whose DAC is not the line through codes 0
# and 31. The rules are in doc/design.md, "Trim procedure".
#
# On success the code (0..31) is the only line on stdout, exit status 0.
# On any error: one message on stderr, nothing on stdout, exit status 2.

# Span band idd31 - idd0 at 27 C: the nominal part spans 11.1 mA (15.3 to
# 26.4 mA); area mismatch and process scale the whole line, to 8.6 mA at the
# weak part (-22.6 %) and 13.9 mA at the strong one (+25.6 %), and the
# specification's own example spans 7.1 mA. Outside the band the reading
# belongs to a broken part or a broken bench, not to a trimmable one.
set SPAN_MIN_MA 7.0
set SPAN_MAX_MA 16.0
# The DAC's integral non-linearity over mismatch (at most 0.15 LSB of the
# line through codes 0 and 31).
set INL_LSB 0.15

proc fail {msg} {
    puts stderr "trim: $msg"
    exit 2
}

# A reading is a plain positive decimal in mA: digits with at most one point.
# No sign, exponent, unit, comma, nan or inf.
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
    if {![regexp {^(idd0|idd31|target|iddv)=(.*)$} $arg -> key value]} {
        fail "unknown argument '$arg' (want idd0=, idd31=, target=, iddv=)"
    }
    if {[dict exists $given $key]} { fail "$key given twice" }
    dict set given $key $value
}
foreach key {idd0 idd31} {
    if {![dict exists $given $key]} { fail "$key: missing reading" }
}

set idd0  [reading idd0  [dict get $given idd0]]
set idd31 [reading idd31 [dict get $given idd31]]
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

# The code is computed once. Tcl's round() takes halves away from zero, so
# 31.5 gives 32, which is refused here rather than wrapped by a 5-bit register.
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

puts $code
exit 0
