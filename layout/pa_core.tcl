# pa_core layout

# Pair geometry (um); the leads' L and R follow from these
set pitch   5.8   ;# the kit cell's 0.5 um substrate rings shared by neighbours
set ncol    5     ;# units a row: four rows of five a side
set rows    {0 0  15 1  30 0  45 1}   ;# row y and flip: row pairs share a collector bar
set e_y1   -2.0 ; set e_y2 2.0        ;# emitter strap over a row: TopMetal1 and TopMetal2 4 um wide
set bw      6.0                       ;# base and collector bars, 6 um wide
set bars_b  {-7.5 22.5 52.5}          ;# base bars (Metal3): row 0, rows 1 and 2, row 3
set bars_c  {7.5 37.5}                ;# collector bars (TopMetal1): rows 0 and 1, rows 2 and 3
set xb1 4.0  ; set xb2 8.0    ;# base spine (Metal3), next to the neutralising dummies
set xc1 9.5  ; set xc2 15.5   ;# collector spine (TopMetal1)
set ux0 19.5                  ;# inner unit, clear of the collector spine
set xe1 48.0 ; set xe2 54.0   ;# emitter spine (TopMetal2), outside the rows
set yfeed  22.5               ;# feeds (pins) at the spines' centres
set vdum   7.4                ;# first dummy row at yfeed +- vdum on the centre line: its collector stack level with the pads
set rdum   5.76               ;# second row: the two rows' inner substrate rings drawn on one another
set vpad   4.5                ;# pads at yfeed +- vpad, 2.4 um clear of the feeds
set ust1   0.3 ; set ust2 3.6 ;# stacks between the base spines, 0.4 um clear of their Metal3 and 0.6 um of each other
set wbr    3.3                ;# base run, Metal4, as wide as its stack
set wcx    4.0                ;# collector-side crossing, TopMetal2

# Kit cells and generators
drc off
crashbackups stop
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname rename (UNNAMED) pa_core
load pa_core
snap internal
units microns

# Resistor marks
# Magic writes no EXTBlock (111/0) over rppd: a readonly GDS cell a resistor size carries it
proc gdsrec {type dt {data ""}} { return [binary format Scc [expr {4 + [string length $data]}] $type $dt]$data }
proc gdsreal {v} {
  set e 64
  while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
  while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
  return [binary format W [expr {($e << 56) | wide($v * 72057594037927936.0)}]]
}
proc extblock_gds {file sizes} {
  set d [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
  set out [gdsrec 0 2 [binary format S 600]][gdsrec 1 2 $d][gdsrec 2 6 "EXTB"]
  append out [gdsrec 3 5 [gdsreal 0.001][gdsreal 1e-9]]
  foreach {name hx hy} $sizes {
    set x [expr {round($hx * 1000)}] ; set y [expr {round($hy * 1000)}]
    if {[string length $name] % 2} { append name "\0" }
    append out [gdsrec 5 2 $d][gdsrec 6 6 $name][gdsrec 8 0][gdsrec 13 2 [binary format S 111]][gdsrec 14 2 [binary format S 0]]
    append out [gdsrec 16 3 [binary format I10 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]][gdsrec 17 0][gdsrec 7 0]
  }
  append out [gdsrec 4 0]
  set fh [open $file wb] ; puts -nonewline $fh $out ; close $fh
}
# half sizes: the resistor's poly (heads included) and 0.18 um
file mkdir build/layout
extblock_gds build/layout/pa_core_extb.gds {EXTB_RP 2.18 2.76 EXTB_RRB 2.18 8.71 EXTB_RC 0.68 50.61}
gds read build/layout/pa_core_extb.gds
load pa_core

# Neutralisation dummies
# emitters of the two a side from the schematic's XDP1 and XDP2 lines, unless nx1=.. nx2=..
# follow the script; a multi-emitter npn13G2 is the kit's PCell (layout/pcell.tcl)
set fh [open cells/pa_pair.spice]
set text [read $fh]
close $fh
regexp -line {^XDP1\s.*\snpn13G2\s+Nx=([0-9]+)} $text -> nx1
regexp -line {^XDP2\s.*\snpn13G2\s+Nx=([0-9]+)} $text -> nx2
foreach a $argv { regexp {^nx1=([0-9]+)$} $a -> nx1 ; regexp {^nx2=([0-9]+)$} $a -> nx2 }
proc npncell {nx} {
  if {$nx == 1} { return npn13G2 }
  if {[cellname list exists npn13G2_x$nx] eq 0} { gds read build/layout/npn13G2_x$nx.gds }
  return npn13G2_x$nx
}
set dum1 [npncell $nx1]
set dum2 [npncell $nx2]
load pa_core

# Drawing helpers
proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
  paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
}
proc at {cell x y {orient 0}} {
  box ${x}um ${y}um ${x}um ${y}um
  getcell $cell $orient child 0 0 parent ${x}um ${y}um
}
proc mkdev {type params} {
  set p [dict merge [sg13g2::${type}_defaults] $params]
  catch {set p [sg13g2::${type}_check $p]}
  set g ${type}_[magic::get_gencell_hash $p]
  if {[cellname list exists $g] eq 0} {
    set sb [box values]
    cellname create $g
    pushstack $g
    sg13g2::${type}_draw $p
    property library sg13g2
    property gencell $type
    property parameters $p
    popstack
    box values {*}$sb
  }
  return $g
}
# substrate tap: contact inside its diffusion
proc ptap {x1 y1 x2 y2} {
  rect psubdiff [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]
  rect psubdiffcont $x1 $y1 $x2 $y2
}
# n-well tap for the PMOS rows
proc ntap {x1 y1 x2 y2} {
  rect hvnsubdiff [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]
  rect hvnsubdiffcont $x1 $y1 $x2 $y2
}
proc hvptap {x1 y1 x2 y2} {
  rect hvpsubdiff [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]
  rect hvpsubdiffcont $x1 $y1 $x2 $y2
}
# via stack from metal a to metal b over a box (1 = Metal1 ... 6 = TopMetal1, 7 = TopMetal2)
proc vias {a b x1 y1 x2 y2} {
  for {set m $a} {$m < $b} {incr m} { rect via$m $x1 $y1 $x2 $y2 }
}

# ---------------------------------------------------------------- pair
puts "pair: $ncol x [expr {[llength $rows]/2}] units a side at a $pitch um pitch, dummies Nx $nx1 and $nx2 a side"

