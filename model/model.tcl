# model: P1dB and EVM of the PA model

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable sources [list [file join $here pa_model.sv] [file join $here pa_model_tb.sv]]
    variable count 0
    variable waves [dict create]

    # ramp
    variable step_db 0.01
    variable below_db 10.0       ;# ramp start under the first row
    variable above_db 6.0        ;# ramp stop over the last row: the limiter
    # signal
    variable sps 8               ;# samples a symbol
    variable beta 0.35           ;# RRC roll-off
    variable span 40             ;# RRC length in symbols: ISI of the filter pair 0.03 %
    variable taper 0.25          ;# cosine taper on each end's outer quarter: rectangular gives 0.01 to 0.1 % by length
    # level
    variable runs 6              ;# input-scale iterations at most
    variable close_db 0.005      ;# stop iterating here
    variable tol_db 0.05         ;# fail beyond this
    variable timeout_s 300       ;# guard on each vvp run
}

# ---- tools, work folder, simulator ----

proc model::need {} {
    variable sources
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} { error "model: $tool is not on PATH" }
    }
    foreach src $sources {
        if {![file readable $src]} { error "model: cannot read $src" }
    }
}

# a fresh folder of its own, or the one given
proc model::workdir {given} {
    variable count
    if {$given ne ""} {
        file mkdir $given
        return [list [file normalize $given] 0]
    }
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $tmp pa_model_[pid]_[incr count]]
    file delete -force $dir
    file mkdir $dir
    return [list $dir 1]
}

# run body with a work folder; an own folder goes on success, stays on failure
proc model::inwork {given body} {
    lassign [workdir $given] dir own
    set status [catch {uplevel 1 [list set dir $dir]; uplevel 1 $body} result options]
    if {$status == 1} {
        if {$own} { append result "\n(work in $dir)" }
        return -options $options $result
    }
    if {$own} { file delete -force $dir }
    return -options $options $result
}

# the bench compiled for one table
proc model::build {table dir} {
    variable sources
    need
    set table [file normalize $table]
    if {[regexp {["\\\s]} $table]} { error "model: the table path '$table' has a quote, backslash or blank" }
    set vvp [file join $dir pa_model_tb.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -Wall -DPA_TABLE="$table" -o $vvp {*}$sources 2>@1} out]} {
        error "model: iverilog failed:\n$out"
    }
    if {![file exists $vvp]} { error "model: iverilog wrote no $vvp" }
    return $vvp
}

# one vvp run; any exit status, FATAL or ERROR, or no closing line is an error
proc model::sim {vvp log args} {
    variable timeout_s
    set status [catch {exec timeout $timeout_s vvp -n $vvp {*}$args >$log 2>@1} out]
    set text ""
    if {[file exists $log]} { set f [open $log]; set text [read $f]; close $f }
    set said [regexp -all -inline -line {^(?:FATAL|ERROR|VVP error|Error).*$|^\S+:\d+: [Ee]rror.*$} $text]
    if {$status || [llength $said] || ![regexp -line {^done$} $text]} {
        set why [expr {[llength $said] ? [join $said \n] : $out}]
        error "model: vvp failed: $why\n(log in $log)"
    }
    return $text
}

# header and table extent, as the model read them
proc model::facts {text} {
    if {![regexp -line {^header code (\d+) g_ss_db (\S+) idd_ma (\S+) p1db_dbm (\S+) iso_db (\S+) wake_us (\S+)$} $text \
              -> code g idd p1 iso wake]} {
        error "model: the bench printed no header line"
    }
    if {![regexp -line {^table rows (\d+) pin_first (\S+) pin_last (\S+)$} $text -> rows first last]} {
        error "model: the bench printed no table line"
    }
    dict create code $code g_ss_db $g idd_ma $idd p1db_dbm $p1 iso_db $iso wake_us $wake \
        rows $rows pin_first $first pin_last $last
}

proc model::header {table args} {
    set o [opts $args {-work ""}]
    inwork [dict get $o -work] {
        set vvp [build $table $dir]
        facts [sim $vvp [file join $dir info.log] +info]
    }
}

# ---- options ----

proc model::opts {argv defaults} {
    if {[llength $argv] % 2} { error "model: options come in pairs: $argv" }
    set o $defaults
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} { error "model: unknown option $k (knows [dict keys $defaults])" }
        dict set o $k $v
    }
    return $o
}

