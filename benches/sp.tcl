# sp: small-signal bench of bight-relay, differential and common mode.
#
# Run by signoff as a command bench (cell bight_relay) from the project root, with
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDB set.
# It writes one ngspice deck with four 50 ohm ports (RFIN_P, RFIN_N, RFOUT_P, RFOUT_N),
# runs two .sp sweeps (1-60 GHz for stability, 28.5-31.5 GHz for the band figures),
# turns the single-ended 4-port matrix into the mixed-mode Sdd and Scc 2-ports
# (100 ohm differential, 25 ohm common-mode reference) and prints:
#   s21_db s11_max_db s22_db k_min_dm delta_max_dm s21_cm_db k_min_cm delta_max_cm code
# Usage: tclsh benches/sp.tcl [code]    (or SIGNOFF_CODE; default 16)
# Any ngspice error, missing or short data file, NaN or unparsed line exits 1.

set wide {119 1e9 60e9}        ;# 0.5 GHz steps, 30 GHz on the grid
set band {61 28.5e9 31.5e9}    ;# 50 MHz steps over the band of the S11 row
set f0 30e9
set ports {RFIN_P RFIN_N RFOUT_P RFOUT_N}

proc fail {msg} { puts stderr "sp: $msg"; exit 1 }

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# Complex numbers as {re im}.
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cscale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc db {a} { expr {20.0*log10(max([cabs $a], 1e-15))} }

proc code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { fail "code '$code' is not 0..31" }
    set bits {}
    foreach b {4 3 2 1 0} { lappend bits [expr {($code >> $b) & 1}] }
    return $bits
}

proc vec_names {} {
    set names {}
    for {set i 1} {$i <= 4} {incr i} { for {set j 1} {$j <= 4} {incr j} { lappend names S_${i}_$j } }
    return $names
}

proc netlist_has {path cell} {
    set f [open $path]; set text [read $f]; close $f
    regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text
}

proc write_deck {path code} {
    global wide band ports
    set vdd [need SIGNOFF_VDD]
    set vddb [need SIGNOFF_VDDB]
    set f [open $path w]
    puts $f "* bight-relay sp bench, code $code, corner [need SIGNOFF_CORNER]"
    puts $f ".include [need SIGNOFF_HEADER]"
    puts $f ".include [need SIGNOFF_NETLIST]"
    # The listed (drawn) leaf is pa_core; bight_relay and its matching networks come from
    # cells/ unless the netlist holds them. ngspice keeps a subckt's first definition, so
    # the netlist's (extracted) core wins over any copy that bight_relay.spice includes.
    if {![netlist_has [need SIGNOFF_NETLIST] bight_relay]} {
        puts $f ".include [file join $::root cells bight_relay.spice]"
    }
    puts $f "xdut rfin_p rfin_n rfout_p rfout_n vcc vddb iref t4 t3 t2 t1 t0 0 bight_relay"
    puts $f "vcc vcc 0 dc $vdd"
    puts $f "vddb vddb 0 dc $vddb"
    puts $f "iref 0 iref dc 10u            \$ 10 uA into the IREF pin, ideal and temperature-flat"
    foreach name {t4 t3 t2 t1 t0} bit [code_bits $code] {
        puts $f "v$name $name 0 dc [expr {$bit ? 1.2 : 0}]"
    }
    set n 0
    foreach p $ports {
        incr n
        puts $f "vp$n [string tolower $p] 0 dc 0 ac 1 portnum $n z0 50"
    }
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "set wr_singlescale"
    puts $f "set wr_vecnames"
    puts $f "sp lin $wide"
    puts $f "wrdata wide.dat [vec_names]"
    puts $f "sp lin $band"
    puts $f "wrdata band.dat [vec_names]"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

# The kit's compact models (PSP for sg13_hv) are OSDI; signoff's own decks load them
# from a .spiceinit that a command bench does not get, so write one in the run folder.
proc write_spiceinit {} {
    set f [open .spiceinit w]
    puts $f "set num_threads=1"
    foreach o [lsort [glob -nocomplain [need PDK_ROOT]/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        puts $f "osdi $o"
    }
    close $f
}

proc run_ngspice {deck log} {
    set rc [catch {exec ngspice -b $deck -o $log 2>@1} out]
    if {![file exists $log]} { fail "ngspice wrote no log: $out" }
    set f [open $log]; set text [read $f]; close $f
    set lines [split $text \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp -nocase {\m(error|fatal|aborted|singular|timestep too small)\M} $line]} {
            fail "ngspice: [string trim $line] [string trim $next] (see $log)"
        }
    }
    if {$rc} { fail "ngspice exited with an error: $out (see $log)" }
}