# Units: four rows of five a side
# row pairs mirrored about their shared collector bar; collector stubs to it, base stubs away
set ux {}
for {set k 0} {$k < $ncol} {incr k} { lappend ux [expr {$ux0 + $pitch * $k}] }
set xi [expr {$ux0 - 0.925}]                       ;# rows' inner ends
set xo [expr {[lindex $ux end] + 0.925}]           ;# rows' outer ends
set xbar [expr {[lindex $ux end] + 1.925}]         ;# bars' outer ends
foreach s {-1 1} {
  foreach {y f} $rows {
    set d [expr {$f ? -1 : 1}]
    foreach u $ux {
      set x [expr {$s * $u}]
      at npn13G2 $x $y [expr {$f ? "v" : "0"}]
      rect metal1 [expr {$x-0.925}] [expr {$y+$d*1.01}] [expr {$x+0.925}] [expr {$y+$d*6.0}]
      vias 1 6 [expr {$x-0.8}] [expr {$y+$d*4.7}] [expr {$x+0.8}] [expr {$y+$d*5.9}]
      rect metal1 [expr {$x-0.975}] [expr {$y-$d*6.0}] [expr {$x+0.975}] [expr {$y-$d*1.02}]
      vias 1 3 [expr {$x-0.8}] [expr {$y-$d*5.9}] [expr {$x+0.8}] [expr {$y-$d*4.7}]
    }
    # emitter strap: Metal2 on the emitters, stacked to TopMetal2, out to the spine
    set xa [expr {$s*$xo}] ; set xb [expr {$s*$xi}]
    rect metal2 $xa [expr {$y-0.785}] $xb [expr {$y+0.785}]
    vias 2 3 [expr {$xa - $s*0.1}] [expr {$y-0.65}] [expr {$xb + $s*0.1}] [expr {$y+0.65}]
    vias 3 6 [expr {$xa - $s*0.6}] [expr {$y-0.78}] [expr {$xb + $s*0.6}] [expr {$y+0.78}]
    vias 6 7 [expr {$xa - $s*0.5}] [expr {$y+$e_y1+0.5}] [expr {$xb + $s*0.5}] [expr {$y+$e_y2-0.5}]
    rect metal6 $xa [expr {$y+$e_y1}] $xb [expr {$y+$e_y2}]
    rect metal7 [expr {$s*$xe2}] [expr {$y+$e_y1}] $xb [expr {$y+$e_y2}]
    # substrate tie beyond the outer unit
    set xt [expr {$s*($xo + 4.0)}]
    ptap $xt [expr {$y-3.0}] [expr {$xt + $s*1.0}] [expr {$y+3.0}]
  }
  # bars from the inner spines out over the rows' span
  foreach yb $bars_b { rect metal3 [expr {$s*$xb1}] [expr {$yb-$bw/2}] [expr {$s*$xbar}] [expr {$yb+$bw/2}] }
  foreach yc $bars_c { rect metal6 [expr {$s*$xc1}] [expr {$yc-$bw/2}] [expr {$s*$xbar}] [expr {$yc+$bw/2}] }
  # spines
  rect metal3 [expr {$s*$xb1}] [expr {[lindex $bars_b 0]-$bw/2}] [expr {$s*$xb2}] [expr {[lindex $bars_b end]+$bw/2}]
  rect metal6 [expr {$s*$xc1}] [expr {[lindex $bars_c 0]-$bw/2}] [expr {$s*$xc2}] [expr {[lindex $bars_c end]+$bw/2}]
  rect metal7 [expr {$s*$xe1}] [expr {[lindex $rows 0]+$e_y1}] [expr {$s*$xe2}] [expr {[lindex $rows end-1]+$e_y2}]
}

# Pair pins: feeds at the spines' centres
foreach {s sfx} {-1 P 1 N} {
  pin B_$sfx metal3 [expr {$s*$xb1}] [expr {$yfeed-1}] [expr {$s*$xb2}] [expr {$yfeed+1}]
  pin C_$sfx metal6 [expr {$s*$xc1}] [expr {$yfeed-1}] [expr {$s*$xc2}] [expr {$yfeed+1}]
  pin E_$sfx metal7 [expr {$s*$xe1}] [expr {$yfeed-1}] [expr {$s*$xe2}] [expr {$yfeed+1}]
}

