# Review table

One line for each finding R1-R9 of the design review of the plan (design-review.md), with
the bench figure, test or recorded run that must show its fix, and its status on this commit.

| finding | shown by | status |
|---|---|---|
| R1 trim range vs HBT mismatch | trim bench: idd_untrimmed_ma, imbalance_pct; dac bench: range | open: benches not built |
| R2 differential-mode stability | sp bench: K and Delta in both modes, k_min_core | open: sp bench not built |
| R3 knee at slow | op bench: vknee_v at slow; p1db at slow, slow_hot | open: benches not built |
| R4 supply and self-heating | op: loop_gain at every corner; trim: didd_dvcc_pct, didd_dvddb_pct | open: benches not built |
| R5 no resistor across the base | sp with the bias path opened at RF, S21 moves <= 0.3 dB | open: not run |
| R6 lead inductance outside extraction | sp and p1db with pa_leads x0.5 and x2 | open: comes with the layout (issue 2 of the plan) |
| R7 follower sinks reverse base current | p1db overdrive: vce_peak_od_v, ifollow_min_ua, vb_shift_mv at fast, fast_hot | open: p1db bench not built |
| R8 trim bit order and rounding edge | tests/cases/trim.cases via tests/run_trim.tcl: bit-reversed register (three codes), 31.5 and -0.5 edges, swapped, missing, garbled readings | met: 36 passed, 0 failed (`make test-trim`, this commit); the dac bench's code sweep through T4..T0 at the core is not built |
| R9 P1dB settling | p1db with ten times the dwell at one corner | open: p1db bench not built |
