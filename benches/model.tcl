# model: the staircase, its 1 dB table, the model's P1dB and EVM

source [file join [file dirname [info script]] staircase.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. model model.tcl]

set names {p1db_dbm pin1db_dbm gain_db ampm_deg window_ok}
set figs [staircase::run $names]

# the mute figures at the staircase's code: isolation from sp with EN low, wake from the mute deck
set off [tester::run benches/sp.sp code $staircase::code enable 0]
tester::want $off model_sp_muted {s21_db}
set iso_db [format %.2f [dict get $off s21_db]]
set wake [tester::run benches/mute.sp code $staircase::code]
tester::want $wake model_mute {wake_us wake_ok}
if {![dict get $wake wake_ok]} { tester::fail "the wake did not settle in the mute deck's window" }
set wake_us [format %.3f [dict get $wake wake_us]]

# the table from this staircase's 1 dB levels
set corner [tester::need SIGNOFF_CORNER]
set table [file join [tester::need SIGNOFF_DIR] pa_$corner.tbl]
if {[catch {fit::write $staircase::log $corner $table $iso_db $wake_us} msg]} { tester::fail $msg }

# the model's P1dB on a slow ramp, its EVM at 6 dB below the transistors' P1dB
if {[catch {model::p1db $table -work [tester::need SIGNOFF_DIR]} model_p1db]} { tester::fail $model_p1db }
set constellation [file join [tester::need SIGNOFF_DIR] constellation_$corner.txt]
if {[catch {model::evm $table -backoff 6 -symbols 2000 -seed 1 -out $constellation -work [tester::need SIGNOFF_DIR]} evm]} { tester::fail $evm }

set staircase_p1db [dict get $figs p1db_dbm]
tester::figure p1db_error_db [expr {abs($model_p1db - $staircase_p1db)}]
tester::figure model_p1db_dbm $model_p1db
tester::figure staircase_p1db_dbm $staircase_p1db
tester::figure staircase_ampm_deg [dict get $figs ampm_deg]
tester::figure evm_pct [dict get $evm evm_pct]
tester::figure pout_avg_dbm [dict get $evm pout_avg_dbm]
tester::figure symbols [dict get $evm symbols]
tester::figure table_rows [llength [fit::steps [fit::levels $staircase::log]]]
tester::figure reruns $staircase::n
tester::figure code $staircase::code
tester::figure iso_db $iso_db
tester::figure wake_us $wake_us
