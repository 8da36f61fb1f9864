# kcore: the core's K at its own trim

source [file join [file dirname [info script]] tester.tcl]

# tester's code on this netlist, so a mismatch sample is trimmed on its own draw
set code [tester::trim benches/sp_core.sp]
set core [tester::run benches/sp_core.sp code $code]
tester::want $core sp_core {k_min_core delta_max_core msg_core_db}
tester::relay $core
tester::figure code $code
