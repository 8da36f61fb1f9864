# pa_core LEF abstract

# The drawn core
drc off
crashbackups stop
set gds build/layout/pa_core.gds
if {![file exists $gds]} { puts stderr "lef: no $gds (make layout)" ; exit 1 }
gds readonly true
gds read $gds
load pa_core
set out build/layout/pa_core.lef
file delete -force $out

# Ports: the schematic's, in its order
# pins are labels on their drawn rects (proc pin); the drawing's other labels are probes
set fh [open cells/pa_core.spice]
set text [read $fh]
close $fh
regsub -all {\n\+} $text " " text   ;# continued lines
if {![regexp -line {^\.subckt\s+pa_core\s+(.+)$} $text -> ports]} {
  puts stderr "lef: no .subckt pa_core in cells/pa_core.spice" ; exit 1
}
set i 0
foreach p $ports {
  goto $p
  port make [incr i]
}
for {set i 1} {$i <= [llength $ports]} {incr i} {
  set want [lindex $ports [expr {$i-1}]]
  if {[catch {port $i name} got] || $got ne $want} {
    puts stderr "lef: port $i is '$got', not $want: no such label in the drawing" ; exit 1
  }
}

# Supplies
goto VDDB ; port use power
goto GND ; port use ground

# Abstract
# -pinonly: a pin is its label's rect on its own metal (the pair's: the feeds its leads are
# computed from); the rest of its net and every other shape go to OBS
lef write $out -pinonly

# Check
set n 0 ; set lef ""
if {[file exists $out]} {
  set fh [open $out] ; set lef [read $fh] ; close $fh
  set n [regexp -all -line {^\s*PIN\s} $lef]
}
if {$n != [llength $ports] || ![regexp {MACRO pa_core} $lef] || ![regexp {\sOBS\s} $lef]} {
  puts stderr "lef: $out has $n of [llength $ports] pins, or no MACRO pa_core or OBS" ; exit 1
}
puts "lef: $out, $n pins"
quit -noprompt