# One sweep's file: a header, then rows of frequency and 16 re/im pairs.
# Returns a list of {freq S} with S a dict keyed "i,j".
proc read_sdata {path npts} {
    if {![file exists $path]} { fail "no data file $path" }
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set head [lindex $lines 0]
    set expect [list frequency]
    foreach v [vec_names] { lappend expect $v $v }
    if {[string toupper [regexp -all -inline {\S+} $head]] ne [string toupper $expect]} {
        fail "$path: unexpected header '$head'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 33} { fail "$path: unparsed line '$line'" }
        foreach x $w {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                fail "$path: not a number '$x' in '$line'"
            }
        }
        set S [dict create]
        set k 1
        for {set i 1} {$i <= 4} {incr i} {
            for {set j 1} {$j <= 4} {incr j} {
                dict set S $i,$j [list [lindex $w $k] [lindex $w [expr {$k + 1}]]]
                incr k 2
            }
        }
        lappend rows [list [lindex $w 0] $S]
    }
    if {[llength $rows] != $npts} { fail "$path: [llength $rows] points, expected $npts" }
    return $rows
}

# Mixed-mode 2-port from the 4-port: pairs (1,2) and (3,4); sign -1 for dd, +1 for cc.
# M_ab = (S_pa,pb + s S_pa,nb + s S_na,pb + S_na,nb) / 2
proc mixed {S sign} {
    set pairs {1 {1 2} 2 {3 4}}
    set M [dict create]
    foreach a {1 2} {
        lassign [dict get $pairs $a] pa na
        foreach b {1 2} {
            lassign [dict get $pairs $b] pb nb
            set sum [cadd [dict get $S $pa,$pb] [dict get $S $na,$nb]]
            set cross [cadd [dict get $S $pa,$nb] [dict get $S $na,$pb]]
            dict set M $a$b [cscale [cadd $sum [cscale $cross $sign]] 0.5]
        }
    }
    return $M
}

# Rollett K and |Delta| of a 2-port; a unilateral point (S12 S21 = 0) reads K = 1e6.
proc rollett {M} {
    set s11 [dict get $M 11]; set s12 [dict get $M 12]
    set s21 [dict get $M 21]; set s22 [dict get $M 22]
    set d [cabs [csub [cmul $s11 $s22] [cmul $s12 $s21]]]
    set den [expr {2.0*[cabs [cmul $s12 $s21]]}]
    set num [expr {1.0 - [cabs $s11]**2 - [cabs $s22]**2 + $d**2}]
    set k [expr {$den > 1e-30 ? min($num/$den, 1e6) : 1e6}]
    return [list $k $d]
}

# The row nearest f.
proc at_freq {rows f} {
    set best {}
    set dbest Inf
    foreach r $rows {
        set d [expr {abs([lindex $r 0] - $f)}]
        if {$d < $dbest} { set dbest $d; set best $r }
    }
    if {$dbest > 1e6} { fail "no point within 1 MHz of $f Hz" }
    return [lindex $best 1]
}

proc figure {name value} { puts [format "%s = %.8g" $name $value] }

# --- main ---
if {[llength $argv] > 0} {
    set code [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_CODE)] && $env(SIGNOFF_CODE) ne ""} {
    set code $env(SIGNOFF_CODE)
} else {
    set code 16
}
code_bits $code

set root [pwd]
cd [need SIGNOFF_DIR]
file delete -force wide.dat band.dat
write_spiceinit
write_deck sp.cir $code
run_ngspice sp.cir sp.log
set wrows [read_sdata wide.dat [lindex $wide 0]]
set brows [read_sdata band.dat [lindex $band 0]]

set S0 [at_freq $brows $f0]
set dd0 [mixed $S0 -1]
set cc0 [mixed $S0 1]

set s11max -1e9
foreach r $brows {
    set s11max [expr {max($s11max, [db [dict get [mixed [lindex $r 1] -1] 11]])}]
}

foreach mode {dm cm} sign {-1 1} {
    set kmin($mode) 1e9
    set dmax($mode) -1e9
    foreach r [concat $wrows $brows] {
        lassign [rollett [mixed [lindex $r 1] $sign]] k d
        set kmin($mode) [expr {min($kmin($mode), $k)}]
        set dmax($mode) [expr {max($dmax($mode), $d)}]
    }
}

figure s21_db [db [dict get $dd0 21]]
figure s11_max_db $s11max
figure s22_db [db [dict get $dd0 22]]
figure k_min_dm $kmin(dm)
figure delta_max_dm $dmax(dm)
figure s21_cm_db [db [dict get $cc0 21]]
figure k_min_cm $kmin(cm)
figure delta_max_cm $dmax(cm)
figure code $code
