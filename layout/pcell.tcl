# pcell: the kit's multi-emitter npn13G2
#
# tclsh layout/pcell.tcl cells/pa_pair.spice build/layout
# For each Nx above 1 on an npn13G2 line of the schematic, KLayout draws the kit's PCell
# (library SG13_dev) once and writes it flat as cell npn13G2_xNX to DIR/npn13G2_xNX.gds;
# layout/pa_core.tcl reads those into Magic. Nx = 1 is the kit's cell in sg13g2_pr.gds.

proc fail {msg} { puts stderr "pcell: $msg"; exit 1 }

lassign $argv spice dir
if {$spice eq "" || $dir eq ""} { fail "usage: tclsh layout/pcell.tcl SCHEMATIC.spice DIR" }
if {![file readable $spice]} { fail "cannot read $spice" }
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }

# Nx of every npn13G2 above 1
set f [open $spice]; set text [read $f]; close $f
set nxs {}
foreach {- nx} [regexp -all -inline -line -nocase {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\s+Nx=([0-9]+)} $text] {
  if {$nx > 10} { fail "npn13G2 Nx=$nx: the PCell draws 10 at most" }
  if {$nx > 1 && $nx ni $nxs} { lappend nxs $nx }
}

# KLayout's macro: one PCell, its parameters as strings, copied flat into a cell of its own
set macro {import pya
ly = pya.Layout()
ly.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    raise RuntimeError("no SG13_dev library: KLAYOUT_PATH")
pc = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if pc is None:
    raise RuntimeError("no npn13G2 PCell")
top = ly.create_cell("npn13G2_x" + nx)
top.copy_tree(pc)
ly.delete_cell(pc.cell_index())
opt = pya.SaveLayoutOptions()
opt.gds2_write_timestamps = False
ly.write(out, opt)
}
file mkdir $dir
set script [file join $dir npn13G2_pcell.py]
set f [open $script w]; puts -nonewline $f $macro; close $f

# One PCell a run
set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
# a temporary folder of its own: the kit's PCell library writes its preprocessed code under a fixed name there
set tmp [file normalize [file join $dir tmp]]
file delete -force $tmp
file mkdir $tmp
set ::env(TMPDIR) $tmp
foreach nx $nxs {
  set out [file join $dir npn13G2_x$nx.gds]
  file delete $out
  if {[catch {exec klayout -zz -rd nx=$nx -rd out=$out -r $script 2>@1} log]} { fail "Nx=$nx: $log" }
  if {![file exists $out] || [file size $out] == 0} { fail "Nx=$nx: KLayout wrote no $out: $log" }
  puts "pcell: npn13G2 Nx=$nx in $out"
}
file delete -force $tmp