# Crossed neutralisation dummies
# on the centre line, XDP1 and XDP2 above the feeds and XDN1 and XDN2 below, turned 180 degrees
# about them; emitters centred on x = 0, the first row's collector toward the feeds and the
# second's away, the two base-emitter sides facing. Each side's base-emitter node and its
# collectors run to pads over spines, which the top level joins to them (Via3 for a base pad,
# TopVia2 for a collector pad): pins NB_P, NC_N (XDP1, XDP2) and NB_N, NC_P (XDN1, XDN2)
set xcs [expr {($xc1 + $xc2) / 2.0}]
set xbs [expr {($xb1 + $xb2) / 2.0}]
set ucs [expr {($ust1 + $ust2) / 2.0}]
set vd1 $vdum
set vd2 [expr {$vdum + $rdum}]
set vcs2 [expr {$vd2 + 3.1}]                   ;# second collector stack's centre
set vbe [expr {($vd1 + $vd2) / 2.0}]           ;# base-emitter stack's centre
# a dummy's emitters, 1.85 um apart, and its half widths: collector bar and emitter strap, base bar
proc fingers {nx} {
  set out {}
  for {set i 0} {$i < $nx} {incr i} { lappend out [expr {1.85 * ($i - ($nx - 1) / 2.0)}] }
  return $out
}
set hc1 [expr {0.925 * $nx1}] ; set hb1 [expr {0.925 * ($nx1 - 1) + 0.975}]
set hc2 [expr {0.925 * $nx2}]
# XDP1's and XDP2's runs, {x y} points from the feeds: base-emitter stack west and down to the
# pad over the base spine (Metal4); collector east on TopMetal2 from the first stack to the pad
# over the collector spine, the second stack joined to the first
set run_b [list [list [expr {-$ucs}] $vbe] [list [expr {-$ucs}] $vpad] [list [expr {-$xbs}] $vpad]]
set run_c [list [list $ucs $vpad] [list $xcs $vpad]]
set run_j [list [list $ucs $vpad] [list $ucs $vcs2]]
# a run of straight pieces, each a box of its width
proc run {layer w cx cy s pts} {
  set prev ""
  foreach p $pts {
    set x [expr {$cx + $s*[lindex $p 0]}] ; set y [expr {$cy + $s*[lindex $p 1]}]
    if {$prev ne ""} {
      lassign $prev x0 y0
      rect $layer [expr {min($x0,$x)-$w/2.0}] [expr {min($y0,$y)-$w/2.0}] [expr {max($x0,$x)+$w/2.0}] [expr {max($y0,$y)+$w/2.0}]
    }
    set prev [list $x $y]
  }
  return $prev
}
# boxes and stacks in the frame of a side: x = s u, y = yfeed + s v
proc srect {layer s u1 v1 u2 v2} { global yfeed ; rect $layer [expr {$s*$u1}] [expr {$yfeed+$s*$v1}] [expr {$s*$u2}] [expr {$yfeed+$s*$v2}] }
proc svias {a b s u1 v1 u2 v2} { global yfeed ; vias $a $b [expr {$s*$u1}] [expr {$yfeed+$s*$v1}] [expr {$s*$u2}] [expr {$yfeed+$s*$v2}] }
set ends [dict create]
foreach {s nb nc o1 o2} {1 NB_P NC_N v 0  -1 NB_N NC_P h 180} {
  # the two rows, their inner substrate rings shared
  at $dum1 [expr {-$s*$hc1 + $s*0.925}] [expr {$yfeed + $s*$vd1}] $o1
  at $dum2 [expr {-$s*$hc2 + $s*0.925}] [expr {$yfeed + $s*$vd2}] $o2
  # base-emitter: the base bars' Metal1 strip and the emitters' Metal2 plate over both rows, Via1 between
  srect metal1 $s -$hb1 [expr {$vd1+1.02}] $hb1 [expr {$vd2-1.02}]
  srect metal2 $s -$hc1 [expr {$vd1-0.77}] $hc1 [expr {$vd2+0.77}]
  srect via1 $s [expr {-$hc1+0.25}] [expr {$vd1+1.2}] [expr {$hc1-0.25}] [expr {$vd2-1.2}]
  svias 2 4 $s -$ust2 [expr {$vd1-0.6}] -$ust1 [expr {$vd2+0.6}]
  lassign [run metal4 $wbr 0 $yfeed $s $run_b] xe ye
  pin $nb metal4 [expr {$xe-1.8}] [expr {$ye-1.1}] [expr {$xe+1.8}] [expr {$ye+1.1}]
  dict set ends $nb [list $xe $ye]
  # collectors: a Metal1 strap with Metal2 on it along each row's collector bar, a stack to TopMetal2
  # at the row's run; Metal2 0.33 um clear of the emitter plate, TopVia2 4 um tall for two cuts
  foreach {hc vm va vb} [list $hc1 $vpad [expr {2*$vpad-$vd1+1.1}] [expr {$vd1-1.02}] \
                              $hc2 $vcs2 [expr {$vd2+1.02}] [expr {2*$vcs2-$vd2-1.1}]] {
    set v2a [expr {max($va, 2*$vm-$vb)}] ; set v2b [expr {min($vb, 2*$vm-$va)}]
    srect metal1 $s -$hc $va $hc $vb
    srect metal2 $s -$hc $v2a $hc $v2b
    srect via1 $s [expr {-$hc+0.25}] [expr {$v2a+0.2}] [expr {$hc-0.25}] [expr {$v2b-0.2}]
    svias 2 6 $s $ust1 $v2a $ust2 $v2b
    srect metal6 $s [expr {$ust1-0.45}] [expr {$v2a-0.45}] [expr {$ust2+0.45}] [expr {$v2b+0.45}]   ;# TopVia1 enclosed 0.42 um
    svias 6 7 $s $ust1 [expr {$vm-2.0}] $ust2 [expr {$vm+2.0}]
  }
  run metal7 [expr {$ust2-$ust1}] 0 $yfeed $s $run_j
  lassign [run metal7 $wcx 0 $yfeed $s $run_c] xe ye
  pin $nc metal7 [expr {$xe-2.5}] [expr {$ye-$wcx/2}] [expr {$xe+2.5}] [expr {$ye+$wcx/2}]
  dict set ends $nc [list $xe $ye]
}

# ---------------------------------------------------------------- leads
# L and R of the buses, straps and dummies' paths as drawn above (layout/leads.tcl), written
# where pa_leads reads them: the N side's, the P side being its mirror image
source layout/leads.tcl
set xes [expr {($xe1 + $xe2) / 2.0}]
# cuts in a via box at the kit's least size and space (um), within an enclosure
proc cuts {w h size space enc} {
  set nx [expr {int(($w - 2*$enc + $space) / ($size + $space))}]
  set ny [expr {int(($h - 2*$enc + $space) / ($size + $space))}]
  expr {max($nx, 1) * max($ny, 1)}
}
# base: spine (Metal3) from the feed to each bar, bars out to the units
set lb_segs [list [leads::seg y $xbs $yfeed -7.5 4 0.49 0.25 0.088] [leads::seg y $xbs $yfeed 52.5 4 0.49 0.25 0.088]]
foreach yb $bars_b sh {0.25 0.5 0.25} { lappend lb_segs {*}[leads::bar x $yb $xbs $ux $bw 0.49 0.088 $sh] }
# collector: spine (TopMetal1) to both bars, bars out to the units
set lc_segs [list [leads::seg y $xcs $yfeed 7.5 6 2.0 0.5 0.018] [leads::seg y $xcs $yfeed 37.5 6 2.0 0.5 0.018]]
foreach yc $bars_c { lappend lc_segs {*}[leads::bar x $yc $xcs $ux $bw 2.0 0.018 0.5] }
# emitter: spine (TopMetal2) to the four straps, straps in to the units
set le_segs [list [leads::seg y $xes $yfeed 15 6 3.0 0.5 0.011] [leads::seg y $xes 15 0 6 3.0 0.25 0.011] \
                  [leads::seg y $xes $yfeed 30 6 3.0 0.5 0.011] [leads::seg y $xes 30 45 6 3.0 0.25 0.011]]
