# Drawn inductance and resistance

# A segment is {axis pos a b w t share rsq}: a straight bar along axis (x or y) at the
# cross coordinate pos, from a to b (um), width w and thickness t (um), carrying the
# signed share of its path's current along +axis, on a sheet of rsq ohm.
namespace eval leads {}

# Neumann's integral for parallel filaments d apart
proc leads::f {x d} {
  set u [expr {$x / $d}]
  expr {$x * log($u + sqrt(1.0 + $u*$u)) - sqrt($x*$x + $d*$d)}
}

# mutual of two parallel segments, H
proc leads::mpar {a1 b1 a2 b2 d} {
  set s [expr {[f [expr {$b2-$a1}] $d] - [f [expr {$b2-$b1}] $d] - [f [expr {$a2-$a1}] $d] + [f [expr {$a2-$b1}] $d]}]
  expr {1e-13 * $s}
}

# mutual of two segments: parallel ones only; on one track the bar's own GMD, 0.2235 (w + t)
proc leads::m {s1 s2} {
  lassign $s1 ax1 p1 a1 b1 w1 t1
  lassign $s2 ax2 p2 a2 b2 w2 t2
  if {$ax1 ne $ax2} { return 0.0 }
  set g [expr {0.2235 * (($w1 + $t1) + ($w2 + $t2)) / 2.0}]
  set d [expr {max(abs($p1 - $p2), $g)}]
  mpar $a1 $b1 $a2 $b2 $d
}

# a segment from one point to another, current flowing from -> to
proc leads::seg {axis pos from to w t share rsq} {
  if {$to < $from} { return [list $axis $pos $to $from $w $t [expr {-$share}] $rsq] }
  list $axis $pos $from $to $w $t $share $rsq
}

# bar fed at one point, its current taken in equal parts at the taps
proc leads::bar {axis pos from taps w t rsq total} {
  set n [llength $taps]
  set order {}
  foreach tp $taps { lappend order [list [expr {abs($tp - $from)}] $tp] }
  set segs {}
  set here $from
  set left $n
  foreach pair [lsort -real -index 0 $order] {
    set tp [lindex $pair 1]
    if {abs($tp - $here) > 1e-9} {
      lappend segs [seg $axis $pos $here $tp $w $t [expr {$total * $left / double($n)}] $rsq]
    }
    set here $tp
    incr left -1
  }
  return $segs
}

# energy-equivalent L of one path, H: sum over pairs of share x share x M
proc leads::l {segs} { lm $segs $segs }
proc leads::lm {segs1 segs2} {
  set sum 0.0
  foreach s1 $segs1 {
    foreach s2 $segs2 {
      set sum [expr {$sum + [lindex $s1 6] * [lindex $s2 6] * [m $s1 $s2]}]
    }
  }
  return $sum
}

# energy-equivalent R of one path, ohm: sum of Rsq l / w x share squared
proc leads::r {segs} {
  set sum 0.0
  foreach s $segs {
    lassign $s ax p a b w t sh rsq
    set sum [expr {$sum + $rsq * ($b - $a) / $w * $sh * $sh}]
  }
  return $sum
}

# length of a path's segments, um
proc leads::len {segs} {
  set sum 0.0
  foreach s $segs { set sum [expr {$sum + [lindex $s 3] - [lindex $s 2]}] }
  return $sum
}
