# plots: the datasheet's curves

# tclsh doc/plots.tcl ?CURVES? ?CONSTELLATION?
set root [file dirname [file dirname [file normalize [info script]]]]
set curves [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/curves/spec/curves"}]
set const [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/evm/constellation_typ.txt"}]
set out [file join $root doc plots]
set corners {typ slow slow_hot fast fast_hot}
set colours {black blue cyan red orange}

proc fail {msg} { puts stderr "plots: $msg"; exit 1 }

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# numeric rows of a text file, header and comments left out
proc rows {path ncol} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is double -strict [lindex $line 0]]} continue
        if {[llength $line] != $ncol} { fail "$path: '$line' has not $ncol columns" }
        foreach v $line { if {![string is double -strict $v]} { fail "$path: '$v' is not a number" } }
        lappend rows $line
    }
    if {[llength $rows] < 2} { fail "$path holds no data" }
    return $rows
}

# a gnuplot datablock
proc block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows { append text [join $row " "] \n }
    return "${text}EOD\n"
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} msg]} { fail "gnuplot: $msg" }
}

set term "set terminal pngcairo size 720,440 font 'Sans,10' noenhanced\nset grid\nset key outside right\n"

# S-parameters and K against frequency
set blocks ""
foreach c $corners {
    set r {}
    foreach row [rows [file join $curves $c sp_$c.txt] 5] {
        lassign $row f s21 s11 kd kc
        lappend r [list [expr {$f/1e9}] $s21 $s11 $kd $kc]
    }
    append blocks [block $c $r]
}
set p1 {}; set p2 {}; set p3 {}
foreach c $corners col $colours {
    lappend p1 "\$$c using 1:2 with lines lc rgb '$col' title 'Sdd21 $c'" "\$$c using 1:3 with lines dt 2 lc rgb '$col' title 'Sdd11 $c'"
    lappend p3 "\$$c using 1:4 with lines lc rgb '$col' title 'K dm $c'" "\$$c using 1:5 with lines dt 2 lc rgb '$col' title 'K cm $c'"
}
gnuplot "$term$blocks
set output '[file join $out sparam.png]'
set xlabel 'frequency (GHz)'; set ylabel 'dB'; set yrange \[-30:15\]
plot [join $p1 ,]
set output '[file join $out stability.png]'
set ylabel 'Rollett K'; set logscale y; set yrange \[0.5:1000\]
plot [join $p3 ,], 1 with lines lc rgb 'gray' title 'K = 1'
"

# Pout, gain and AM-PM against Pin, from the model tables
set blocks ""
foreach c $corners {
    set r {}
    foreach row [rows [file join $root model tables pa_$c.tbl] 3] {
        lassign $row pin pout ph
        lappend r [list $pin $pout [expr {$pout - $pin}] $ph]
    }
    append blocks [block $c $r]
}
set p1 {}; set p2 {}; set pg {}
foreach c $corners col $colours {
    lappend p1 "\$$c using 1:2 with linespoints pt 7 ps 0.5 lc rgb '$col' title '$c'"
    lappend pg "\$$c using 1:3 with linespoints pt 7 ps 0.5 lc rgb '$col' title '$c'"
    lappend p2 "\$$c using 1:4 with linespoints pt 7 ps 0.5 lc rgb '$col' title '$c'"
}
gnuplot "$term$blocks
set output '[file join $out compression.png]'
set multiplot layout 1,2
set key inside bottom right
set xlabel 'available input power (dBm)'; set ylabel 'output power (dBm)'
plot [join $p1 ,]
set key inside bottom left
set ylabel 'gain (dB)'
plot [join $pg ,]
unset multiplot
set output '[file join $out ampm.png]'
set key outside right
set ylabel 'AM-PM (deg)'
plot [join $p2 ,]
"

# IDD against code, and trimmed IDD against temperature, at typ
set code [rows [file join $curves typ idd_code.txt] 2]
set temp [rows [file join $curves typ idd_temp.txt] 2]
gnuplot "$term[block code $code][block temp $temp]
set output '[file join $out idd.png]'
set multiplot layout 1,2
set key off
set xlabel 'trim code'; set ylabel 'IDD at 1.2 V, 27 C (mA)'
plot \$code using 1:2 with linespoints pt 7 ps 0.5 lc rgb 'black'
set xlabel 'temperature (C)'; set ylabel 'IDD at the trimmed code (mA)'; set yrange \[18.5:21.5\]
plot \$temp using 1:2 with linespoints pt 7 ps 0.7 lc rgb 'black', 20*1.05 lc rgb 'gray', 20*0.95 lc rgb 'gray'
unset multiplot
"

# the model's 64-QAM constellation
set pts [rows $const 2]
gnuplot "set terminal pngcairo size 480,480 font 'Sans,10' noenhanced\nset grid\n[block rx $pts]
set output '[file join $out constellation.png]'
set size square; set key off
set xlabel 'I'; set ylabel 'Q'
plot \$rx using 1:2 with dots lc rgb 'blue'
"
puts "plots: wrote [lsort [glob -tails -directory $out *.png]] in doc/plots"
