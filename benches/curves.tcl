# curves: the datasheet's sweeps at one corner

source [file join [file dirname [info script]] tester.tcl]
set dir [tester::need SIGNOFF_DIR]
set corner [tester::need SIGNOFF_CORNER]
set code [tester::trim benches/sp.sp]

# Sdd21, Sdd11, K in both modes, 1-60 GHz
set spctl [string map [list @OUT@ [file join $dir sp_$corner.txt]] {.control
set num_threads=1
sp lin 237 1e9 60e9
let d11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let d12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let d21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let d22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let c11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
let c12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
let c21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
let c22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
let dd = d11*d22 - d12*d21
let dc = c11*c22 - c12*c21
let sdd21_db = db(d21)
let sdd11_db = db(d11)
let k_dm = (1 - mag(d11)^2 - mag(d22)^2 + mag(dd)^2)/(2*mag(d12*d21) + 1e-30)
let k_cm = (1 - mag(c11)^2 - mag(c22)^2 + mag(dc)^2)/(2*mag(c12*c21) + 1e-30)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ sdd21_db sdd11_db k_dm k_cm
let points = length(frequency)
print points
.endc}]
set sp [tester::ngspice curves_sp [tester::compose benches/sp.sp [tester::corner_header] [list code $code] $spctl]]
tester::want $sp curves_sp {points}
if {[dict get $sp points] != 237 || ![file readable [file join $dir sp_$corner.txt]]} {
    tester::fail "the S-parameter sweep wrote no data"
}

# IDD against code, and trimmed IDD against temperature, at typ
if {$corner eq "typ"} {
    set f [open [file join $dir idd_code.txt] w]
    puts $f "code idd_ma"
    for {set c 0} {$c < 32} {incr c} {
        puts $f "$c [dict get [tester::quiescent benches/trim.sp 27 1.2 3.3 code $c] idd_ma]"
    }
    close $f
    set f [open [file join $dir idd_temp.txt] w]
    puts $f "temp_c idd_ma"
    foreach t {-40 -10 27 55 85} {
        puts $f "$t [dict get [tester::quiescent benches/trim.sp $t 1.2 3.3 code $code] idd_ma]"
    }
    close $f
}
tester::figure code $code
tester::figure points [dict get $sp points]