proc model::number {what v} {
    if {![string is double -strict $v]} { error "model: $what '$v' is not a number" }
    return $v
}

# ---- ramp and P1dB ----

# {pin pout phase} a level, from start to stop dBm in steps
proc model::rampon {vvp dir start stop steps} {
    set text [sim $vvp [file join $dir ramp.log] +ramp +start=$start +stop=$stop +steps=$steps]
    set levels {}
    foreach line [split $text \n] {
        if {[regexp {^-?[0-9]} $line]} {
            if {[llength $line] != 3} { error "model: the ramp printed '$line'" }
            foreach v $line {
                if {![string is double -strict $v]} { error "model: the ramp printed '$line'" }
            }
            lappend levels $line
        }
    }
    if {![regexp -line {^levels = (\d+)$} $text -> n] || $n != [llength $levels] || $n != $steps + 1} {
        error "model: the ramp printed [llength $levels] levels, want [expr {$steps + 1}]"
    }
    return $levels
}

proc model::ramp {table start stop steps args} {
    set o [opts $args {-work ""}]
    number start $start; number stop $stop
    if {![string is integer -strict $steps] || $steps < 1} { error "model: steps '$steps' is not a count" }
    inwork [dict get $o -work] {
        set vvp [build $table $dir]
        rampon $vvp $dir $start $stop $steps
    }
}

# output where the gain is 1 dB under the lowest level's, linear between levels
proc model::compress {levels} {
    lassign [lindex $levels 0] pin0 pout0
    set g1 [expr {$pout0 - $pin0 - 1.0}]
    set prev {}
    foreach lv $levels {
        lassign $lv pin pout
        set g [expr {$pout - $pin}]
        if {$g < $g1 && $prev ne ""} {
            lassign $prev pa oa
            set ga [expr {$oa - $pa}]
            set f [expr {($g1 - $ga)/($g - $ga)}]
            return [expr {$oa + $f*($pout - $oa)}]
        }
        set prev $lv
    }
    error "model: the ramp never compresses by 1 dB (from [format %.2f $pin0] to [format %.2f $pin] dBm)"
}

proc model::p1db {table args} {
    variable step_db
    variable below_db
    variable above_db
    set o [opts $args {-work ""}]
    inwork [dict get $o -work] {
        set vvp [build $table $dir]
        set f [facts [sim $vvp [file join $dir info.log] +info]]
        set start [expr {[dict get $f pin_first] - $below_db}]
        set stop [expr {[dict get $f pin_last] + $above_db}]
        set steps [expr {round(($stop - $start)/$step_db)}]
        compress [rampon $vvp $dir $start $stop $steps]
    }
}

# ---- the signal ----

# 64-QAM, square, unit mean power: a 32-bit linear congruential generator, its top six bits
proc model::qam {n seed} {
    set x [expr {$seed & 0xFFFFFFFF}]
    set s [expr {1.0/sqrt(42.0)}]       ;# levels +-1 .. +-7: mean power 42
    set ai {}
    set aq {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {(1664525*$x + 1013904223) & 0xFFFFFFFF}]
        lappend ai [expr {(2*(($x >> 29) & 7) - 7)*$s}]
        lappend aq [expr {(2*(($x >> 26) & 7) - 7)*$s}]
    }
    list $ai $aq
}