foreach {y f} $rows { lappend le_segs {*}[leads::bar x $y $xes $ux 4.0 3.0 0.011 0.25] }
# dummies' paths: each run as drawn, then down the spine under its pad to the feed
proc desc {name segs} {
  set out {}
  foreach g $segs { lappend out [format "%s %.1f x %.2f um" $name [lindex $g 4] [expr {[lindex $g 3] - [lindex $g 2]}]] }
  join $out ", "
}
proc runsegs {cx cy s pts w t rsq {share 1}} {
  set segs {}
  set prev ""
  foreach p $pts {
    set x [expr {$cx + $s*[lindex $p 0]}] ; set y [expr {$cy + $s*[lindex $p 1]}]
    if {$prev ne ""} {
      lassign $prev x0 y0
      if {$y0 == $y} { lappend segs [leads::seg x $y $x0 $x $w $t $share $rsq] } else { lappend segs [leads::seg y $x $y0 $y $w $t $share $rsq] }
    }
    set prev [list $x $y]
  }
  return $segs
}
# the spine a pad lies over: its node in pa_leads
proc target {x} {
  global xb1 xb2 xc1 xc2
  foreach {lo hi node} [list $xb1 $xb2 DB $xc1 $xc2 CO] {
    if {abs($x) >= $lo && abs($x) <= $hi} { return $node[expr {$x < 0 ? "P" : "N"}] }
  }
  error "a dummy's pad at x = $x lies over no spine"
}
# unit stubs and cuts, 20 in parallel (Metal1 stubs, Via1 to TopVia2 cuts of each unit)
set lb [expr {[leads::l $lb_segs] + 0.23e-12}]   ;# Metal1 stubs 1.95 x 4.7 um 0.19 pH, cuts 0.04
set lc [expr {[leads::l $lc_segs] + 0.40e-12}]   ;# Metal1 stubs 1.85 x 4.7 um 0.19 pH, cut stacks 0.21
set le [leads::l $le_segs]
set rb [expr {[leads::r $lb_segs] + 0.088}]      ;# a unit's stub 0.265 and 12 Via1 + 12 Via2, 1.50 ohm, / 20
set rc [expr {[leads::r $lc_segs] + 0.219}]      ;# stub 0.279 and 12 each of Via1-Via4 + 2 TopVia1, 4.10 ohm, / 20
set re [expr {[leads::r $le_segs] + 0.116}]      ;# 8 Via1, Via2-Via4, TopVia1, TopVia2, 2.32 ohm, / 20
set kbe [expr {-[leads::lm $lb_segs $le_segs] / sqrt($lb * $le)}]
set kce [expr {-[leads::lm $lc_segs $le_segs] / sqrt($lc * $le)}]
set kbc [expr {[leads::lm $lb_segs $lc_segs] / sqrt($lb * $lc)}]
# the dummies' paths: each pin's pad to its spine's feed, and the pad to the emitters, each of
# the 19 carrying an equal share (Cbc scales with Nx); straps Metal1 and Metal2 in parallel
set f1 [expr {double($nx1) / ($nx1 + $nx2)}] ; set f2 [expr {double($nx2) / ($nx1 + $nx2)}]
set rs12 [expr {1.0 / (1.0/0.11 + 1.0/0.088)}]
set wbs [expr {$vd2 - $vd1 - 2.04}]              ;# base strip between the base bars
set wcs [expr {$vd1 - 1.1 - (2*$vpad - $vd1 + 1.1)}] ;# collector straps
# cuts: the base-emitter stack's Via2 and Via3, Via1 along the strip, the top level's Via3 over
# the pad; each collector stack's Via1 to TopVia2 (its share squared), the top level's TopVia2
set hs [expr {$vd2 - $vd1 + 1.2}]
set rt_cuts [expr {2*9.0/[cuts [expr {$ust2-$ust1}] $hs 0.19 0.22 0.05] + 9.0/[cuts [expr {2*$hc1-0.5}] [expr {$wbs-0.36}] 0.19 0.22 0.05] \
                   + 9.0/[cuts 3.6 2.2 0.19 0.22 0.05]}]
set rstack {}
foreach hc [list $hc1 $hc2] {
  lappend rstack [expr {9.0/[cuts [expr {2*$hc-0.5}] [expr {$wcs-0.4}] 0.19 0.22 0.05] + 3*9.0/[cuts [expr {$ust2-$ust1}] $wcs 0.19 0.22 0.05] \
                        + 2.2/[cuts [expr {$ust2-$ust1}] $wcs 0.42 0.42 0.1] + 1.1/[cuts [expr {$ust2-$ust1}] 4.0 0.9 1.06 0.5]}]
}
set rw_cuts [expr {$f1*$f1*[lindex $rstack 0] + $f2*$f2*[lindex $rstack 1] + 1.1/[cuts 5.0 $wcx 0.9 1.06 0.5]}]
set paths {}
foreach {s top bot} {1 NB_P NC_N  -1 NB_N NC_P} {
  set tap1 {} ; foreach u [fingers $nx1] { lappend tap1 [expr {$s*$u}] }
  set tap2 {} ; foreach u [fingers $nx2] { lappend tap2 [expr {$s*$u}] }
  # base-emitter: strip from its stack to the 19 emitters, Metal4 run to the pad, Metal3 spine to the feed
  lassign [dict get $ends $top] xt yt
  set tsegs [leads::bar x [expr {$yfeed + $s*$vbe}] [expr {-$s*$ucs}] [concat $tap1 $tap2] $wbs 0.91 $rs12 1.0]
  set nstrip [llength $tsegs]
  lappend tsegs {*}[runsegs 0 $yfeed $s $run_b $wbr 0.49 0.088]
  lappend tsegs [leads::seg y $xt $yt $yfeed 4 0.49 1 0.088]
  # collector: each row's strap from its stack, the second stack's TopMetal2 join, the run to the
  # pad, TopMetal1 spine to the feed
  lassign [dict get $ends $bot] xw yw
  set bsegs [leads::bar x [expr {$yfeed + $s*$vpad}] [expr {$s*$ucs}] $tap1 $wcs 0.91 $rs12 $f1]
  lappend bsegs {*}[leads::bar x [expr {$yfeed + $s*$vcs2}] [expr {$s*$ucs}] $tap2 $wcs 0.91 $rs12 $f2]
  set nstrap [llength $bsegs]
  lappend bsegs {*}[runsegs 0 $yfeed $s $run_j [expr {$ust2-$ust1}] 3.0 0.011 $f2]
  set njoin [expr {[llength $bsegs] - $nstrap}]
  lappend bsegs {*}[runsegs 0 $yfeed $s $run_c $wcx 3.0 0.011]
  lappend bsegs [leads::seg y $xw $yw $yfeed 6 2.0 1 0.018]
  set td [format "strip %.2f um wide to %d emitters, %s, Metal3 spine %s" $wbs [expr {$nx1+$nx2}] \
            [desc Metal4 [lrange $tsegs $nstrip end-1]] [desc {} [lrange $tsegs end end]]]
  set bd [format "straps %.1f um wide to %d and %d emitters, join %s, %s, TopMetal1 spine %s" $wcs $nx1 $nx2 \
            [desc TopMetal2 [lrange $bsegs $nstrap [expr {$nstrap+$njoin-1}]]] \
            [desc TopMetal2 [lrange $bsegs [expr {$nstrap+$njoin}] end-1]] [desc {} [lrange $bsegs end end]]]
  lappend paths $top [target $xt] [leads::l $tsegs] [expr {[leads::r $tsegs] + $rt_cuts}] $td \
                $bot [target $xw] [leads::l $bsegs] [expr {[leads::r $bsegs] + $rw_cuts}] $bd
}
set fh [open build/layout/pa_core_leads.spice w]
puts $fh "* pa_core_leads: drawn L and R of the core's leads
* generated by layout/pa_core.tcl with layout/leads.tcl from the drawing: built, not edited
* L: Neumann's integral over every pair of parallel straight segments, each weighted by the
* share of the path's current it carries (a bar's own GMD 0.2235 (w + t)); R: Rsq l / w x share^2
* and the cuts at the kit's typical resistance (Via1-Via4 9, TopVia1 2.2, TopVia2 1.1 ohm)"
puts $fh [format ".param lb = %.4g \$ base: Metal3 spine 4 um wide, feed at y = %.1f, bars %.0f um wide to 5 taps, %.1f um of wire; stubs 0.23 pH" $lb $yfeed $bw [leads::len $lb_segs]]
puts $fh [format ".param rb = %.4g" $rb]
puts $fh [format ".param lc = %.4g \$ collector: TopMetal1 spine 6 um wide, bars %.0f um wide, %.1f um of wire; stubs 0.40 pH" $lc $bw [leads::len $lc_segs]]
puts $fh [format ".param rc = %.4g" $rc]
puts $fh [format ".param le = %.4g \$ emitter: TopMetal2 spine 6 um wide, straps 4 um wide, %.1f um of wire" $le [leads::len $le_segs]]
puts $fh [format ".param re = %.4g" $re]
puts $fh [format ".param kbe = %.4f \$ base out, emitter back" $kbe]
puts $fh [format ".param kce = %.4f \$ collector out, emitter back" $kce]
puts $fh [format ".param kbc = %.4f \$ both out" $kbc]
puts $fh "* the dummies' paths: each pin's pad to the feed of the spine it lies over, and to the dummies' emitters"
puts $fh ".subckt pa_core_paths NB_P NB_N NC_P NC_N DBP DBN COP CON lscale=1"
foreach {pin node l r len} $paths {
  set tag [string map {_ ""} $pin]
  puts $fh [format "L%s %s X%s {%.4g*lscale} \$ %s" $tag $pin $tag $l [string map {"  " " "} $len]]
  puts $fh [format "R%s X%s %s %.4g \$ the runs' sheets and cuts, the top level's bridge included" $tag $tag $node $r]
}
puts $fh ".ends pa_core_paths"
close $fh
puts [format "leads: base %.2f pH %.3f ohm, collector %.2f pH %.3f ohm, emitter %.2f pH %.3f ohm, k %.3f %.3f %.3f" \
  [expr {$lb*1e12}] $rb [expr {$lc*1e12}] $rc [expr {$le*1e12}] $re $kbe $kce $kbc]
