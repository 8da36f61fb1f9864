# bight-relay

bight-relay is a 30 GHz differential class-A power amplifier hard macro on IHP SG13G2,
for the transmit path of a 64-QAM point-to-point millimetre-wave link. It is an npn13G2
pseudo-differential common-emitter pair with no tail, a temperature-compensated replica
bias per side on the 3.3 V rail, a 5-bit trim DAC, input and output matching networks, a
production trim procedure and (to come) a SystemVerilog complex-envelope model. Its user
drops it into a transmitter and trims its quiescent current on a tester.

```
                 VDDB 3.3 V                                         VCC 1.2 V
                    |                                                   |
 IREF 10 uA --> [pa_dac 5 bit] -- IB_P, IB_N --> [pa_bias] x2           |
 T4..T0 ------>  cascoded outs                  replica under diode     |
 (1.2 V CMOS)                                   hv NMOS, hv follower    |
                                                   | VB_P, VB_N (DC)    |
 RFIN_P/N -> [pa_match_in] -- B_P, B_N --> [pa_pair] -- C_P, C_N --> [pa_match_out] -> RFOUT_P/N
 100 ohm     DC block, shunt L             npn13G2 a side,           L feed from VCC,
             whose cold end is VB          neutralised, E_P, E_N     load line
                                                  |
                                           [pa_leads] emitter and lead L, R
             |<------------- pa_core: drawn, extracted --------------->|
```

## Status and results

This is the first cut. What exists and runs today: the production trim procedure
(trim/trim.tcl) and its tests, the sign-off configuration with the locked limits, and CI.
The transistor cells and the benches are being built (issue 2); until a bench exists its
rows have no figure. Every row of the specification that is not met or not built yet is
in `signoff/pending`, which CI prints.

| row | limit | figure | run |
|---|---|---|---|
| s21, s11, k, delta | specification | not measured yet | sp bench not built |
| p1db, vce_peak, ampm | specification | not measured yet | p1db bench not built |
| idd_trim, idd_trim_mismatch, dc_power | specification | not measured yet | trim bench not built |
| model_agreement, evm | specification | not measured yet | model not built |
| trim procedure cases | all pass | 36 passed, 0 failed | `make test-trim` |

## Set-up

    make p1db        # the 30 GHz compression sweep at the typical corner (once the bench exists)
    make test        # the procedure's tests, then signoff run signoff/pa.toml

Other everyday commands: `make sp CORNER=slow TEMP=-40`, `make trim IDD0=17.7 IDD31=24.8`
(prints 10), and later `make layout lvs pex` and `make model evm`.

## Tools

The project needs `signoff`, the machine's sign-off command: `signoff run signoff/pa.toml`
judges every row of the specification against the locked limits (signoff/pa.limits.toml,
an equal copy of the specification's lock). Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. It also needs ngspice 45 and tclsh with tcllib; later Magic, netgen, KLayout,
Icarus or Verilator and the OpenROAD flow scripts, with the IHP SG13G2 kit under PDK_ROOT.

## Trim procedure

    tclsh trim/trim.tcl idd0=MA idd31=MA [target=MA] [iddv=MA]

Readings at codes 0 and 31 (27 C, nominal supplies) give
code = round(31 (target - idd0) / (idd31 - idd0)), target 20 mA by default. It prints the
code alone; any bad reading, a swapped pair, a span outside 5 to 15 mA, a code outside 0 to
31, or a third reading iddv further than 0.5 LSB + 0.5 LSB of INL from the target is
refused with a message on stderr, nothing on stdout and exit status 2.

## Layout of the repository

cells/ (one subcircuit a file), benches/ (ngspice decks and Tcl drivers), trim/, signoff/
(pa.toml, the locked limits, pending), tests/cases (inputs written here), tests/fixtures
(inputs from elsewhere), tests/faults (deliberate test bugs), doc/ (failures.md, review.md).