# root-raised-cosine taps, cosine-tapered ends, unit energy
proc model::rrc {} {
    variable sps
    variable beta
    variable span
    variable taper
    set pi [expr {acos(-1)}]
    set c [expr {$span*$sps/2}]
    set flat [expr {(1.0 - $taper)*($c + 1)}]
    set h {}
    set e 0.0
    for {set i -$c} {$i <= $c} {incr i} {
        set t [expr {double($i)/$sps}]
        if {$i == 0} {
            set v [expr {1.0 - $beta + 4.0*$beta/$pi}]
        } elseif {abs(abs(4.0*$beta*$t) - 1.0) < 1e-9} {
            set v [expr {$beta/sqrt(2.0)*((1 + 2/$pi)*sin($pi/(4*$beta)) + (1 - 2/$pi)*cos($pi/(4*$beta)))}]
        } else {
            set v [expr {(sin($pi*$t*(1 - $beta)) + 4*$beta*$t*cos($pi*$t*(1 + $beta))) \
                             /($pi*$t*(1 - pow(4*$beta*$t, 2)))}]
        }
        # taper
        set a [expr {abs($i)}]
        if {$a > $flat} { set v [expr {$v*(0.5 + 0.5*cos($pi*($a - $flat)/($c + 1 - $flat)))}] }
        lappend h $v
        set e [expr {$e + $v*$v}]
    }
    set s [expr {1.0/sqrt($e)}]
    lmap v $h { expr {$v*$s} }
}

# the shaped waveform where every symbol's pulse is whole: the first span symbols start the filter
proc model::waveform {nsym seed} {
    variable sps
    variable span
    variable waves
    if {[dict exists $waves $nsym,$seed]} { return [dict get $waves $nsym,$seed] }
    if {![string is integer -strict $nsym] || $nsym < 2*$span + 10} {
        error "model: symbols '$nsym' is not a count of [expr {2*$span + 10}] or more"
    }
    if {![string is integer -strict $seed]} { error "model: seed '$seed' is not an integer" }
    lassign [qam $nsym $seed] ai aq
    set h [rrc]
    set L [llength $h]
    # polyphase: tap p, p + sps, .. meet symbols k0, k0 - 1, ..
    for {set p 0} {$p < $sps} {incr p} {
        set ph($p) {}
        for {set i $p} {$i < $L} {incr i $sps} { lappend ph($p) [lindex $h $i] }
    }
    set wi {}
    set wq {}
    set n1 [expr {$sps*($nsym - 1)}]
    for {set n [expr {$sps*$span}]} {$n <= $n1} {incr n} {
        set p [expr {$n % $sps}]
        set k [expr {($n - $p)/$sps}]
        set si 0.0
        set sq 0.0
        foreach t $ph($p) {
            set si [expr {$si + $t*[lindex $ai $k]}]
            set sq [expr {$sq + $t*[lindex $aq $k]}]
            incr k -1
        }
        lappend wi $si
        lappend wq $sq
    }
    set w [dict create ai $ai aq $aq wi $wi wq $wq h $h]
    dict set waves $nsym,$seed $w
    return $w
}

# mean power of an envelope in dBm, and its peak over mean in dB
proc model::power {li lq} {
    set sum 0.0
    set pk 0.0
    foreach i $li q $lq {
        set p [expr {$i*$i + $q*$q}]
        set sum [expr {$sum + $p}]
        if {$p > $pk} { set pk $p }
    }
    set mean [expr {$sum/[llength $li]}]
    if {$mean <= 0} { error "model: an envelope of no power" }
    list [expr {10*log10($mean/200.0/1e-3)}] [expr {10*log10($pk/$mean)}]
}

# matched filter, symbol sampling, EVM after the least-squares complex gain
proc model::measure {wave yi yq} {
    variable sps
    variable span
    set h [dict get $wave h]
    set L [llength $h]
    set ns [expr {[llength [dict get $wave ai]] - 2*$span}]
    if {[llength $yi] != [llength [dict get $wave wi]] || [llength $yq] != [llength $yi]} {
        error "model: [llength $yi] output samples for [llength [dict get $wave wi]] sent"
    }
    # received and sent symbols
    set ri {}
    set rq {}
    set ai [lrange [dict get $wave ai] $span end-$span]
    set aq [lrange [dict get $wave aq] $span end-$span]
    for {set m 0} {$m < $ns} {incr m} {
        set j0 [expr {$m*$sps}]
        set j1 [expr {$j0 + $L - 1}]
        set si 0.0
        set sq 0.0
        foreach t $h vi [lrange $yi $j0 $j1] vq [lrange $yq $j0 $j1] {
            set si [expr {$si + $t*$vi}]
            set sq [expr {$sq + $t*$vq}]
        }
        lappend ri $si
        lappend rq $sq
    }
    # g = sum r conj(a) / sum |a|^2
    set ni 0.0
    set nq 0.0
    set d 0.0
    foreach a $ai b $aq u $ri v $rq {
        set ni [expr {$ni + $u*$a + $v*$b}]
        set nq [expr {$nq + $v*$a - $u*$b}]
        set d [expr {$d + $a*$a + $b*$b}]
    }
    set gi [expr {$ni/$d}]
    set gq [expr {$nq/$d}]
    set g2 [expr {$gi*$gi + $gq*$gq}]
    if {$g2 <= 0} { error "model: no signal at the receiver" }
    # r/g against a, over the constellation's mean power (1)
    set e 0.0
    set xi {}
    set xq {}
    foreach a $ai b $aq u $ri v $rq {
        set zi [expr {($u*$gi + $v*$gq)/$g2}]
        set zq [expr {($v*$gi - $u*$gq)/$g2}]
        set e [expr {$e + ($zi - $a)**2 + ($zq - $b)**2}]
        lappend xi $zi
        lappend xq $zq
    }
    dict create evm_pct [expr {100.0*sqrt($e/$ns)}] symbols $ns rx_i $xi rx_q $xq
}

