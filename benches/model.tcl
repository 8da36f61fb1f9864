# model: the staircase, its 1 dB table, the model's P1dB and EVM

source [file join [file dirname [info script]] staircase.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. model model.tcl]

# the mute figures: no bench gives them yet, so this bench stops here
proc mute_figure {name} { tester::fail "no mute bench yet: the table's $name has no source" }
set iso_db [mute_figure iso_db]
set wake_us [mute_figure wake_us]

set names {p1db_dbm pin1db_dbm gain_db ampm_deg window_ok}
set figs [staircase::run $names]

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
