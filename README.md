# bight-relay

bight-relay is a 30 GHz differential class-A power amplifier hard macro on IHP SG13G2,
for the transmit path of a 64-QAM point-to-point millimetre-wave link. It is an npn13G2
pseudo-differential common-emitter pair with no tail (20 single-emitter units a side,
neutralised by crossed dummy npn13G2 junctions), one replica bias stack shared by both sides on
the 3.3 V rail, a 5-bit trim DAC, a stabilising trap and damping at the base pins, input and
output matching networks, the VCC decoupling, a mute (EN low takes the bias down with the code
held, and the wake is sequenced in the core), a production trim procedure, a serial trim
register and a SystemVerilog complex-envelope model. Its user drops it into a transmitter and
trims its quiescent current on a tester. The core (pair, bias, DAC, mute) is drawn in Magic Tcl
(layout/pa_core.tcl) and every bench simulates its extraction; the networks around it are
schematic cells.

```
 VDDB 3.3 V, IREF 10 uA, EN and T4..T0 (1.2 V CMOS)                        VCC 1.2 V
       |                                                                        |
 +-----|---------- pa_core: drawn (layout/pa_core.tcl), extracted ----------+   |
 |  [pa_dac 5 bit] -- IB --> [pa_bias] one replica stack (6 units),         |   |
 |   cascoded outputs         a follower and an rppd a side ----------------- VB_P, VB_N
 |                                                                          |   |
 |   B_P, B_N ----> [pa_pair] 4 x 5 npn13G2 a side -------------------------- C_P, C_N
 |                  crossed dummy npn13G2, emitter tied to base,            |   |
 |                  two of Nx 7 a side: base on its own side's -------------- NB_x, NC_x
 |                  NB_x, collector on the other side's NC_x                |   |
 |                         | E_P, E_N                                       |   |
 +-------------------------|------------------------------------------------+   |
   each pin through [pa_leads]: base damping rppd, bus L and R, emitter straps, |
   the dummies' paths (NB_x, NC_x to their spines' feeds), ground lead          |
   (every L and R from the drawing: layout/pa_core.tcl)                         |
                                                                                |
 RFIN_P/N -> [pa_match_in] -> [pa_trap] -> B pins    C pins -> [pa_match_out] <-+
 100 ohm     DC block,        series R-L-C                     L feed, load line    [pa_decap]
             shunt L to VB    across the bases                 69 ohm a collector   on VCC
                                                               -> RFOUT_P/N 100 ohm
```

The neutralisation is two dummy npn13G2 a side, both of Nx 7, each with its emitter tied
to its base: a dummy's base is on its own side's base pin (NB_P or NB_N) and its collector on
the other side's collector pin (NC_N or NC_P), so its base-collector junction is the crossed
capacitance that cancels the pair's Cbc. Being the same junction as the pair's own, it tracks
Cbc over process and temperature, so the core stays stable where the kit's MIM and HBT corners
spread apart (doc/design.md, Crossings of process).

## Pins

| pin | level | function |
|---|---|---|
| RFIN_P, RFIN_N | DC-blocked | 30 GHz differential input, 100 ohm differential |
| RFOUT_P, RFOUT_N | at VCC through the feed | 30 GHz differential output into 100 ohm differential |
| VCC | 1.2 V -+ 5 % | the pair's collectors through the output network; 20 mA trimmed |
| VDDB | 3.3 V -+ 5 % | the bias and the DAC |
| IREF | 10 uA into the pin | the DAC's reference; Iq follows its drift |
| EN | 1.2 V CMOS | 1 on, 0 muted with the code held; from the trim register, whose reset mutes |
| T4..T0 | 1.2 V CMOS, T4 the MSB | the trim code, from the trim register (clk, rst_n, sdi, ld in) |
| GND | | one substrate ground for every tap |
| NB_P, NB_N, NC_P, NC_N | pa_core only | the dummies' bases and collectors, joined at the top level (Integration) |
| ENB | pa_core only, out, VDDB level | the mute's gate drive, taken to the collectors' mute switch in pa_match_out (bight_relay does) |

## Integration

The core's neutralisation is finished by the top level. Each dummy's base and collector are
pins of pa_core that end on pads over the spines they belong to, not joined to them inside the
core, so that the path from each dummy's node to its spine's feed is in the netlist that every
bench simulates (pa_leads, with the L and R that `make layout` computes from the drawing); that
path's L moves the pair's stability window (doc/design.md, Matching networks). The top level
draws four via arrays, each over its pad and the spine under it (coordinates in the core's own
frame, um; the N side's pads are the P side's turned 180 degrees about the feeds):

