# bight-relay datasheet

30 GHz differential class-A power amplifier, hard macro on IHP SG13G2, for the transmit path of
a 64-QAM point-to-point millimetre-wave link. Output P1dB 8.75 dBm or more at the worst corner
on the extracted core, 8.24 dB or more of gain, stable wherever the kit's MIM and HBT corners
spread apart, a 5-bit quiescent-current trim with its production procedure, a serial trim
register with a mute bit, and a SystemVerilog complex-envelope model for the chip's simulations.

Every figure here names the run that made it. "CI run" is `make test` as `.ci/run` runs it on
a clean clone of 4c514c6 (2026-12-24, exit 0): the circuit, layout, benches and model as
delivered, every row at its corners on the extraction. The sign-off's corners are the
specification's five and four crossings of process of the project's own (below); the
compression rows run at the five.

## What it is

- The power pair: a pseudo-differential common-emitter npn13G2 pair with no tail, 20
  single-emitter units a side in four rows of five, neutralised by crossed dummy npn13G2
  junctions on the centre line: two of Nx 7 a side, emitter tied to base, each dummy's base on
  its own side's base and its collector on the other side's collector. Being the pair's own
  junction, the neutralisation tracks Cbc over process, temperature and supply.
- The bias: one replica stack of six npn13G2 units under a diode-connected sg13_hv NMOS, copied
  to each side by an sg13_hv source follower through an rppd. It holds VBE as drive rises and
  runs from the 3.3 V rail; no npn in it sees more than VBE.
- A 5-bit binary-weighted sg13_hv current DAC scales IREF into the bias: IDD moves 0.374 mA a
  code at typ, from 15.01 mA (code 0) to 26.61 mA (code 31).
- The input and output matching networks (cap_cmim with lumped inductor and line models of
  Q = 15), the base trap, the leads and the VCC decoupling sit outside the drawn core.
- The drawn core pa_core (pair, bias, DAC, mute) is 249.0 x 585.8 um.

```
 VDDB 3.3 V, IREF 10 uA, EN and T4..T0 (1.2 V CMOS)                        VCC 1.2 V
       |                                                                         |
 +-----|---------- pa_core: drawn, extracted --------------------------------+   |
 |  [pa_dac 5 bit] -- IB --> [pa_bias] one replica stack (6 units),         |   |
 |   cascoded outputs         a follower and an rppd a side ---------------- VB_P, VB_N
 |   B_P, B_N ----> [pa_pair] 4 x 5 npn13G2 a side, crossed dummies ------ C_P, C_N
 +-------------------------|------------------------------------------------+   |
   [pa_leads]: base damping rppd, bus L and R, emitter straps, dummies' paths   |
 RFIN_P/N -> [pa_match_in] -> [pa_trap] -> B pins    C pins -> [pa_match_out] <--+
 100 ohm     DC block,        series R-L-C                     L feed, load line    [pa_decap]
             shunt L to VB    across the bases                 -> RFOUT_P/N 100 ohm on VCC
```

![the drawn core](pa_core_layout.png)

## Pins

| pin | direction | level | function |
|---|---|---|---|
| RFIN_P, RFIN_N | in | DC-blocked | 30 GHz differential input, 100 ohm differential |
| RFOUT_P, RFOUT_N | out | at VCC through the feed | 30 GHz differential output into 100 ohm differential |
| VCC | supply | 1.2 V -+ 5 % | the pair's collectors through the output network; 20 mA trimmed |
| VDDB | supply | 3.3 V -+ 5 % | the bias and the DAC; 3.14 mA at typ (CI run, trim at typ) |
| IREF | in | 10 uA into the pin | the DAC's reference; Iq follows its drift |
| EN | in | 1.2 V CMOS | 1 on, 0 muted (bias down, code held), from pa_ctrl; unpowered or low is muted |
| T4..T0 | in | 1.2 V CMOS, T4 the MSB | the trim code, from pa_ctrl |
| GND | ground | | one substrate ground for every tap |