foreach {pin node l r len} $paths { puts [format "dummy path %s to %s: %.2f pH %.3f ohm" $pin $node [expr {$l*1e12}] $r] }

# MOS row: groups {net nf ...} of one gate and one source net
# fingers w x l; gate bar (Metal1) on top with Metal3 pads at both ends, source bus
# (Metal2) below, each group's drains up to a Metal3 track of its net above
proc mrow {type w l x0 y groups {gap 2.0}} {
  set p [expr {$l + 0.38}]
  set tr [dict create]
  foreach {net nf} $groups { if {![dict exists $tr $net]} { dict set tr $net [expr {$y + $w/2.0 + 1.9 + 1.0*[dict size $tr]}] } }
  set x $x0
  foreach {net nf} $groups {
    set cell [mkdev $type [list w $w l $l nf $nf guard 0 topc 1 botc 1 viagate 0]]
    at $cell [expr {$x + $nf*$p/2.0}] $y
    for {set i 0} {$i <= $nf} {incr i} {
      set xs [expr {$x + $i*$p}]
      if {$i % 2 == 0} {
        rect metal2 [expr {$xs-0.1}] [expr {$y+$w/2.0-0.05}] [expr {$xs+0.1}] [expr {$y+$w/2.0+1.25}]
      } else {
        rect metal2 [expr {$xs-0.1}] [expr {$y-$w/2.0-1.25}] [expr {$xs+0.1}] [expr {$y-$w/2.0+0.05}]
      }
    }
    set xe [expr {$x + 2*($nf/2)*$p}]
    rect metal2 [expr {$x-0.1}] [expr {$y+$w/2.0+0.75}] [expr {$xe+0.1}] [expr {$y+$w/2.0+1.25}]
    set xr [expr {$x + ($nf/2)*$p}]
    set yt [dict get $tr $net]
    rect metal2 [expr {$xr-0.2}] [expr {$y+$w/2.0+0.75}] [expr {$xr+0.2}] [expr {$yt+0.6}]
    rect via2 [expr {$xr-0.2}] $yt [expr {$xr+0.2}] [expr {$yt+0.6}]
    set x [expr {$x + $nf*$p + $gap}]
  }
  set x1 [expr {$x - $gap}]
  set gy [expr {$y + $w/2.0 + 0.14}]
  rect metal1 [expr {$x0-1.4}] $gy [expr {$x1+1.4}] [expr {$gy+0.16}]
  rect metal1 $x0 [expr {$y-$w/2.0-0.30}] $x1 [expr {$y-$w/2.0-0.14}]
  foreach xp [list [expr {$x0-1.4}] [expr {$x1+0.5}]] {
    rect metal1 $xp $gy [expr {$xp+0.9}] [expr {$gy+0.8}]
    vias 1 3 [expr {$xp+0.05}] [expr {$gy+0.05}] [expr {$xp+0.85}] [expr {$gy+0.75}]
  }
  rect metal2 [expr {$x0-0.1}] [expr {$y-$w/2.0-1.25}] [expr {$x1+0.1}] [expr {$y-$w/2.0-0.75}]
  return [dict create x0 $x0 x1 $x1 gy $gy sy [expr {$y-$w/2.0-1.0}] tracks $tr]
}
# a row's track of one net, carried from xa to xb (Metal3, 0.6 um)
proc track {row net xa xb} {
  set yt [dict get [dict get $row tracks] $net]
  rect metal3 $xa $yt $xb [expr {$yt+0.6}]
  return [expr {$yt+0.3}]
}

# ---------------------------------------------------------------- bias
# Replica stack
# six units at the pair's pitch on the centre line, X bus above, RB bus below
set yr -24.0
for {set k 0} {$k < 6} {incr k} {
  set x [expr {($k - 2.5) * $pitch}]
  at npn13G2 $x $yr
  rect metal1 [expr {$x-0.925}] [expr {$yr+1.01}] [expr {$x+0.925}] [expr {$yr+5.5}]
  rect metal1 [expr {$x-0.975}] [expr {$yr-5.5}] [expr {$x+0.975}] [expr {$yr-1.02}]
}
rect metal1 -41.0 [expr {$yr+4.5}] 31.0 [expr {$yr+5.5}]   ;# X
rect metal1 -15.5 [expr {$yr-5.5}] 18.0 [expr {$yr-4.5}]   ;# RB
rect metal2 -17.4 [expr {$yr-0.785}] 16.3 [expr {$yr+0.77}] ;# emitters, GND