# ---- the model in file mode ----

proc model::write_samples {path li lq} {
    set f [open $path w]
    foreach i $li q $lq { puts $f [format "%.12e %.12e" $i $q] }
    close $f
}

proc model::read_samples {path n} {
    if {![file exists $path]} { error "model: the bench wrote no $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set li {}
    set lq {}
    foreach line [split [string trimright $text \n] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "model: $path has the line '$line'"
        }
        lappend li [lindex $line 0]
        lappend lq [lindex $line 1]
    }
    if {[llength $li] != $n} { error "model: $path has [llength $li] samples, want $n" }
    list $li $lq
}

proc model::through_vvp {vvp dir li lq} {
    set fin [file join $dir x.txt]
    set fout [file join $dir y.txt]
    file delete $fout
    write_samples $fin $li $lq
    set text [sim $vvp [file join $dir file.log] +file +in=$fin +out=$fout]
    if {![regexp -line {^samples = (\d+)$} $text -> n] || $n != [llength $li]} {
        error "model: the bench read [expr {[info exists n] ? $n : "no"}] samples of [llength $li]"
    }
    read_samples $fout [llength $li]
}

# y for x, sample by sample
proc model::through {table li lq args} {
    set o [opts $args {-work ""}]
    if {[llength $li] != [llength $lq] || [llength $li] == 0} { error "model: x_i and x_q differ in length or are empty" }
    inwork [dict get $o -work] {
        through_vvp [build $table $dir] $dir $li $lq
    }
}

# ---- en stepped ----

# steps {t_ns en x_i x_q} in rising time from 1 ns: y as {t_ns y_i y_q}, read once each time settles
proc model::gate {table steps args} {
    set o [opts $args {-work ""}]
    if {[llength $steps] == 0} { error "model: no steps" }
    set prev 1.0
    foreach s $steps {
        if {[llength $s] != 4} { error "model: the step '$s' is not t_ns en x_i x_q" }
        lassign $s t en xi xq
        number t_ns $t; number x_i $xi; number x_q $xq
        if {$en ne "0" && $en ne "1"} { error "model: en '$en' is not 0 or 1" }
        if {$t <= $prev} { error "model: the step at $t ns is not after $prev ns" }
        set prev $t
    }
    inwork [dict get $o -work] {
        set vvp [build $table $dir]
        set fin [file join $dir steps.txt]
        set fout [file join $dir gate.txt]
        file delete $fout
        set f [open $fin w]
        foreach s $steps { puts $f [format "%.3f %d %.12e %.12e" {*}$s] }
        close $f
        set text [sim $vvp [file join $dir gate.log] +gate +in=$fin +out=$fout]
        if {![regexp -line {^steps = (\d+)$} $text -> n] || $n != [llength $steps]} {
            error "model: the bench took [expr {[info exists n] ? $n : "no"}] steps of [llength $steps]"
        }
        if {![file exists $fout]} { error "model: the bench wrote no $fout" }
        set f [open $fout]; set lines [split [string trimright [read $f] \n] \n]; close $f
        if {[llength $lines] != [llength $steps]} {
            error "model: $fout has [llength $lines] lines for [llength $steps] steps"
        }
        set out {}
        foreach line $lines s $steps {
            set ok [expr {[llength $line] == 3}]
            foreach v $line { if {![string is double -strict $v]} { set ok 0 } }
            if {!$ok || abs([lindex $line 0] - [lindex $s 0]) > 5e-4} {
                error "model: $fout has the line '$line' for the step '$s'"
            }
            lappend out $line
        }
        set out
    }
}

