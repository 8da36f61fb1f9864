# bight-relay

bight-relay is a 30 GHz differential class-A power amplifier hard macro on IHP SG13G2,
for the transmit path of a 64-QAM point-to-point millimetre-wave link. It is an npn13G2
pseudo-differential common-emitter pair with no tail (20 single-emitter units a side,
cross-coupled neutralisation), one replica bias stack shared by both sides on the 3.3 V rail,
a 5-bit trim DAC, a stabilising trap and damping at the base pins, input and output matching
networks, the VCC decoupling, a production trim procedure and (to come) a SystemVerilog
complex-envelope model. Its user drops it into a transmitter and trims its quiescent current
on a tester. The core (pair, bias, DAC) is drawn in Magic Tcl (layout/pa_core.tcl) and every
bench simulates its extraction; the networks around it are schematic cells.

```
 VDDB 3.3 V, IREF 10 uA, T4..T0 (1.2 V CMOS)                               VCC 1.2 V
       |                                                                         |
 +-----|---------- pa_core: drawn (layout/pa_core.tcl), extracted ----------+   |
 |  [pa_dac 5 bit] -- IB --> [pa_bias] one replica stack (6 units),         |   |
 |   cascoded outputs         a follower and an rppd a side ---------------- VB_P, VB_N
 |                                                                          |   |
 |   B_P, B_N ----> [pa_pair] 20 npn13G2 a side, crossed neutralisation ---- C_P, C_N
 |                         | E_P, E_N                                       |   |
 +-------------------------|------------------------------------------------+   |
   each pin through [pa_leads]: base damping rppd, bus L and R, emitter straps, |
   ground lead (L and R from the drawn geometry)                                |
                                                                                 |
 RFIN_P/N -> [pa_match_in] -> [pa_trap] -> B pins    C pins -> [pa_match_out] <--+
 100 ohm     DC block,        series R-L-C                     L feed, load line    [pa_decap]
             shunt L to VB    across the bases                 69 ohm a collector   on VCC
                                                               -> RFOUT_P/N 100 ohm
```

## Results

Figures are from the schematic (pa_core is not drawn yet), on commits 7c8389e to be316d0,
whose netlists are this commit's (later commits change comments and docs only), each from
the run named beside it: `signoff sim signoff/pa.toml BENCH --corner C` (one bench,
one corner), or the whole sign-off `signoff run signoff/pa.toml` that `make test` runs.
Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 85 C),
fast (ff, 1.26 V, -40 C), fast_hot (ff, 1.26 V, 85 C). Every RF and trim figure is at the
code that the trim procedure gives from the part's own readings.

| row | limit | typ | worst corner | run |
|---|---|---|---|---|
| s21 | >= 6 dB | 19.65 dB | 16.81 dB (slow_hot) | `sp`, each corner |
| s11 | <= -8 dB | -16.8 dB | -13.3 dB (slow_hot) | `sp`, each corner |
| k_dm, delta_dm | > 1, < 1 | 2.23, 0.88 | 2.05 (slow), 0.89 (slow_hot) | `sp`, each corner |
| k_cm, delta_cm | > 1, < 1 | 1.17, 0.79 | 1.14 (slow), 0.80 (slow) | `sp`, each corner |
| k_core (own row) | >= 1 | 1.25 | 1.08 (fast) | `sp`, each corner |
| p1db | >= 5 dBm | 10.06 dBm | 8.60 dBm (slow_hot) | whole sign-off |
| vce_peak | < 2.4 V | 2.13 V | 2.35 V (fast) | whole sign-off |
| ampm | <= 6 deg | 2.42 deg | 5.78 deg (fast_hot) | whole sign-off |
| pae (stretch) | >= 15 % | 24.6 % | 19.4 % (slow_hot) | whole sign-off |
| idd_trim | <= 5 % | 1.17 % (supply pairs) | 3.09 % (fast, 1.14 V and 3.135 V) | whole sign-off |
| idd_trim_mismatch | <= 5 % | 0.89 % (30 samples) | 2.96 % (fast_hot, 30 samples) | `trim` at typ; whole sign-off |
| imbalance (own row) | 3 sigma <= 12 % | 9.03 % | 9.58 % (fast) | `trim` at typ; whole sign-off, 30 samples |
| dc_power | <= 54 mW | 34.2 mW | | `trim`, typ |
| trim split (own rows) | code 0 <= 15.3 mA, code 31 >= 26.4 mA | 15.20 mA, 26.72 mA | | `trim`, typ |
| dac_inl, dac_dnl (own rows) | <= 0.15 LSB, <= 0.5 LSB | 0.097 LSB, 0.181 LSB (30 samples) | | `dac`, typ |
| model_agreement, evm | <= 0.5 dB, <= 3 % | not built | | signoff/pending |
| trim procedure cases | all pass | 43 passed, 0 failed | | `make test-trim` |

