# bight-relay datasheet

30 GHz differential class-A power amplifier, hard macro on IHP SG13G2, for the transmit path of
a 64-QAM point-to-point millimetre-wave link. Output P1dB 8.67 dBm or more at the worst corner
on the extracted core, 9.48 dB or more of gain, a 5-bit quiescent-current trim with its
production procedure, a serial trim register, and a SystemVerilog complex-envelope model for
the chip's simulations.

Every figure here names the run that made it. "CI run" is `make test` as `.ci/run` runs it
on a clean clone of 5c9645f (2026-12-23, exit 0): the circuit, layout and benches as
delivered, before the model and the mixed-signal run were added. "CI run of af8486a" is the same
on a clean clone of af8486a, with them (exit 0; every row the two runs share read the same). "Schematic run" is `signoff
sim signoff/pa.toml sp trim dac powerup cosim p1db --schematic` on the tree of 58ec4a8 (the same circuit):
the same benches on the cells' schematics instead of the extraction.

## What it is

- The power pair: a pseudo-differential common-emitter npn13G2 pair with no tail, 20
  single-emitter units a side in four rows of five, cross-coupled cap_cmim neutralisation
  (33.9 fF a side) on the centre line.
- The bias: one replica stack of six npn13G2 units under a diode-connected sg13_hv NMOS, copied
  to each side by an sg13_hv source follower through an rppd. It holds VBE as drive rises and
  runs from the 3.3 V rail; no npn in it sees more than VBE.
- A 5-bit binary-weighted sg13_hv current DAC scales IREF into the bias: IDD moves 0.374 mA a
  code at typ, from 15.01 mA (code 0) to 26.61 mA (code 31).
- The input and output matching networks (cap_cmim with lumped inductor and line models of
  Q = 15), the base trap, the leads and the VCC decoupling sit outside the drawn core.
- The drawn core pa_core (pair, bias, DAC) is 244.5 x 534.2 um.