# XRRB
# 1067 ohm straight beside the stack: top end on X, bottom end to RB
set rrb [mkdev rppd {w 4 l 16.2 bar 0 guard 0}]
set yrb [expr {$yr + 5.0 - 8.1 - 0.29}]
at $rrb 21.0 $yrb
at EXTB_RRB 21.0 $yrb
rect metal1 17.0 [expr {$yr-5.5}] 18.0 [expr {$yrb-8.1-0.435}]
rect metal1 17.0 [expr {$yrb-8.1-0.435}] 19.5 [expr {$yrb-8.1-0.145}]

# XRP, XRN
# 296 ohm a side from X to its VB pin
set rvb [mkdev rppd {w 4 l 4.3 bar 0 guard 0}]
set yvb [expr {$yr + 5.0 - 2.15 - 0.29}]
foreach {s name} {-1 VB_P 1 VB_N} {
  at $rvb [expr {$s*30.0}] $yvb
  at EXTB_RP [expr {$s*30.0}] $yvb
  pin $name metal2 [expr {$s*28.2}] [expr {$yvb-2.575}] [expr {$s*56.0}] [expr {$yvb-2.205}]
}

# Diode and followers interleaved
# XMD (A, drain IB), XMFP (B, DP), XMFN (C, DN): five groups of five 20 um fingers each,
# gates joined to IB, sources joined to X; rows A B C A B, C A B C A, B C A B C
set g {IB 5 DP 5 DN 5}
set rows {}
foreach yrow {-56 -86 -116} order {{0 1 2 0 1} {2 0 1 2 0} {1 2 0 1 2}} {
  set grp {}
  foreach i $order { lappend grp {*}[lrange $g [expr {2*$i}] [expr {2*$i+1}]] }
  set r [mrow sg13_hv_nmos 20 2 -33.75 $yrow $grp]
  lappend rows $r
  foreach yt [list [expr {$yrow+15.2}] [expr {$yrow-12.6}]] {
    hvptap -33.75 $yt 33.75 [expr {$yt+0.4}]
    rect metal1 -43.4 $yt -33.75 [expr {$yt+0.4}]
    vias 1 4 -43.4 [expr {$yt-0.2}] -42.6 [expr {$yt+0.6}]
  }
  # tracks to their spines: IB and DN west, DP east
  track $r IB -39.9 33.75
  track $r DN -38.4 33.75
  track $r DP -33.75 38.4
  foreach {net xs} {IB -39.5 DN -38.0 DP 38.0} {
    set yt [dict get [dict get $r tracks] $net]
    rect via3 [expr {$xs-0.4}] $yt [expr {$xs+0.4}] [expr {$yt+0.6}]
  }
  # gate to the IB spine, sources to the X spine
  set gy [dict get $r gy]
  rect metal3 -39.9 $gy -34.25 [expr {$gy+0.8}]
  rect via3 -39.9 $gy -39.1 [expr {$gy+0.8}]
  set sy [dict get $r sy]
  rect metal2 -41.4 [expr {$sy-0.25}] -33.75 [expr {$sy+0.25}]
  vias 2 4 -41.4 [expr {$sy-0.25}] -40.6 [expr {$sy+0.25}]
}
# spines (Metal4): X, IB, DN west, DP east, GND further west
rect metal4 -41.4 [expr {$yr+4.5}] -40.6 [expr {-116-11.25}]      ;# X
vias 1 4 -41.4 [expr {$yr+4.5}] -40.6 [expr {$yr+5.5}]
rect metal4 -39.9 -42.0 -39.1 -172.8      ;# IB, on to the DAC
rect metal4 -38.4 -42.0 -37.6 -157.25     ;# DN
rect metal4 37.6 -42.0 38.4 -157.25       ;# DP
rect metal4 -43.4 -23.0 -42.6 -173.8      ;# GND, on to the DAC
# replica emitters to the GND spine (Metal3 under the VB_P wire)
rect via2 -17.3 [expr {$yr-0.7}] -16.5 [expr {$yr+0.7}]
rect metal3 -43.4 [expr {$yr-0.7}] -16.5 [expr {$yr+0.7}]
rect via3 -43.4 [expr {$yr-0.7}] -42.6 [expr {$yr+0.7}]

# Cascodes
# XMCN west, XMCP east: 50 fingers of 20 um each, drains on one VDDB track, gates joined (VC)
set y4 -146.0
set rcn [mrow sg13_hv_nmos 20 0.5 -46.0 $y4 {VDDB 50}]
set rcp [mrow sg13_hv_nmos 20 0.5 2.0 $y4 {VDDB 50}]
foreach yt [list [expr {$y4+13.2}] [expr {$y4-12.6}]] {
  hvptap -46.0 $yt 46.0 [expr {$yt+0.4}]
  vias 1 4 -43.4 [expr {$yt-0.2}] -42.6 [expr {$yt+0.6}]
}
set gy [dict get $rcn gy]
rect metal1 -1.0 $gy 1.0 [expr {$gy+0.16}]
track $rcn VDDB -46.0 51.4
set yt [dict get [dict get $rcn tracks] VDDB]
rect via3 50.6 $yt 51.4 [expr {$yt+0.6}]
set sy [dict get $rcn sy]
vias 2 4 -38.4 [expr {$sy-0.25}] -37.6 [expr {$sy+0.25}]
vias 2 4 37.6 [expr {$sy-0.25}] 38.4 [expr {$sy+0.25}]
rect metal4 50.6 $yt 51.4 -174.8          ;# VDDB, on to the DAC

# Cascode gate string
# XMR1 (VC to VR) over XMR2 (VR to GND), NMOS diodes of 6 um x 4 um
set rr1 [mrow sg13_hv_nmos 6 4 -58.0 -141.0 {VC 1}]
set rr2 [mrow sg13_hv_nmos 6 4 -58.0 -153.0 {VR 1}]
hvptap -58.0 -159.0 -53.6 -158.6
# VC: XMR1's gate and drain to the cascodes' gate
set gy1 [dict get $rr1 gy]
set gyc [dict get $rcn gy]
track $rr1 VC -58.0 -48.6
rect metal3 -53.12 $gy1 -48.6 [expr {$gy1+0.8}]
rect metal3 -49.4 $gy1 -48.6 [expr {$gyc+0.8}]
rect metal3 -49.4 $gyc -46.5 [expr {$gyc+0.8}]
# VR: XMR1's source to XMR2's gate and drain
set sy1 [dict get $rr1 sy]
rect metal2 -59.4 [expr {$sy1-0.25}] -57.9 [expr {$sy1+0.25}]
rect via2 -59.4 [expr {$sy1-0.25}] -58.6 [expr {$sy1+0.25}]
set gy2 [dict get $rr2 gy]
rect metal3 -59.4 [expr {$gy2+0.05}] -58.6 [expr {$sy1+0.25}]
track $rr2 VR -59.4 -53.6
# VF: XMR2's source west to XMRS's drain (drawn with the mute)
set sy2 [dict get $rr2 sy]
rect metal2 -53.7 [expr {$sy2-0.25}] -52.6 [expr {$sy2+0.25}]
rect via2 -53.4 [expr {$sy2-0.25}] -52.6 [expr {$sy2+0.25}]
rect metal3 -63.4 [expr {$sy2-0.25}] -52.6 [expr {$sy2+0.25}]