| pin | pad | join it to | with |
|---|---|---|---|
| NB_P | Metal4, x -7.8 to -4.2, y 25.9 to 28.1 | B_P's base spine (Metal3, x -8 to -4) | Via3 over the pad |
| NC_N | TopMetal2, x 10.0 to 15.0, y 25.0 to 29.0 | C_N's collector spine (TopMetal1, x 9.5 to 15.5) | TopVia2 over the pad |
| NB_N | Metal4, x 4.2 to 7.8, y 16.9 to 19.1 | B_N's base spine (Metal3, x 4 to 8) | Via3 over the pad |
| NC_P | TopMetal2, x -15.0 to -10.0, y 16.0 to 20.0 | C_P's collector spine (TopMetal1, x -15.5 to -9.5) | TopVia2 over the pad |

Without them the pair is not neutralised. pa_leads counts the arrays at the kit's least via
size and space over the pad (its R includes them). The feeds of the pair, B_P, C_P, E_P and
B_N, C_N, E_N, are on their spines at y = 22.5 um; the input and output networks, the trap
and the ground lead connect there, and their own L is theirs, not the core's.

The core needs VCC decoupled at the macro: at least 10 pF in series with about 1 ohm of
damping. pa_decap gives 21.7 pF (16 cap_cmim of 30 um x 30 um behind a 1.0 ohm rsil and a
5.6 pH, 0.35 ohm strap); with it sp holds K cm 1.64 or more and abs(Delta) cm 0.811 or less at
every corner for any supply lead from stiff to 5 nH, where an undamped ideal 10 pF gives K cm
0.93 at slow (`sp` at each corner on the schematic of 21bc0c4; the bench steps the lead).
IREF is 10 uA into the pin; Iq follows its drift.

## Results

Every row is judged on the drawn core: the sign-off simulates Magic's extraction of
layout/pa_core.tcl (C only, MOS stripes merged) inside the schematic networks around it, with
every drawn L and R of the leads and the neutralisation's paths from the drawing.
The figures below are the worst corner of the clean-clone `.ci/run` of 4c514c6 (2026-12-24, 59 minutes on 8 cores).
Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 85 C), fast
(ff, 1.26 V, -40 C), fast_hot (ff, 1.26 V, 85 C), with res, cap and hbt at wcs for ss and bcs
for ff; and four crossings of process of the project's own, where the small-signal, trim,
power-up and mute rows run too: ffx_cold and ffx_hot (MOS at ff, HBT at bcs, res and cap at wcs; 1.26 V
and 3.465 V; -40 and 85 C) and ssx_cold and ssx_hot (MOS at ss, res and cap at bcs, HBT at
wcs; 1.14 V and 3.135 V; -40 and 85 C). The compression rows run at the five. Every RF and
trim figure is at the code that the trim procedure gives from the part's own readings.