Operating range: -40 to 85 C, both supplies -+ 5 %, at the five corners of the
specification (typ tt 1.2 V 27 C; slow ss 1.14 V -40 C; slow_hot ss 1.14 V 85 C; fast ff
1.26 V -40 C; fast_hot ff 1.26 V 85 C; VDDB 3.3, 3.135 and 3.465 V with them; res, cap and hbt
at wcs with ss, at bcs with ff). The crossings of process, where the kit's passives and HBT
spread against the MOS: ffx_cold and ffx_hot (ff MOS, hbt bcs, res and cap wcs, 1.26 V and
3.465 V, -40 and 85 C) and ssx_cold and ssx_hot (ss MOS, hbt wcs, res and cap bcs, 1.14 V and
3.135 V, -40 and 85 C).

The trim register logic/pa_ctrl.sv (synthesised and routed in the kit's standard cells, 1045
um2) has clk, rst_n (asynchronous, active low), sdi and ld in, EN (1 amplifier on, 0 muted)
and T4..T0 out; EN drives the core's pin EN.

The core pa_core has, beside the macro's pins, ENB: a VDDB-level output (near VDDB muted, near
0 V on) that the level above takes to the gate of the collectors' mute switch in
pa_match_out, as bight_relay does.

## Specification table

The worst corner of each row on the extracted core (CI run), over the corners the row runs at:
the nine for the small-signal, trim, power-up and mute rows, the five for the compression rows.

| row | limit | extracted, worst corner (CI run) |
|---|---|---|
| S21 at 30 GHz | >= 6 dB | 8.24 dB (slow_hot) |
| S11, 28.5-31.5 GHz | <= -8 dB | -9.23 dB (ssx_hot) |
| K dm, 1-60 GHz | > 1 | 5.08 (fast) |
| abs(Delta) dm | < 1 | 0.863 (slow_hot) |
| K cm, 1-60 GHz | > 1 | 2.01 (fast) |
| abs(Delta) cm | < 1 | 0.804 (ffx_cold) |
| output P1dB at 30 GHz | >= 5 dBm | 8.75 dBm (slow_hot) |
| VCE peak at the P1dB drive | < 2.4 V | 2.258 V (fast) |
| AM-PM at P1dB | <= 6 deg | 1.20 deg (fast_hot) |
| Iq trimmed, supply extremes | within 5 % of 20 mA | 2.46 % (fast_hot, 1.26 V and 3.465 V) |
| Iq trimmed, 30 mismatch samples | within 5 % | 3.34 % (fast_hot, 30 samples) |
| Iq untrimmed at code 16 (reported) | mean + 3 sigma | 24.76 mA (fast_hot, 30 samples) |
| DC power, both rails | <= 54 mW | 34.30 mW (typ) |
| PAE at P1dB (stretch) | >= 15 % | 15.66 % (slow_hot) |
| model P1dB against the 0.25 dB staircase | <= 0.5 dB | 0.088 dB (typ) |
| 64-QAM EVM from the model (stretch) | <= 3 % | 1.45 % (typ) |

The project's own rows (CI run): the core alone K 2.82 or more over 10-60 GHz at the nine
corners, and 2.47 or more over 30 mismatch samples at each of the ff crossings; with
every drawn inductance at half and twice its value, K 1.71 or more; the DAC's INL 0.098 LSB
and DNL 0.135 LSB over 30 samples; the two sides' emitter currents within 8.25 % (fast) (3 sigma);
the power-up rows with each supply ramped over 1 us (Supplies and decoupling, below); the
mute rows at the nine corners (Mute, below); the trim register's bench 0 failures of 526 checks,
its flow setup slack 6.59 ns and hold 0.109 ns at 100 MHz, 0 routing violations, 1045 um2. The
mixed-signal run (pa_ctrl in Icarus through d_cosim, the extracted core at typ) loads codes 5
and 27 with EN 1, IDD within 0.0017 % of the trim deck's static values, 0 changes of EN or the
code on the core's pins while shifting, then mutes with code 27 held and wakes in 1.40 us.