# XRC
# 26 kohm, 100 um straight, laid along x under the cascodes: VC west, VDDB east
set rc [mkdev rppd {w 1 l 100 bar 0 guard 0}]
set yc -166.0
at $rc 0 $yc 90
at EXTB_RC 0 $yc 90
rect metal2 -51.6 [expr {$yc-0.43}] -50.2 [expr {$yc+0.43}]
rect metal2 -51.6 [expr {$yc-0.43}] -51.0 [expr {$gy1+0.8}]
rect via2 -51.6 $gy1 -51.0 [expr {$gy1+0.8}]
rect metal2 50.2 [expr {$yc-0.43}] 51.4 [expr {$yc+0.43}]
vias 2 4 50.6 [expr {$yc-0.43}] 51.4 [expr {$yc+0.43}]

# ---------------------------------------------------------------- DAC
# Net spines (Metal4) west of the DAC rows; IB, GND and VDDB come down from the bias
# the mute's three west of T4
set sn {IBG ENB EN T4 T3 T2 T1 T0 IREF NG VCP NSUM GND D0 IB DB0 DB1 DB2 DB3 DB4 DBB PXD PXP PXN VDDB}
set spine [dict create]
for {set i 0} {$i < [llength $sn]} {incr i} { dict set spine [lindex $sn $i] [expr {-128.5 + 1.5*$i}] }
foreach {net xb yb} {IB -39.5 -172.8 GND -43.0 -173.8 VDDB 51.0 -174.8} {
  set xs [dict get $spine $net]
  rect metal3 [expr {$xs-0.4}] $yb [expr {$xb+0.4}] [expr {$yb+0.6}]
  rect via3 [expr {$xb-0.4}] $yb [expr {$xb+0.4}] [expr {$yb+0.6}]
  rect via3 [expr {$xs-0.4}] $yb [expr {$xs+0.4}] [expr {$yb+0.6}]
}
set dx0 -90.0      ;# rows start here, east of the spines
set ytop -177.0
# tie one level: from the row's west end (y1..y2) to the spine of net
proc tie {lay net y1 y2 from xa xb} {
  global spine
  set xs [dict get $spine $net]
  if {$lay == 3} {
    rect metal$from [expr {$xs-0.4}] $y1 $xb $y2
    vias $from 4 [expr {$xs-0.4}] $y1 [expr {$xs+0.4}] $y2
  } else {
    rect metal$from $xa $y1 $xb $y2
    vias $from 5 $xa $y1 $xb $y2
    rect metal5 [expr {$xs-0.4}] $y1 $xb $y2
    rect via4 [expr {$xs-0.4}] $y1 [expr {$xs+0.4}] $y2
  }
}
# a DAC row: mrow, taps above and below, every terminal carried west to its spine, on
# Metal3 (Metal2 for the source bus), or on Metal5 for a row whose ties pass over another
proc drow {type w l groups gnet snet {x0 ""} {lay 3}} {
  global ytop dx0 spine
  if {$x0 eq ""} { set x0 $dx0 }
  set nt 0 ; set seen {}
  foreach {net nf} $groups { if {$net ni $seen} { lappend seen $net ; incr nt } }
  set pm [string match *pmos $type]
  if {$pm} { set ytop [expr {$ytop - 1.5}] }
  set y [expr {$ytop - ($w/2.0 + 1.9 + $nt + 0.9)}]
  set r [mrow $type $w $l $x0 $y $groups]
  set x1 [dict get $r x1]
  set xa [expr {$x0 - 1.4}] ; set xb [expr {$x0 - 0.6}]
  set tnet [expr {$pm ? "VDDB" : "GND"}]
  foreach yt [list [expr {$y + $w/2.0 + 1.9 + $nt + 0.2}] [expr {$y - $w/2.0 - 2.1}]] {
    if {$pm} { ntap $x0 $yt $x1 [expr {$yt+0.4}] } else { hvptap $x0 $yt $x1 [expr {$yt+0.4}] }
    rect metal1 $x0 $yt $x1 [expr {$yt+0.4}]
    tie $lay $tnet [expr {$yt-0.2}] [expr {$yt+0.6}] 1 $xa $x0
  }
  if {$pm} { rect nwell [expr {$x0-1.5}] [expr {$y - $w/2.0 - 3.0}] [expr {$x1+1.5}] [expr {$y + $w/2.0 + 1.9 + $nt + 1.5}] }
  set gy [dict get $r gy]
  tie $lay $gnet [expr {$gy+0.05}] [expr {$gy+0.75}] 3 [expr {$x0-1.35}] [expr {$x0-0.55}]
  foreach net $seen {
    set yt [track $r $net $xa $x1]
    tie $lay $net [expr {$yt-0.3}] [expr {$yt+0.3}] 3 $xa $xb
  }
  set sy [dict get $r sy]
  tie $lay $snet [expr {$sy-0.25}] [expr {$sy+0.25}] 2 $xa $x0
  set ytop [expr {$y - $w/2.0 - 2.1 - 1.0 - ($pm ? 1.5 : 0)}]
  return $r
}
# two rows side by side: the east one ties over the west one on Metal5
proc dpair {west east} {
  global ytop
  set y0 $ytop
  drow {*}$west
  set y1 $ytop ; set ytop $y0
  drow {*}$east
  set ytop [expr {min($y1, $ytop)}]
}