| row | limit | extracted, worst corner | bench |
|---|---|---|---|
| s21 | >= 6 dB | 8.24 dB (slow_hot) | sp |
| s11 | <= -8 dB | -9.23 dB (ssx_hot) | sp |
| k_dm | > 1 | 5.08 (fast) | sp |
| delta_dm | < 1 | 0.863 (slow_hot) | sp |
| k_cm | > 1 | 2.01 (fast) | sp |
| delta_cm | < 1 | 0.804 (ffx_cold) | sp |
| k_core (own row) | >= 1 | 2.82 (fast_hot) | sp |
| k_core_mismatch (own row) | >= 1, 30 samples | 2.47 (ffx_hot, sample 23) | kcore |
| k_drawn_l (own row) | >= 1 | 1.71 (fast) | sp |
| p1db | >= 5 dBm | 8.75 dBm (slow_hot) | p1db |
| vce_peak | < 2.4 V | 2.258 V (fast) | p1db |
| ampm | <= 6 deg | 1.20 deg (fast_hot) | p1db |
| pae (stretch) | >= 15 % | 15.66 % (slow_hot) | p1db |
| idd_trim | <= 5 % | 2.46 % (fast_hot, 1.26 V and 3.465 V) | trim |
| idd_trim_mismatch | <= 5 % | 3.34 % (fast_hot, 30 samples) | trim |
| idd_untrimmed (reported) | mean -+ 3 sigma, upper | 24.76 mA (fast_hot, 30 samples) | trim |
| imbalance (own row) | 3 sigma <= 12 % | 8.25 % (fast, 30 samples) | trim |
| dc_power | <= 54 mW | 34.30 mW (typ) | trim |
| trim split (own rows) | code 0 <= 15.3 mA, code 31 >= 26.4 mA | 15.02 mA, 26.63 mA (typ) | trim |
| dac_inl, dac_dnl (own rows) | <= 0.15 LSB, <= 0.5 LSB | 0.098 LSB, 0.135 LSB (typ, 30 samples) | dac |
| powerup_peak (own row) | <= 2 | 1.13 (ssx_cold) | powerup |
| powerup_settle (own row) | <= 10 us | 0.90 us (slow_hot) | powerup |
| powerup_muted (own row) | <= 0.01 | 2.7e-5 (slow_hot) | powerup |
| iq_off_ua (own row) | <= 10 uA | 0.020 uA (fast_hot) | mute |
| wake_us (own row) | <= 2 us (target 1.5) | 1.53 us (slow_hot) | mute |
| wake_peak (own row) | <= 1.2 | 1.079 (fast) | mute |
| mute_vce (own row) | <= 2.4 V | 1.264 V (ffx_cold) | mute |
| mute_enb (own row) | <= 0.1 V | 4.7 mV (slow_hot) | mute |
| mute_iso_db (own row) | <= -30 dB (target -40) | -39.8 dB (ssx_hot) | sp |
| core_iq, lef (pa_core.toml) | 16 to 25 mA; LEF true of the drawing | SIGNOFF PASS, DRC 0, LVS matched, LEF 22 pins | core |
| logic, flow | 0 failures, 526 checks; slack >= 0; 0 DRC; <= 1330 um2 | 0 of 526; setup 6.59 ns, hold 0.109 ns; 0; 1045 um2 | logic, flow |
| model_agreement, evm | <= 0.5 dB, <= 3 % (stretch) | 0.088 dB, 1.45 % (typ) | model |
| cosim_idd, cosim_glitches, cosim_mute, cosim_wake (own rows) | <= 2 %, 0, 0, <= 2 us | 0.0017 %, 0, 0, 1.40 us (typ) | cosim |

Of the planted faults in that run, layout_rrb_strap (idd_trim), layout_neut_same_side (s21),
layout_cbus_m4_over_bbus (s11), layout_ng_clamp_wrong_node (iq_off_ua), trap_same_base
(k_core), logic_load_ignored and logic_strobe_ignores_en (logic_failures) were caught, and
trim_truncates and model_ampm_sign by the procedure's and the model's own tests (9 of 11);
layout_cbus_over_bbus and layout_cap_path_long were not and are listed misses in
signoff/pending. `signoff run signoff/pa_core.toml` ended SIGNOFF PASS and
`signoff run signoff/pa.toml` SIGNOFF OPEN with only those two open; every row of the
specification and of the project met at every corner it runs at (40 of 40). The run took
59 minutes on 8 cores and 301 CPU-minutes, over the 150 CPU-minute budget and the
30-minute aim (signoff/pending, ci_cpu and ci_time); its record and the earlier runs' are in
doc/design.md (CI runs).

Every inductance that the extraction drops is in the netlist: the buses', straps' and the
neutralisation dummies' paths, each computed by layout/pa_core.tcl from what it draws
(layout/leads.tcl). The row k_drawn_l reruns the small-signal decks with all of them at half
and at twice their drawn value (doc/design.md, sp; doc/failures.md 28 to 32). What is not met
or not built yet is listed in `signoff/pending`, which `make test` prints. The design facts,
budgets and bench definitions are in doc/design.md, with the CI runs behind these figures
(their faults and times, CI runs) and the p1db bench's own numerical error from scratch runs at
tighter tolerance (Benches, p1db); the review table is in doc/design_review.rst, and the
failures met on the way, with cause and fix, in doc/failures.md.

## Tools