The p1db bench's numerical offset, measured on the cmim-neutralised circuit of af8486a and not
repeated on the junctions. benches/p1db_ref.tcl reruns the P1dB drive in a short
schedule (the staircase's lowest level, then the P1dB drive and 0.25 dB either side, each
judged for settling) at 64, 128, 256 and 512 points a period. At 64 points it reads the staircase's
figures within 0.007 dB and 0.004 deg; but the figures did not converge by 512 points, each
halving of the step moving them more than the one before:

| points a period | P1dB typ | AM-PM typ | P1dB fast_hot | AM-PM fast_hot |
|---|---|---|---|---|
| 64 | 10.184 dBm | 0.07 deg | 10.906 dBm | 1.26 deg |
| 128 | 10.157 | 0.11 | 10.853 | 1.11 |
| 256 | 10.118 | 0.17 | 10.772 | 0.88 |
| 512 (reltol 1e-5) | 10.063 | 0.25 | 10.672 | 0.62 |

(`signoff sim signoff/pa.toml p1db_ref --at pin=` the CI run's P1dB drive, at 64 and 128; the
256 and 512 points from runs of the same deck and schedule, 256 at fast_hot and typ read from
levels whose settling the bench refused, 1.34 and 1.42 of tolerance; reltol 1e-5 in place of
1e-4 moved the figures 0.003 dB and 0.003 deg at 128 and 256.) So the bench's P1dB is at
least 0.11 dB high at typ and 0.23 dB high at fast_hot, bounds and not offsets; its AM-PM
reads 0.17 deg low at typ and 0.63 deg high at fast_hot against 512 points. The worst corner's
P1dB now, 8.75 dBm, keeps 3.75 dB over the limit, and the worst AM-PM, 1.20 deg,
keeps 4.80 deg.
The converged reference is still open (signoff/pending, p1db_reference).

## Curves

Each plot is made by doc/plots.tcl (`make curves datasheet`) from the runs named.

![Sdd21 and Sdd11](plots/sparam.png)