# ---- EVM ----

# The level: the table header's p1db_dbm (the circuit's P1dB at the table's corner, the figure
# a user backs off from) minus the backoff, as average output power.
proc model::evm {table args} {
    variable runs
    variable close_db
    variable tol_db
    set o [opts $args {-backoff 6 -symbols 2000 -seed 1 -out "" -work ""}]
    set backoff [number backoff [dict get $o -backoff]]
    set wave [waveform [dict get $o -symbols] [dict get $o -seed]]
    set wi [dict get $wave wi]
    set wq [dict get $wave wq]
    lassign [power $wi $wq] w_dbm papr
    inwork [dict get $o -work] {
        set vvp [build $table $dir]
        set f [facts [sim $vvp [file join $dir info.log] +info]]
        set target [expr {[dict get $f p1db_dbm] - $backoff}]
        # input scale: first guess from the small-signal gain, then secant steps
        set pin [expr {$target - [dict get $f g_ss_db]}]
        set seen {}
        for {set r 0} {$r < $runs} {incr r} {
            set s [expr {pow(10, ($pin - $w_dbm)/20.0)}]
            set li [lmap v $wi { expr {$s*$v} }]
            set lq [lmap v $wq { expr {$s*$v} }]
            lassign [through_vvp $vvp $dir $li $lq] yi yq
            set pout [lindex [power $yi $yq] 0]
            lappend seen [list $pin $pout]
            if {abs($pout - $target) <= $close_db} break
            set slope 1.0
            if {[llength $seen] > 1} {
                lassign [lindex $seen end-1] p0 o0
                if {$pin != $p0} { set slope [expr {($pout - $o0)/($pin - $p0)}] }
            }
            set slope [expr {min(max($slope, 0.05), 2.0)}]
            set pin [expr {$pin + max(-6.0, min(6.0, ($target - $pout)/$slope))}]
        }
        if {abs($pout - $target) > $tol_db} {
            error "model: average output [format %.3f $pout] dBm after $runs runs, want [format %.3f $target] dBm within $tol_db dB (runs: $seen)"
        }
        set m [measure $wave $yi $yq]
        if {[dict get $o -out] ne ""} {
            set fo [open [dict get $o -out] w]
            foreach i [dict get $m rx_i] q [dict get $m rx_q] { puts $fo [format "%.6f %.6f" $i $q] }
            close $fo
        }
        # symbols: those measured, less the span that starts the filters at each end; PAPR: the input
        dict create evm_pct [dict get $m evm_pct] pout_avg_dbm $pout \
            pin_avg_dbm [lindex $seen end 0] symbols [dict get $m symbols] papr_db $papr
    }
}

# ---- command line: tclsh model/model.tcl TABLE ?-backoff DB? ?-symbols N? ?-seed S? ?-out FILE? ----

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] % 2 == 0} {
        puts stderr "usage: tclsh model/model.tcl TABLE ?-backoff DB? ?-symbols N? ?-seed S? ?-out FILE?"
        exit 2
    }
    set table [lindex $::argv 0]
    set work [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : ""}]
    if {[catch {
        set p1 [model::p1db $table -work $work]
        set r [model::evm $table {*}[lrange $::argv 1 end] -work $work]
    } msg]} {
        puts stderr $msg
        exit 1
    }
    puts [format "model_p1db_dbm = %.3f" $p1]
    puts [format "evm_pct = %.3f" [dict get $r evm_pct]]
    puts [format "pout_avg_dbm = %.3f" [dict get $r pout_avg_dbm]]
    puts [format "pin_avg_dbm = %.3f" [dict get $r pin_avg_dbm]]
    puts [format "papr_db = %.3f" [dict get $r papr_db]]
    puts "symbols = [dict get $r symbols]"
}