The project needs `signoff`, the machine's sign-off command: `signoff run signoff/pa.toml`
judges every row of the specification against the locked limits (signoff/pa.limits.toml,
an equal copy of the specification's lock), and `signoff run signoff/pa_core.toml` the drawn
core. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list. The benches also need ngspice 45 with the
kit's OSDI models, and tclsh with tcllib, with the IHP SG13G2 kit under PDK_ROOT; the layout
needs KLayout (the kit's npn13G2 PCell for the neutralising junctions, layout/pcell.tcl) and
Magic (with the kit's magicrc), and signoff's DRC and LVS run KLayout and netgen. The
picture needs Xvfb (Magic's plot wants a display) and netpbm. The model needs Icarus Verilog
(iverilog -g2012, vvp); `make datasheet` needs gnuplot (Debian's gnuplot-nox), which
`make test` does not use.

CI: `.ci/run` installs the Debian packages the tests use and runs `make test` with an empty
HOME. Its time and CPU use, run by run, are in doc/design.md (CI runs).

## Set-up

    make layout lvs pex   # draw the core, DRC, LVS and its own row, then sp and p1db on the extraction
    make lef              # the core's LEF abstract: each pin its drawn rect on its own metal, the rest OBS
    make p1db             # the 30 GHz compression staircase at the typical corner (about 25 minutes)
    make test             # the procedure's tests, the measurements' known answers, the layout's
                          # picture, then the sign-off of the core and of the amplifier

`make layout` draws the junctions' PCells in KLayout (layout/pcell.tcl), then runs
layout/pa_core.tcl in Magic and writes build/layout/pa_core.gds (nothing built is committed). `make lvs` runs `signoff run signoff/pa_core.toml`: the kit's KLayout
DRC, LVS by Magic and netgen, the C-only extraction, the LEF abstract (`make lef`) against the
layout and the core's own row. `make pex` (and
every bench target) first makes build/extracted/pa_core.spice (`make extraction` alone):
Magic's extraction from `signoff extract`, each MOS's gate stripes merged into one device by
layout/merge.tcl; it then runs sp and p1db on it at CORNER. `make signoff` runs both
sign-offs without the tests. `make plot` draws doc/pa_core_layout.png from the GDS.

Other everyday commands: `make sp CORNER=slow TEMP=-40`, `make op`, `make dac`,
`make powerup`, `make mute`, `make trimbench`, `make trim IDD0=17.7 IDD31=24.8` (prints 10). The
crossing corners run like any other: `make sp CORNER=ffx_cold`. `make mute` runs the mute
bench: the muted operating point, the wake from it and the mute again, at the tester's code and
at codes 0 and 31.
`make logic` runs the trim register's bench (logic/pa_ctrl.sv, Icarus) and `make flow` takes it
through the OpenROAD flow (about a minute).

The model: `make evm CORNER=typ` runs model/pa_model.sv in Icarus on the committed table
model/tables/pa_typ.tbl and prints its P1dB and its 64-QAM EVM at 6 dB below the
transistors' P1dB (seconds). The model has an input en (0 mutes it), its isolation and wake
time from the table's header. `make model CORNER=fast` remakes that corner's table from a
staircase of its own (the model bench, about 25 minutes; model/fit.tcl keeps the levels 1 dB
apart), with iso_db from the sp deck muted and wake_us from the mute deck at the staircase's
code. `make curves` runs the datasheet's sweeps at the five corners (a few minutes), then
`make datasheet` redraws doc/plots/ from them and from `make evm`. doc/datasheet.md is the
datasheet.

## Trim procedure

    tclsh trim/trim.tcl idd0=MA idd31=MA [target=MA] [iddv=MA] [out=code|word]

Readings at codes 0 and 31 (27 C, nominal supplies) give
code = round(31 (target - idd0) / (idd31 - idd0)), target 20 mA by default, computed once.
It prints the code alone, or with out=word the register's six-bit word, EN 1 then T4..T0
(code 13 gives 101101). A missing or garbled reading, a swapped pair, a span outside
7.0 to 16.0 mA, a code outside 0 to 31, or a third reading iddv further than 0.5 LSB plus
0.15 LSB of INL from the target is refused with a message on stderr, nothing on stdout and
exit status 2. The tester then writes the code into the trim register: six clocks of sdi,
EN first (1 for on; the reset leaves it 0, muted, at code 16), then T4..T0, T4 first, then one
clock with ld high (doc/design.md, Trim register and its flow).

## Repository

cells/ (one subcircuit a file), layout/ (the core's Magic script, the leads' inductance
sums, the stripe merge, the picture), logic/ (the trim register, its bench and its flow),
benches/ (ngspice decks and their Tcl drivers), trim/, signoff/ (pa.toml, pa_core.toml, the
locked limits, pending), tests/cases (inputs written here), tests/faults (deliberate test
bugs), model/ (the complex-envelope model, its bench, its measure, the fit and the five
corners' tables), doc/ (datasheet.md with its plots and their script plots.tcl, design.md,
design_review.rst, failures.md, the layout's picture).