Sdd21 and Sdd11, five corners, stiff supply, at the tester's code (`signoff sim
signoff/pa.toml curves` at the five corners on 4c514c6, extracted core; the sp deck's wide sweep, 0.5 GHz steps).

![K](plots/stability.png)

Rollett K in differential and common mode, the same run. The sp bench's own K rows also step a
supply lead from 30 pH to 5 nH; the least K there is the table's.

![Pout and gain](plots/compression.png)

![AM-PM](plots/ampm.png)

Output power, gain and AM-PM against available input power at the five corners: the 1 dB
levels of the p1db staircase, as the model's tables hold them (model/tables, generated by
model/fit.tcl from the CI run's staircases).

![IDD](plots/idd.png)

IDD against the trim code at 27 C and nominal supplies, and the trimmed IDD (code 13) from
-40 to 85 C (the curves run at typ): 19.71 to 20.07 mA, within 1.5 % of 20 mA.

![constellation](plots/constellation.png)

The model's 64-QAM constellation at typ, 6 dB below the transistors' P1dB (`make evm
CORNER=typ`).

## Trim procedure

A tester trims each part at 27 C with nominal supplies (1.2 V, 3.3 V, IREF 10 uA):

1. Reset the register (rst_n low, then high): EN = 0 (muted), T4..T0 = 16. Load EN 1 with
   code 0, wait 3 us (the first load wakes the part), read IDD (IDD0); load EN 1 with code
   31, wait 2 us, read IDD (IDD31).
2. `tclsh trim/trim.tcl idd0=IDD0 idd31=IDD31` prints the code,
   round(31 (20 - IDD0) / (IDD31 - IDD0)). Example: 17.7 and 24.8 mA give 10. With out=word
   it prints the register's six-bit word to shift in, EN 1 first, then T4..T0 (101010 there).
3. Load EN 1 with the code, wait 2 us, read IDD (IDDV) and run the procedure again with iddv=IDDV: it
   accepts the part when IDDV is within 0.5 LSB plus 0.15 LSB of INL of 20 mA.
4. The procedure refuses, with a message on stderr, nothing on stdout and exit status 2: a
   missing or garbled reading, IDD31 not above IDD0 (a swapped pair or a dead DAC), a span
   IDD31 - IDD0 outside 7.0 to 16.0 mA, a code outside 0 to 31 (the part cannot be trimmed),
   an IDDV too far from 20 mA (a wrong bit order or a bad part).

IDD settles within 0.1 % within 1.5 us after a load (mixed-signal run). The code is not stored
on the chip: the system writes it at every power-up.

## Trim register timing

On each rising clk edge sdi shifts into a 6-bit shift register: EN first, then T4..T0, T4
first. A rising edge with ld high copies the shift register as it stood before that edge to
EN and T4..T0 at once, so the DAC never sees a partial code and EN never changes apart from
the code. The tester sends six clocks of data, EN then the code MSB first, then one clock
with ld high. rst_n low sets EN to 0 (muted) and T4..T0 to 16 and clears the shift register at
once, so no untrimmed carrier leaves the chip before the system writes it; release it after
the supplies are up. A five-clock write (the five-bit register's sequence) loads as EN the
bit shifted in the clock before it: 0 after a reset with sdi held low.

| parameter | value |
|---|---|
| clock period | >= 10 ns (closed at 100 MHz; a tester's few MHz is far below) |
| sdi, ld valid after the clock edge that launches them | <= 2 ns (20 % of the period) |
| EN, T4..T0 valid after the loading edge | 2 ns before the next edge at 100 MHz, 0.65 pF load |
| worst slack, slow and fast Liberty, 5 % derate | setup 6.59 ns, hold 0.109 ns (tclsh logic/flow.tcl on the six-bit register, not yet a CI run) |

## Mute

EN low (register bit EN = 0) mutes the amplifier: the DAC's reference and the bias are
clamped to GND, the cascode divider opens, the pair carries nothing, and the collectors are
shorted together by a switch in the output network; T4..T0 and the register's code are held.
EN high brings it back with the trim it had. Reset leaves EN low (muted, code 16), so no
untrimmed carrier leaves the chip before the system writes it; an unpowered EN is muted too.

Figures: the CI run's mute and sp rows at the nine corners (every corner and crossing; wake and
peak the worst of the tester's code and codes 0 and 31).

| parameter | value |
|---|---|
| EN level | 1.2 V CMOS: on at 1.14 V or more; the ratioed stage's output under 5 mV with EN high |
| current muted, VCC and VDDB (IREF's 10 uA apart, sunk in the core) | 20 nA at most (fast_hot), 0.55 nA at typ |
| S21 muted, 30 GHz, differential | -39.8 dB at most (ssx_hot), -42.9 dB at typ |
| wake: EN rising until VCC's current is within 1 % of its trimmed value | 1.48 to 1.53 us |
| collector current through the wake | 1.08 times Iq at most (fast) |
| peak VCE through wake and mute | VCC: 1.264 V at most (ffx_cold) |
| mute: EN falling | ENB rises and closes both clamps (the follower takes IBG up with it); not timed by a row |

The wake is sequenced in the core: EN releases the DAC's reference at once and the bias
clamp once a leg of that reference has discharged the clamp's gate, which tracks the DAC's
own settling; a release of both at once from a long mute peaked the collector current at 2.3
times Iq. The register needs nothing for it: write EN 1 and wait 2 us. The mixed-signal run
(pa_ctrl in Icarus through d_cosim, the extraction at typ, CI run) mutes with code 27 held and
wakes in 1.40 us from the load.

## LEF

`make lef` writes build/layout/pa_core.lef from the drawing (Magic's lef write, -pinonly): a
CLASS BLOCK macro of the core's size, each of its 22 pins the drawn rectangle of its label on
its own metal, every other shape under OBS. It is built, not committed; the sign-off's lef
check judges it (size, pins on their own nets, all metal covered). The dummies' pads NB_P,
NB_N, NC_P and NC_N are pins; the spines under them, to which the top level joins them
(README, Integration), are under OBS: the top level draws its via arrays over the pads as the
Integration table gives them, through the core's own OBS there.

## Supplies and decoupling

- VCC needs at least 10 pF at the macro in series with about 1 ohm of damping; the delivered
  pa_decap gives 21.7 pF (16 cap_cmim of 30 x 30 um behind 1.0 ohm of rsil). With it, K cm
  stays 1.64 or more at every corner for any supply lead from stiff to 5 nH (README,
  Integration). An undamped ideal 10 pF gives K cm 0.93 at slow.
- VDDB and IREF may come up in either order with VCC: the collector current peaks at 1.13
  times its quiescent value and settles within 0.90 us of the last supply when each supply
  ramps over 1 us (CI run, powerup rows, nine corners). Faster ramps fail 0.90 us. With 100 ns
  ramps it settles about as late as a wake from mute.
  With EN held low through supplies ramped over 1 us the collector current stays under 3e-5
  of Iq. Slower ramps fail that figure (20 us ramps by far), and 100 ns ramps exceed it
  slightly, because the pair conducts briefly while VDDB rises.
- Iq moves 0.68 % for VCC -+ 5 % and 0.23 % for VDDB -+ 5 % at the trimmed code (CI run,
  trim at typ).
- The top level must draw the four via bridges of the neutralisation (README, Integration):
  without them the pair is not neutralised.

## The model

model/pa_model.sv is a real-number complex-envelope model for the chip's simulations:
y = G(|x|) exp(j Phi(|x|)) x / |x|, with x and y the envelopes in volts peak across the 100 ohm
differential reference (P = |x|^2 / 200). G and Phi come from the corner's table
(model/tables/pa_CORNER.tbl: available input power, output power and phase at the staircase's
1 dB levels), linear in dB of drive between rows, linear below the table and held (a limiter)
above it. Its header gives the ports g_ss_db, idd_ma, p1db_dbm and code, and the mute figures
iso_db and wake_us. The input en (1 on, 0 muted) mutes it: muted, y = 10^(iso_db/20) x; a fall
mutes at once, and after a rise the output stays muted for wake_us, then follows the table. en
tied high from time zero is on from the start. Each committed table's iso_db is the CI run's
muted S21 at that corner and its wake_us the CI run's wake at the tester's code. Instantiate it with
`pa_model #(.TABLE("model/tables/pa_typ.tbl")) pa (.en(en), .x_i(x_i), .x_q(x_q), ...)`; it runs
in Icarus (`iverilog -g2012`).