# Mirror legs
# gate NG, sources GND, 2 um x 8 um fingers; units spread evenly through the array
set units {}
foreach {net n nf} {NG 11 3  D0 11 7  DB4 8 4  DB3 4 4  DB2 2 4  DB1 2 2  DB0 2 1  DBB 8 4} {
  for {set i 0} {$i < $n} {incr i} { lappend units [list [expr {($i + 0.5) / $n}] $net $nf] }
}
set units [lsort -real -index 0 $units]
set cap 193.0      ;# row length for the groups, a dummy at each end
set grp {} ; set len 0.0
set rowsets {}
foreach u $units {
  lassign $u pos net nf
  set gl [expr {$nf * 8.38 + 2.0}]
  if {$len + $gl > $cap} { lappend rowsets $grp ; set grp {} ; set len 0.0 }
  lappend grp $net $nf ; set len [expr {$len + $gl}]
}
lappend rowsets $grp
# dummies: one finger at each row end, gate, drain and source on the GND source bus
set dum [mkdev sg13_hv_nmos {w 2 l 8 nf 1 guard 0 topc 1 botc 1 viagate 0}]
set dx0 -78.0
foreach grp $rowsets {
  set r [drow sg13_hv_nmos 2 8 $grp NG GND]
  set sy [dict get $r sy]
  set yd [expr {$sy + 2.0}]
  foreach {xd xg1 xg2} [list [expr {[dict get $r x1] + 2.5}] 9.0 9.6  [expr {$dx0 - 10.88}] -1.2 -0.6] {
    at $dum [expr {$xd + 4.19}] $yd
    rect metal2 [expr {$xd-0.1}] [expr {$sy-0.25}] [expr {$xd+8.48}] [expr {$sy+0.25}]
    foreach xs [list $xd [expr {$xd+8.38}]] { rect metal2 [expr {$xs-0.1}] [expr {$sy-0.25}] [expr {$xs+0.1}] [expr {$yd+0.05}] }
    rect metal1 [expr {min($xd-0.3,$xd+$xg1)}] [expr {$yd+1.14}] [expr {max($xd+8.68,$xd+$xg2)}] [expr {$yd+1.30}]
    rect metal1 [expr {$xd+$xg1}] [expr {$sy-0.25}] [expr {$xd+$xg2}] [expr {$yd+1.30}]
    rect via1 [expr {$xd+$xg1}] [expr {$sy-0.25}] [expr {$xd+$xg2}] [expr {$sy+0.25}]
  }
  rect metal2 [dict get $r x1] [expr {$sy-0.25}] [expr {[dict get $r x1] + 12.1}] [expr {$sy+0.25}]
}
set dx0 -90.0

# Cascodes and bit switches
# reference, offset leg and bias leg cascodes (gates IREF) west; bit switches (cascode
# gate on the bit) east
set xe -55.0
dpair {sg13_hv_nmos 12 1 {IREF 11} IREF NG} [list sg13_hv_nmos 8 1 {NSUM 16} T4 DB4 $xe 5]
dpair {sg13_hv_nmos 20 1 {NSUM 16} IREF D0} [list sg13_hv_nmos 8 1 {NSUM 8} T3 DB3 $xe 5]
dpair {sg13_hv_nmos 8 1 {VCP 16} IREF DBB} [list sg13_hv_nmos 8 1 {NSUM 4} T2 DB2 $xe 5]
dpair {sg13_hv_nmos 8 1 {NSUM 1} T0 DB0} [list sg13_hv_nmos 8 1 {NSUM 2} T1 DB1 $xe 5]

# PMOS mirror
# XMPCD with the XMPB diode beside it; XMPD, XMPOP, XMPON one row (gates NSUM, sources
# VDDB), interleaved
dpair {sg13_hv_pmos 20 0.5 {NSUM 4} VCP PXD} [list sg13_hv_pmos 1 4 {VCP 4} VCP VDDB $xe 5]
drow sg13_hv_pmos 20 1 {PXP 22 PXN 22 PXD 4 PXP 22 PXN 22 PXP 22 PXN 22} NSUM VDDB
# XMPCP, XMPCN: cascodes to IB, drawn source up (S and D of a MOS are alike)
drow sg13_hv_pmos 20 0.5 {PXP 22 PXN 22 PXP 22 PXN 22 PXP 22 PXN 22} VCP IB

# Mute rows
# XMNG, the reference's clamp (gate ENB), west with XMEN, the level shift's pull-down (gate
# EN), east; XMIB, the IB clamp, west with the gate capacitor XCD (drain and source GND)
# east, both gates IBG; XMNI, the wake timer's leg (gate NG), its own row; XMLD, the level
# shift's load from VDDB (gate GND), west with XMPU, IBG's follower from VDDB (gate ENB), east
dpair {sg13_hv_nmos 2 1 {NG 1} ENB GND} [list sg13_hv_nmos 6 0.45 {ENB 2} EN GND $xe 5]
dpair {sg13_hv_nmos 10 0.5 {IB 4} IBG GND} [list sg13_hv_nmos 10 10 {GND 4} IBG GND $xe 5]
drow sg13_hv_nmos 4 8 {IBG 18} NG GND
dpair {sg13_hv_pmos 1 8 {ENB 1} GND VDDB} [list sg13_hv_nmos 2 1 {IBG 1} ENB VDDB $xe 5]
set ybot $ytop
foreach net $sn {
  set xs [dict get $spine $net]
  rect metal4 [expr {$xs-0.4}] [expr {$ybot+0.5}] [expr {$xs+0.4}] -172.2
}

# ---------------------------------------------------------------- mute
# XMRS
# the divider's foot switch west of XMR2: drain VF (XMR2's source), gate EN, source GND
set rrs [mrow sg13_hv_nmos 4 0.45 -66.0 -153.0 {VF 1}]
hvptap -66.0 -159.0 -64.6 -158.6
set yvf [track $rrs VF -66.2 -62.6]
rect metal3 -63.4 [expr {$sy2-0.25}] -62.6 [expr {$yvf+0.3}]
set gyrs [dict get $rrs gy]
tie 3 EN [expr {$gyrs+0.05}] [expr {$gyrs+0.75}] 3 -67.35 -66.55
set syrs [dict get $rrs sy]
tie 3 GND [expr {$syrs-0.25}] [expr {$syrs+0.25}] 2 -67.4 -66.0

# Spines carried up from the DAC: EN and GND to XMRS
foreach {net yend} [list EN [expr {$gyrs+0.75}] GND [expr {$syrs+0.25}]] {
  set xs [dict get $spine $net]
  rect metal4 [expr {$xs-0.4}] -172.2 [expr {$xs+0.4}] $yend
}

# ---------------------------------------------------------------- pins and output
# Inner nets for probes
pin X metal1 -41.0 [expr {$yr+4.5}] -36.0 [expr {$yr+5.5}]
pin IB metal4 -39.9 -171.0 -39.1 -170.0
foreach net {NG NSUM VCP IBG} {
  set xs [dict get $spine $net]
  pin $net metal4 [expr {$xs-0.4}] -176.0 [expr {$xs+0.4}] -175.0
}
# Ports: the DAC's and the mute's at the foot of their spines
foreach net {VDDB IREF EN ENB T4 T3 T2 T1 T0 GND} {
  set xs [dict get $spine $net]
  pin $net metal4 [expr {$xs-0.4}] [expr {$ybot+0.5}] [expr {$xs+0.4}] [expr {$ybot+1.5}]
}

# Write the core
select top cell
set bb [box values]
puts [format "pa_core: %.1f x %.1f um" [expr {[lindex $bb 2]-[lindex $bb 0]}] [expr {[lindex $bb 3]-[lindex $bb 1]}]]
gds write build/layout/pa_core.gds
quit -noprompt