```
 VDDB 3.3 V, IREF 10 uA, T4..T0 (1.2 V CMOS)                               VCC 1.2 V
       |                                                                         |
 +-----|---------- pa_core: drawn, extracted --------------------------------+   |
 |  [pa_dac 5 bit] -- IB --> [pa_bias] one replica stack (6 units),         |   |
 |   cascoded outputs         a follower and an rppd a side ---------------- VB_P, VB_N
 |   B_P, B_N ----> [pa_pair] 4 x 5 npn13G2 a side, crossed caps --------- C_P, C_N
 +-------------------------|------------------------------------------------+   |
   [pa_leads]: base damping rppd, bus L and R, emitter straps, caps' paths      |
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
| T4..T0 | in | 1.2 V CMOS, T4 the MSB | the trim code, from pa_ctrl |
| GND | ground | | one substrate ground for every tap |

Operating range: -40 to 85 C, both supplies -+ 5 %, at the five corners of the
specification (typ tt 1.2 V 27 C; slow ss 1.14 V -40 C; slow_hot ss 1.14 V 85 C; fast ff
1.26 V -40 C; fast_hot ff 1.26 V 85 C; VDDB 3.3, 3.135 and 3.465 V with them).

The trim register logic/pa_ctrl.sv (synthesised and routed in the kit's standard cells, 889
um2) has clk, rst_n (asynchronous, active low), sdi and ld in, T4..T0 out.

## Specification table

The worst corner of each row; the extracted figure is the one the sign-off judges.

| row | limit | extracted, worst corner (CI run) | schematic, worst corner (schematic run) |
|---|---|---|---|
| S21 at 30 GHz | >= 6 dB | 9.48 dB (slow_hot) | 10.95 dB (slow_hot) |
| S11, 28.5-31.5 GHz | <= -8 dB | -10.05 dB (slow_hot) | -11.45 dB (slow_hot) |
| K dm, 1-60 GHz | > 1 | 5.48 (fast) | 5.26 (fast) |
| abs(Delta) dm | < 1 | 0.863 (slow_hot) | 0.862 (slow_hot) |
| K cm, 1-60 GHz | > 1 | 1.98 (fast) | 1.76 (fast) |
| abs(Delta) cm | < 1 | 0.803 (slow) | 0.802 (slow) |
| output P1dB at 30 GHz | >= 5 dBm | 8.67 dBm (slow_hot) | 7.88 dBm (slow_hot; four corners, fast_hot refused) |
| VCE peak at the P1dB drive | < 2.4 V | 2.253 V (fast) | 2.231 V (fast; four corners) |
| AM-PM at P1dB | <= 6 deg | 1.26 deg (fast_hot) | 1.04 deg (slow; four corners) |
| Iq trimmed, supply extremes | within 5 % of 20 mA | 2.40 % (fast_hot, 1.26 V, 3.465 V) | 2.40 % (fast_hot, 1.26 V, 3.465 V) |
| Iq trimmed, 30 mismatch samples | within 5 % | 3.18 % (fast_hot) | 3.34 % (fast_hot) |
| Iq untrimmed at code 16 (reported) | mean -+ 3 sigma | 17.88 to 24.67 mA (slow; widest) | 18.26 to 24.05 mA (slow; widest) |
| DC power, both rails | <= 54 mW | 34.25 mW (typ) | 34.25 mW (typ) |
| PAE at P1dB (stretch) | >= 15 % | 16.69 % (slow_hot) | 14.34 % (slow_hot; four corners) |
| model P1dB against the 0.25 dB staircase | <= 0.5 dB | 0.064 dB (typ; CI run of af8486a) | (the model is fitted on the extraction) |
| 64-QAM EVM from the model (stretch) | <= 3 % | 1.46 % (typ; the same run) | |

The schematic run's p1db at fast_hot was refused, as the bench refuses any staircase with an
unsettled level: fine level 19 read 2.09 of its emitter-current tolerance (8.4 uA against 4 uA)
while its neighbours read 0.11 and 0.20 and the junction-rise residue there was 0.013 K, a
quarter of its 0.05 K tolerance (doc/failures.md 35). The sign-off judges the extraction,
where every corner settled. On the schematic PAE at slow_hot, 14.34 %, is under the stretch
row's 15 %; on the extraction it is 16.69 %.

The project's own rows (CI run): the core alone K 2.91 or more over 10-60 GHz (fast_hot);
with every drawn inductance at half and twice its value, K 1.68 or more (fast); the DAC's INL
0.103 LSB and DNL 0.170 LSB over 30 samples; the two sides' emitter currents within 8.81 %
(3 sigma, fast); power-up peak collector current 1.18 times quiescent and settled within
0.71 us in either supply order; the trim register's bench 0 failures of 231 checks, its flow
setup slack 6.59 ns and hold 0.113 ns at 100 MHz, 0 routing violations. The mixed-signal run
(pa_ctrl in Icarus through d_cosim, the extracted core at typ; `signoff sim signoff/pa.toml
cosim --corner typ` on 63f538a) loads codes 5 and 27: IDD 16.902 and 25.131 mA, within 0.0004 %
of the trim deck's static values, no code change on T4..T0 while shifting.

The p1db bench's numerical offset. benches/p1db_ref.tcl reruns the P1dB drive in a short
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
P1dB, 8.67 dBm, keeps 3.67 dB over the limit, and the worst AM-PM 1.26 deg keeps 4.7 deg.
The converged reference is still open (signoff/pending, p1db_reference).

## Curves

Each plot is made by doc/plots.tcl (`make curves datasheet`) from the runs named.

![Sdd21 and Sdd11](plots/sparam.png)

Sdd21 and Sdd11, five corners, stiff supply, at the tester's code (`signoff sim
signoff/pa.toml curves` at the five corners on 0905608, extracted core; the sp deck's wide sweep, 0.5 GHz steps).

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
-40 to 85 C (the curves run at typ): 19.70 to 20.06 mA, within 1.6 % of 20 mA.

![constellation](plots/constellation.png)

The model's 64-QAM constellation at typ, 6 dB below the transistors' P1dB (`make evm
CORNER=typ`).

## Trim procedure

A tester trims each part at 27 C with nominal supplies (1.2 V, 3.3 V, IREF 10 uA):

1. Reset the register (rst_n low, then high): T4..T0 = 16. Load code 0, wait 2 us, read IDD
   (IDD0); load code 31, wait 2 us, read IDD (IDD31).
2. `tclsh trim/trim.tcl idd0=IDD0 idd31=IDD31` prints the code,
   round(31 (20 - IDD0) / (IDD31 - IDD0)). Example: 17.7 and 24.8 mA give 10.
3. Load the code, wait 2 us, read IDD (IDDV) and run the procedure again with iddv=IDDV: it
   accepts the part when IDDV is within 0.5 LSB plus 0.15 LSB of INL of 20 mA.
4. The procedure refuses, with a message on stderr, nothing on stdout and exit status 2: a
   missing or garbled reading, IDD31 not above IDD0 (a swapped pair or a dead DAC), a span
   IDD31 - IDD0 outside 7.0 to 16.0 mA, a code outside 0 to 31 (the part cannot be trimmed),
   an IDDV too far from 20 mA (a wrong bit order or a bad part).

IDD settles within 0.1 % in 0.61 us after a load (mixed-signal run). The code is not stored
on the chip: the system writes it at every power-up.

## Trim register timing

On each rising clk edge sdi shifts into a 5-bit shift register, T4 first. A rising edge with
ld high copies the shift register as it stood before that edge to T4..T0 at once, so the DAC
never sees a partial code. The tester sends five clocks of data, MSB first, then one clock
with ld high. rst_n low sets T4..T0 to 16 and clears the shift register at once; release it
after the supplies are up.

| parameter | value |
|---|---|
| clock period | >= 10 ns (closed at 100 MHz; a tester's few MHz is far below) |
| sdi, ld valid after the clock edge that launches them | <= 2 ns (20 % of the period) |
| T4..T0 valid after the loading edge | 2 ns before the next edge at 100 MHz, 0.65 pF load |
| worst slack, slow and fast Liberty, 5 % derate | setup 6.59 ns, hold 0.113 ns (CI run) |

## Supplies and decoupling

- VCC needs at least 10 pF at the macro in series with about 1 ohm of damping; the delivered
  pa_decap gives 21.7 pF (16 cap_cmim of 30 x 30 um behind 1.0 ohm of rsil). With it, K cm
  stays 1.64 or more at every corner for any supply lead from stiff to 5 nH (README,
  Integration). An undamped ideal 10 pF gives K cm 0.93 at slow.
- VDDB and IREF may come up in either order with VCC: the collector current peaks at 1.18
  times its quiescent value and settles within 0.71 us (CI run, powerup rows).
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
above it. Its header gives the ports g_ss_db, idd_ma, p1db_dbm and code. Instantiate it with
`pa_model #(.TABLE("model/tables/pa_typ.tbl"))`; it runs in Icarus (`iverilog -g2012`).

| corner | code | small-signal gain | IDD at the lowest level | P1dB, staircase | P1dB, model | EVM at P1dB - 6 dB |
|---|---|---|---|---|---|---|
| typ | 13 | 11.81 dB | 20.29 mA | 10.18 dBm | 10.11 dBm | 1.46 % |
| slow | 14 | 11.54 dB | 20.02 mA | 9.36 dBm | 9.34 dBm | 1.50 % |
| slow_hot | 14 | 9.42 dB | 20.25 mA | 8.67 dBm | 8.65 dBm | 1.45 % |
| fast | 13 | 14.36 dB | 20.54 mA | 11.14 dBm | 11.06 dBm | 1.42 % |
| fast_hot | 13 | 12.36 dB | 21.08 mA | 10.90 dBm | 10.83 dBm | 1.27 % |

## What is not met

signoff/pending lists it, with the best figure: the two planted layout faults that no row catches
(layout_cbus_over_bbus, layout_cap_path_long), CI's CPU time over its budget (ci_cpu) and the
converged P1dB reference, not reached by 512 points a period (p1db_reference).