| corner | code | small-signal gain | IDD at the lowest level | P1dB, staircase | P1dB, model | EVM at P1dB - 6 dB |
|---|---|---|---|---|---|---|
| typ | 13 | 10.59 dB | 20.38 mA | 10.25 dBm | 10.17 dBm | 1.46 % |
| slow | 14 | 10.06 dB | 20.09 mA | 9.53 dBm | 9.47 dBm | 1.53 % |
| slow_hot | 14 | 8.18 dB | 20.31 mA | 8.75 dBm | 8.73 dBm | 1.46 % |
| fast | 13 | 13.23 dB | 20.67 mA | 11.16 dBm | 11.11 dBm | 1.41 % |
| fast_hot | 13 | 11.39 dB | 21.18 mA | 10.91 dBm | 10.84 dBm | 1.25 % |

(Tables generated by model/fit.tcl from the staircases of the CI run, with its muted S21 and
wake at each corner; the model's P1dB and EVM by `make evm CORNER=...` on them.)

## What is not met

signoff/pending lists it, with the best figure: the two planted layout faults that no row catches
(layout_cbus_over_bbus, layout_cap_path_long), CI's CPU time over its budget and its wall time
over the 30-minute aim (ci_cpu, ci_time), the converged P1dB reference, not reached by 512
points a period (p1db_reference), and the trim split at the slow-against-fast crossings, where
code 31 reads 26.34 mA against the 26.4 mA that the split asks at typ; the part trims there
(trim_split_crossings). S11 at ssx_hot, -9.23 dB, meets its limit but not the design's own
target of -9.5 dB (doc/failures.md 43).
Two mute figures meet their limits but not the design's own targets: the wake, 1.48 to 1.53 us
against a 1.5 us target (slow_hot, fast_hot, ffx_hot and ssx_hot over it by up to 0.03 us;
doc/failures.md 48), and the muted S21 at ssx_hot, -39.8 dB against a -40 dB target
(doc/failures.md 47).