The whole sign-off is the run of `.ci/run` on a clean clone of be316d0: SIGNOFF OPEN, every
row met but model_agreement (not built); the whole CI run took 31 minutes on 8 cores, its
spec check 1824 s. The p1db rows (p1db, vce_peak, ampm, pae) are from that run; the others
are equal in it to the earlier run of f03ad01. The p1db bench's own numerical error, from
scratch runs at tighter tolerance, is in doc/design.md (p1db).

The four extreme corners' mismatch rows (idd_trim_mismatch, imbalance, 30 samples each) and
every row at every corner are run by the whole sign-off; what is not met or not built yet
is listed in `signoff/pending`, which `make test` prints. The design facts, budgets and
bench definitions are in doc/design.md, the review table in doc/design_review.rst, and the
failures met on the way, with cause and fix, in doc/failures.md.

## Set-up

    make layout lvs pex   # draw the core, DRC, LVS and its own row, then sp and p1db on the extraction
    make p1db             # the 30 GHz compression staircase at the typical corner (about 25 minutes)
    make test             # the procedure's tests, the measurements' known answers, the layout's
                          # picture, then the sign-off of the core and of the amplifier

`make layout` runs layout/pa_core.tcl in Magic and writes build/layout/pa_core.gds (nothing
built is committed). `make lvs` runs `signoff run signoff/pa_core.toml`: the kit's KLayout
DRC, LVS by Magic and netgen, the C-only extraction and the core's own row. `make pex` (and
every bench target) first makes build/extracted/pa_core.spice: Magic's extraction from
`signoff extract`, each MOS's gate stripes merged into one device by layout/merge.tcl; it then
runs sp and p1db on it at CORNER. `make plot` draws doc/pa_core_layout.png from the GDS.

Other everyday commands: `make sp CORNER=slow TEMP=-40`, `make op`, `make dac`,
`make powerup`, `make trimbench`, `make trim IDD0=17.7 IDD31=24.8` (prints 10).
`make model evm` says that those parts are not built yet.

## Integration

The core needs VCC decoupled at the macro: at least 10 pF in series with about 1 ohm of
damping. pa_decap gives 21.7 pF (16 cap_cmim of 30 um x 30 um behind a 1.0 ohm rsil and a
5.6 pH, 0.35 ohm strap); with it sp holds K cm 1.64 or more and abs(Delta) cm 0.811 or less at
every corner for any supply lead from stiff to 5 nH, where an undamped ideal 10 pF gives K cm
0.93 at slow (`sp` at each corner on the schematic of 21bc0c4; the bench steps the lead).
IREF is 10 uA into the pin; Iq follows its drift.

## Tools

The project needs `signoff`, the machine's sign-off command: `signoff run signoff/pa.toml`
judges every row of the specification against the locked limits (signoff/pa.limits.toml,
an equal copy of the specification's lock), and `signoff run signoff/pa_core.toml` the drawn
core. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list. The benches also need ngspice 45 with the
kit's OSDI models, and tclsh with tcllib, with the IHP SG13G2 kit under PDK_ROOT; the layout
needs Magic (with the kit's magicrc), and signoff's DRC and LVS run KLayout and netgen. The
picture needs Xvfb (Magic's plot wants a display) and netpbm. `.ci/run` installs the Debian
packages the tests use and runs `make test` with an empty HOME.

## Trim procedure

    tclsh trim/trim.tcl idd0=MA idd31=MA [target=MA] [iddv=MA]

Readings at codes 0 and 31 (27 C, nominal supplies) give
code = round(31 (target - idd0) / (idd31 - idd0)), target 20 mA by default, computed once.
It prints the code alone. A missing or garbled reading, a swapped pair, a span outside
7.0 to 16.0 mA, a code outside 0 to 31, or a third reading iddv further than 0.5 LSB plus
0.15 LSB of INL from the target is refused with a message on stderr, nothing on stdout and
exit status 2.

## Repository

cells/ (one subcircuit a file), layout/ (the core's Magic script, the stripe merge, the
picture), benches/ (ngspice decks and their Tcl drivers), trim/, signoff/ (pa.toml,
pa_core.toml, the locked limits, pending), tests/cases (inputs written here), tests/faults
(deliberate test bugs), doc/ (design.md, design_review.rst, failures.md, the layout's
picture).
