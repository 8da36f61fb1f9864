# bight-relay: design facts

The facts the cells, benches and trim procedure are built to. Limits are the
specification's (signoff/pa.limits.toml, a locked copy); the budgets below are this
design's own split of them. Figures measured on this design name the run that made them
(README, doc/design_review.rst); figures here without a run are hand estimates.

## Blocks and ports

| cell | ports, in this order | content |
|---|---|---|
| bight_relay | RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDDB IREF T4 T3 T2 T1 T0 GND | pa_match_in, pa_trap, pa_leads, pa_core, pa_match_out, pa_decap |
| pa_core | B_P B_N C_P C_N E_P E_N VB_P VB_N VDDB IREF T4 T3 T2 T1 T0 GND | pa_pair, pa_bias, pa_dac: the drawn block (layout/pa_core.tcl); no inductor and no ideal element inside it |
| pa_pair | B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N GND | 20 separate single-emitter npn13G2 a side, crossed dummy npn13G2 junctions (two of Nx 7 a side) for neutralisation |
| pa_bias | IB VB_P VB_N VDDB GND | one replica stack of six units shared by both sides; a diode NMOS and a follower a side, gates joined, sources on the replica; an rppd a side |
| pa_dac | IREF T4 T3 T2 T1 T0 IB_P IB_N VDDB GND | 5-bit binary-weighted sg13_hv current DAC, cascoded outputs; each mirror leg two or three devices of equal fingers |
| pa_trap | B_P B_N GND | the stabilising series R-L-C trap across the base pins, outside the core |
| pa_leads | BO_P BO_N CO_P CO_N B_P B_N C_P C_N E_P E_N GND | between the networks' pins (BO, CO) and the core's (B, C): the base damping rppd and the base and collector buses' L and R; the emitter straps and the ground lead; L and R from the drawn geometry |
| pa_match_in | RFIN_P RFIN_N B_P B_N VB_P VB_N GND | DC block, a shunt inductor from each base pin to its decoupled VB |
| pa_match_out | C_P C_N RFOUT_P RFOUT_N VCC GND | collector feed from VCC, load-line transform to 100 ohm |
| pa_decap | VCC GND | the VCC decoupling: 16 cap_cmim behind a damping rsil and the strap's L and R |
| ind_q15, tline_q15 | A B (GND) | the only inductor and line models: Q = 15 at 30 GHz, stated DC resistance |

IREF is 10 uA flowing into the pin, ideal and temperature-flat in every bench: the
quiescent current follows IREF's own drift. T4..T0 are 1.2 V CMOS levels, T4 the MSB.
Devices that must mismatch apart are separate instances (copies made with m share one
draw). The matching networks, leads and inductor models stay outside the drawn core.

## Operating point and load line (a side, worst case slow: 1.14 V)

| quantity | value | reason |
|---|---|---|
| Ic | 10 mA a side, 20 mA on VCC | class A |
| knee | <= 0.45 V at the 20 mA peak | rcx + rci + re of 20 single-emitter devices a side |
| Vamp | 1.14 - 0.45 = 0.69 V | |
| Ropt | Vamp / Ic = 69 ohm, 138 ohm differential | re-derived at slow from the knee |
| Psat of the core | 6.9 mW both sides, 8.4 dBm | P = V I / 2 a side |
| VCE peak | VCC + Vamp + common-mode second harmonic <= 2.3 V at fast | the kit's model is fitted to VCE 2.0 V |

## Budgets (targets at the worst corner)

| row | limit | target | chain |
|---|---|---|---|
| s21 | >= 6 dB | >= 7.2 dB (typ >= 9) | input network <= 1.0 dB, neutralised core >= 11 dB at typ, output network <= 1.0 dB, bias feed <= 0.3 dB, corners -1.5 dB |
| s11 | <= -8 dB | <= -10 dB | loaded Q of the input network <= 3.5, leads included |
| p1db | >= 5 dBm | >= 5.8 dBm (typ >= 7) | core 8.4 dBm - 1.5 dB compression - 0.8 dB output network - 0.2 dB (Iq -5 %) |
| vce_peak | < 2.4 V | <= 2.3 V | above |
| ampm | <= 6 deg | <= 4 deg | VB held within 5 mV, neutralisation tracks Cbc |
| k, delta | > 1, < 1 | K >= 1.2, abs(Delta) <= 0.9 in both modes, 1-60 GHz; the core alone K >= 1 over 10-60 GHz | differential: neutralisation, checked across cjc +-13 %; low frequency and common mode: resistive loss in the bias feed and supply path |
| idd_trim | 5 % | 4.5 % | quantisation and INL 1.5 at the strong part, supply 1.0, temperature 1.0, mismatch drift 1.0 |
| dc_power | <= 54 mW | <= 45 mW | VCC 24 mW, VDDB <= 6 mA |

## Trim and mismatch

The kit gives every npn13G2 instance a 10 % area spread (1 sigma) whatever its size, and
a constant-VBE copy passes it straight into the quiescent current. So the pair has 20
single-emitter instances a side, and one replica stack of six single-emitter instances at
the pair's density serves both sides. The diode NMOS and each follower are at least 1000 um2
(L <= 10 um, the model's fitted range) so that their threshold mismatch stays near 1 % of
Iq, and W/L is large enough that the stack at code 31 leaves the DAC's outputs in saturation
at slow (3.135 V, -40 C) with 0.3 V to spare.

Range: the untrimmed IDD at the mid code has sigma <= 4.5 % over mismatch and the corners
at 27 C move it -5 to +8 %. The range must hold the corners plus 1.3 x 3 sigma (the 95 %
bound on sigma from 30 samples) plus 2 LSB, and mismatch scales the whole line, so the weak
part's code 31 and the strong part's LSB set it: at typ, code 0 at or below 15.3 mA and
code 31 at or above 26.4 mA, an LSB of about 1.8 % of 20 mA, quantisation and INL counted at
the strong part's LSB (DAC INL <= 0.15 LSB over 30 samples). After trim the two sides differ
by at most 12 % at 3 sigma over 30 samples (a P1dB cost of at most 0.5 dB).

Supply and self-heating: Iq moves by LG / (1 - LG) x dVCC/VCC through the pair's own
heating, LG = Rth VCE dIc/dT being the electro-thermal loop gain; LG <= 0.15 keeps the supply
term near 1 %. VDDB reaches Iq only through the follower's and the DAC's output resistance:
both are cascoded.

Bias, each side: DC resistance from a base to its source (inductor, rppd, follower) at most
500 ohm, so avalanche current past BVCEO leaves through the bias (Silicon-based
Microwave/Millimeter-wave Monolithic Power Amplifiers, T. I. Haque, section 1.2.4). The
follower's standing current is at least 0.3 mA, so it still sinks when the net base current
reverses in overdrive. VB moves at most 5 mV from idle to the P1dB drive. No npn in the bias
sees more than VBE; the hv devices keep VDS and VGS at or below 3.6 V.

## Bias stack

The replica sinks the followers. A follower's VB error is about (I/gm) times the error in
its current, at least n VT times the relative error, so a follower's standing current must
follow the diode's current density to about 0.5 % at every code and temperature. An npn
sink spreads 10 % a unit (about 3 mV of VB a side, 12 % of Iq); a fixed or resistor sink
stops tracking the code, and IDD then goes as IB^(1+n), which ruins the DAC's line. The only
current that precise is IB itself. So the diode NMOS and the two followers are identical
(500u x 2u, 1000 um2), their gates joined and their sources meeting at the replica's
collector X; each side reaches its VB through its own 296 ohm rppd. Equal VGS makes each
follower carry IB, the replica takes 3 x IB (six units at 0.53 mA, 3.2 mA at code 16) and
is itself the followers' sink. The DAC's code-16 output is therefore a third of the stack's
current, 1.07 mA. A base current that reverses in overdrive flows into the replica, so no
follower can cut off; each follower stands at IB, 0.75 mA at code 0 and slow, at least. Between
the two sides only the pair's areas and the two rppd differ. Six replica units spread 4.1 %.

Cascodes: each follower drain has a wide cascode (1000u x 0.5u) whose gate sits near
2.65 V on two NMOS diodes fed from VDDB through 26 kohm; the gate moves about 10 mV per
100 mV of VDDB.

Base-current drop: the pair draws its base current from X through the side's rppd. The
replica's diode connection is an rppd of (20/6) x 296 + VT (1 + 40/6) / 3 mA = 1067 ohm,
which copies both the drop and the base current that the pair takes out of the replica; both
terms scale with 1/beta, so the copy tracks over temperature. The 296 ohm also degenerates
the pair's common heating, which holds the electro-thermal loop gain under 0.15. DC
resistance from a base to its source is about 332 ohm (inductor 0.4, base damping 19, bus 0.25, rppd 296,
node X 16).

The DAC gives IB = (38.5 + code) LSB, an LSB being two NMOS mirror units (32 um2) for INL
<= 0.15 LSB over 30 samples. The PMOS output mirror is 4 : 66 with 20u units, a wide-swing
cascode whose bias splits the headroom at code 31 between mirror and cascode. Offset and
mirror ratio place codes 0 and 31 either side of the trim split with equal margins: the drawn
emitter straps (0.13 ohm a side, pa_leads) degenerate the pair by about 6 % of Iq at code 31,
so the schematic's 40 LSB and 4 : 63 left code 31 at 26.02 mA against 26.4 on the extraction
(doc/failures.md 26); 38.5 LSB (77 offset units) and 4 : 66 give 15.03 and 26.66 mA (``trim``,
typ, on the extraction). The cascode bias VCP is 32 units (9.7 uA) into a PMOS diode of four
1u x 4u units, so that it comes down with VDDB's power-up ramp (doc/failures.md 25). In the bit
legs the bit itself is the NMOS cascode's gate (1.2 V on, 0 V off), so the logic only steers
and needs no level shifter.

The self-heated stack does not always find its operating point from zero; pa_bias carries
.nodeset hints for X, IB and the cascode gate.

## Matching networks

Input: at each base pin sit the trap (below), a base damping rppd of about 19 ohm ahead of
the base bus, and the base itself; together the pin looks like about 29 ohm in parallel with
44 fF a side, which bounds s11 near -11.7 dB for this topology. A 1 nH shunt inductor to VB,
nearly a choke, and a 726 fF series DC block make the match; s11 is -10.49 dB or better at
every corner on the extraction (``sp``, each corner, 2dfbfd2). The bias comes in through the
inductor, whose cold end is decoupled by 1.35 pF to a centre tap; differential current
cancels at the tap, so the 20 ohm from the tap to ground is loss that only the common mode
sees. A 480 ohm rppd on each RF input holds abs(Delta) below 10 GHz, where the DC blocks open
and both ports would otherwise reflect fully; it costs about 0.45 dB of gain and no output
power.

Output and load line: Ropt is 69 ohm a side from the knee at slow; the drawn core's larger
collector capacitance moved the network to about 50 ohm at the collector. A 124.7 pH feed
resonates the extracted core's 154 fF, the 25 fF tap cap and the 47 fF parallel equivalent
of a 174 fF series block at 30 GHz; the feed's Q = 15 loss (about 352 ohm) and the core's own
output conductance with the transformed load give about 50 ohm at each collector. Two
common-mode paths damp the output without touching the differential mode: 25 fF from each
collector to a node with 59 ohm to ground, and a 400 pH supply choke shunted by 20 ohm.

Neutralisation: crossed junctions that track Cbc. Each side has two dummy npn13G2 of Nx 7
(emitter on base, so no transistor action and no current), the dummy's base on its own side's
base pin NB_x and its collector on the other side's collector pin NC_x; each dummy's C-B
junction is the same junction as the pair's own feedback capacitance, biased at the pair's own
VCB (0.41 V reverse at idle), so the ratio of neutralisation to Cbc holds over the hbt corners,
temperature and both supplies, and the cmim's separate spread no longer enters (Crossings of
process, below; doc/failures.md 37). The dummies' nodes are pins of the core so that their drawn
paths (each pad's run to its spine and down the spine to the feed, 5.4 pH and 5.1 pH as drawn)
sit in pa_leads with their L and R; the buses' own L then carries the junctions' current on to
the units, as on silicon. Their C-B junctions total 25.0 fF a side (1.79 fF a unit at hbt typ,
14 units); the drawing adds fixed crossed wiring (9.4 fF between each side's base-emitter strip
and its collector straps, 3.3 fF from the pair's base bars to the other side's collector run,
against 4.6 fF same-side), so the effective ratio sits below the window's peak with margin to
its edge: Nx 9 and 9 oscillated at fast, Nx 8 and 8 went regenerative in some mismatch
samples (failures 39 to 41). Two equal units a side: each npn13G2 instance draws its own 10 %
area, so the row k_core_mismatch judges the core's K over 30 samples at the ff crossings; a
transient's time grows with instances, not Nx; and signoff's extraction keeps the Nx of equal
parallel units (unequal ones come back as Nx 1 devices, failure 39). The dummies carry no
current and take selft=0 (failure 42). Their collector-substrate capacitance, about 6 fF on
each collector, moved the output feed from 124.7 to 118 pH (S22 -13.6 dB at slow_hot against
-12.3 with the old feed; S21 within 0.05 dB either way).

Cost of the form (a 6 ns drive at -3 dBm, T/64, the whole amplifier at typ, the cmim
extraction of 3ed18a5's drawing and the junction extraction of 506d3a8 side by side on one
machine, one thread, `rusage all`): 835 and 869 circuit equations, 11,533 and 11,531 points,
34,576 and 34,781 transient iterations, transient analysis 10.57 s and 11.34 s (+7.3 %); the
wall time of each run, operating point included, 11.2 to 11.8 s and 12.3 to 14.9 s over five
runs each. A staircase is transient time: about 7 % more.

Leads, buses and straps (pa_leads, from the drawing): layout/pa_core.tcl writes every L, R
and k into build/layout/pa_core_leads.spice as it draws (built, never committed), with
layout/leads.tcl: a path is a list of straight segments, each carrying its share of the
path's current (a bar fed at one end loses an equal part at each unit's tap); L is Neumann's
integral over every pair of parallel segments, share times share times their mutual, a bar's
own GMD 0.2235 (w + t) for itself and for segments on its own track; R is Rsq l / w times the
share squared, with the kit's typical sheet and cut resistances (Metal1 0.110, Metal2-5
0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq; cuts 9, 2.2 and 1.1 ohm) and the cuts counted
at the kit's least size and space in each via box. On the old single-row buses the sum gave
4.32 pH for the base bus, the value that mu0 l / (12 pi) (ln(2 l / (w + t)) - 0.48) gave
there. As drawn now, a side: base 7.47 pH and 0.283 ohm, collector 6.20 pH and 0.262 ohm,
emitter 4.60 pH and 0.137 ohm, coupled by k = +0.33 (B-E), +0.32 (C-E) and +0.39 (B-C), each
sign from the currents' directions as drawn; each cap's top-plate path 3.26 pH and 1.58 ohm,
bottom-plate path 4.73 pH and 2.05 ohm (the top level's bridge cuts included); the ground
lead, seen by the common mode only, 10 pH and 0.05 ohm (`make layout` on this commit's
drawing). Extraction supplies the shunt and coupling capacitance but no R or L. Which node a
cap's path reaches is read from the drawing too: the script finds the spine under each pad
and writes the path's far node, so a pad drawn over the wrong spine moves the netlist.
With every drawn L at half and at twice its value, p1db holds at the worst corners: slow_hot
8.53 / 8.75 dBm, fast VCE peak 2.243 / 2.279 V (single-bench runs on efa3c82's drawing with the
leads scaled).

## The drawn core

layout/pa_core.tcl (Magic Tcl, `make layout`, 2.4 s) draws pa_core and writes
build/layout/pa_core.gds and build/layout/pa_core_leads.spice; neither is committed. The core is 249.0 x 585.8 um (the script's own
print): the pair along the top, the bias stack below its centre, the DAC below
that (doc/pa_core_layout.png, made by `make plot` from the same GDS).

- Pair: 20 kit npn13G2 cells a side (the kit's Nx = 1 cell from sg13g2_pr.gds, read after
  `gds readonly true`) in four rows of five at a 5.8 um pitch, rows 15 um apart, each side a
  mirror image of the other about the centre line. Rows pair up about a shared collector bar
  (TopMetal1, 6 um), the second row of a pair flipped; three base bars (Metal3, 6 um) serve row
  0, rows 1 and 2, and row 3; the base and collector bars never overlap. The bars run out from
  two spines at the array's inner edge, the base spine (Metal3, x 4 to 8 um) beside the dummies
  and the collector spine (TopMetal1, x 9.5 to 15.5 um) next to it; each row's emitter strap
  (Metal2 to TopMetal2 over the row) runs out on TopMetal2 to the emitter spine at the outer
  edge (x 48 to 54 um). The B, C and E pins are on their spines at the feed, y = 22.5 um.
- Crossed dummies: on the centre line, the P side's two (XDP1, XDP2) 7.4 and 13.2 um above
  the feeds and the N side's two below, turned 180 degrees about the feeds; each is the kit's
  npn13G2 PCell at the schematic's Nx (layout/pcell.tcl runs KLayout once a PCell into
  build/layout/, and the script reads it after `gds readonly true`), emitters centred on x = 0,
  the two rows' inner substrate rings drawn on one another. A side's base-emitter node is one
  Metal1 strip and Metal2 plate over both rows, stacked to a Metal4 run to a pad over its own
  side's base spine (pin NB_P or NB_N); each row's collector has a Metal1 and Metal2 strap
  stacked to TopMetal2, joined, and run across to a pad over the other side's collector spine
  (pin NC_N or NC_P). Neither pad touches its spine in the core: the top level joins them
  (README, Integration), and pa_leads carries each path's L and R to the spine's feed. The
  dummies' Nx is read from the XDP1 and XDP2 lines of cells/pa_pair.spice, so the drawing and
  the schematic never disagree.
- Bias: the six replica units and the 1067 ohm rppd XRRB on the centre line below the pair;
  the diode NMOS and the two followers split into five groups of five fingers each, in three rows
  ordered A B C A B / C A B C A / B C A B C; cascodes, the cascode-gate diodes and the 100 um XRC
  (straight) below them; each side's rppd from X to its VB pin.
- DAC: eleven NMOS mirror rows, units spread evenly along each row, a GND-tied dummy at both ends
  of every row; cascodes and bit switches two to a band; the two PMOS rows interleaved; every
  terminal to a Metal4 spine on the west side.
- Mute: three more spines west of T4 (IBG, ENB, EN). At the DAC's foot, two bands and two
  rows: XMNG (NG clamp, gate ENB) with XMEN (ENB pull-down, gate EN); XMIB (IB clamp) with the
  gate capacitor XCD (both gates IBG); XMNI, the wake timer's 18 fingers of 4 um x 8 um (gate
  NG, drain IBG); then the PMOS load XMLD with XMPU (IBG's follower, gate ENB, from VDDB).
  XMRS stands west of XMR2, its drain on XMR2's source (VF), its gate and source on the EN and
  GND spines carried up from the DAC. Every row keeps the schematic's sizes.
- One substrate ground (GND) for every tap; every NMOS and npn body on GND, every PMOS well on
  VDDB. All twenty-two ports and the inner nets IB, X, NG, NSUM, VCP and IBG are labelled on
  metal in the top cell.
- Magic writes no EXTBlock (111/0) over rppd: the script writes a small GDS of 111/0 boxes, one
  a resistor size, and places it read-only over each resistor.

Checks: `signoff run signoff/pa_core.toml` (kind analog) runs the kit's KLayout DRC (main and
extra rules), LVS by Magic and netgen, the C-only extraction, and the core's own row core_iq
(the core alone at the mid code from DC feeds, 16 to 25 mA; benches/core.sp). On 8799394:
drc 0 markers, lvs matched, wiring 6189 fF (`signoff run signoff/pa_core.toml --only
drc,lvs,pex`, on the commit that set the DAC's offset at 38.5 LSB). With the mute drawn, `make
lvs` (the whole of signoff/pa_core.toml): SIGNOFF PASS, drc and lvs passed, 68 devices a side
in netgen's match, wiring 6681 fF, core_iq 21.16 mA at typ, the LEF's 22 pins.

Extraction for the benches. Magic writes a device a gate stripe: 825 instances, of which 766
MOS stripes (22 of them GND-tied dummies). Every drawn device is an instance in every bench,
so `make extraction` takes Magic's flat netlist from `signoff extract signoff/pa_core.toml`
and layout/merge.tcl joins the stripes of a MOS (same model, length, gate, bulk and either
order of drain and source) into one device whose w and junction terms are the stripes' sums
and whose ng counts them, and drops the dummies: 36 MOS, 50 npn13G2 (the four neutralising
junctions of nx=7 among them, each given selft=0) and 9 rppd, against the schematic's 44 MOS
(the split mirror legs merge) and the same npn and rppd.
The kit's mismatch draw of a MOS scales with 1/sqrt(w l), so one merged device spreads as its
parallel parts together. signoff/pa.toml names this netlist as the core's `extracted`, and
signoff holds it to the schematic and to Magic's capacitance before any bench runs. The npn
units stay separate instances: each draws its own area.

Extracted wiring at the pair (fF, a side where it applies, on 506d3a8): B-C same side 2.09,
B_P-NC_P (the pair's base to its own side's junction collectors) 4.56, B_P-NC_N 3.27,
NB_P-NC_N (beside the junctions) 9.38, B_P-NB_P 4.57, NC_x to GND 9.61; B-E 11.9, C-E 17.4; B
31.5 and C 25.0 to GND. On the cmim drawing (3ed18a5): B-C same side 2.08, B_P-NC_N 0.15,
NB_P-NC_N 0.88.

## Crossings of process

The specification's five corners move every process step the same way: slow is ss MOS with
res, cap and hbt all at wcs, fast is ff with all at bcs. The cmim and the npn13G2's B-C
junction are separate process steps and spread apart on a real wafer: one npn13G2 unit's B-C
junction (emitter on base, VCB 0.35 V, 1 GHz) is 1.79 fF at hbt typ, 1.63 at bcs and 1.95 at
wcs, and moves 1 % from -40 to 85 C, while cap_cmim moves -10 % and +10 % at cap bcs and wcs.
The ratio of a crossed cmim to the pair's Cbc therefore stayed within 1.2 % of its typical
value at the five corners, and spans 0.83 to 1.21 at the crossings.

Crossings run (`signoff sim` of sp, trim, dac and powerup with the extracted core at each
crossing's tester code, outside CI, on 9e03f71, whose circuit and drawing are 3ed18a5's: the
cmim neutralisation). ffl_hot is the fast corner hot on the low supplies (ff, all bcs, 85 C,
1.14 V, 3.135 V); ffx is fast transistors against slow passives (ff MOS, hbt bcs, res and cap
wcs, 1.26 V, 3.465 V); ssx is slow transistors against fast passives (ss MOS, hbt wcs, res and
cap bcs, 1.14 V, 3.135 V).

| figure | ffl_hot | ffx_cold | ffx_hot | ssx_cold | ssx_hot |
|---|---|---|---|---|---|
| tester's code | 13 | 13 | 13 | 14 | 14 |
| s21 (dB) | 12.23 | 16.51 | 13.80 | 10.52 | 8.77 |
| s11 worst 28.5-31.5 GHz (dB) | -10.67 | -13.19 | -12.91 | -9.22 | **-8.81** |
| K dm / abs(Delta) dm | 6.02 / 0.829 | 1.91 / 0.862 | 3.82 / 0.862 | 3.85 / 0.828 | 4.59 / 0.829 |
| K cm / abs(Delta) cm | 2.07 / 0.786 | 2.03 / 0.805 | 2.11 / 0.799 | 2.11 / 0.792 | 2.28 / 0.782 |
| k_core | 2.77 | **-0.56** | **0.11** | 2.65 | 2.55 |
| k_drawn_l | 1.79 | **-0.81** | **-0.23** | 1.83 | 2.02 |
| trim readings, code 0 / 31 (mA) | 15.13 / 26.80 | 15.11 / 26.78 | 15.11 / 26.78 | 14.86 / **26.34** | 14.86 / **26.34** |
| idd_trim, worst supply pair (%) | 2.40 | 2.44 | 2.34 | 1.10 | 1.40 |
| DAC INL / DNL (LSB) | 0.011 / 0.002 | 0.009 / 0.001 | 0.011 / 0.002 | 0.009 / 0.001 | 0.015 / 0.002 |
| powerup peak / settle (us) | 1.00 / 0.64 | 1.00 / 0.58 | 1.00 / 0.63 | 1.19 / 0.66 | 1.00 / 0.71 |

At fast transistors against slow passives the core alone is regenerative (k_core below 0)
and only the trap and the matching networks keep the whole amplifier stable (K dm 1.91);
at slow transistors against fast passives S11 keeps 0.81 dB. The trim split's code-31
reading, 26.34 mA, is under the 26.4 mA that the trim_code31 row asks at typ; the readings are
taken at 27 C on nominal supplies, so cold and hot read the same (failures 37 and 38).

With the junction neutralisation (two dummy npn13G2 of Nx 7 a side; the sign-off's short
benches, `signoff sim signoff/pa.toml sp trim dac powerup kcore` with every row at its own
corners, on the tree of 506d3a8; ffl_hot is no corner of pa.toml and was not rerun):

| figure | typ | slow | slow_hot | fast | fast_hot | ffx_cold | ffx_hot | ssx_cold | ssx_hot |
|---|---|---|---|---|---|---|---|---|---|
| s21 (dB) | 10.90 | 10.32 | 8.45 | 13.59 | 11.75 | 12.96 | 11.08 | 10.94 | 9.08 |
| s11 worst (dB) | -9.88 | -9.75 | -9.44 | -10.65 | -10.16 | -10.60 | -10.32 | -9.64 | -9.18 |
| K dm / abs(Delta) dm | 5.84 / 0.845 | 5.70 / 0.862 | 7.04 / 0.863 | 4.75 / 0.828 | 5.77 / 0.829 | 5.36 / 0.862 | 6.44 / 0.863 | 5.05 / 0.828 | 6.32 / 0.829 |
| K cm / abs(Delta) cm | 2.12 / 0.800 | 2.16 / 0.803 | 2.32 / 0.797 | 1.97 / 0.798 | 2.06 / 0.787 | 2.04 / 0.804 | 2.12 / 0.799 | 2.08 / 0.796 | 2.24 / 0.786 |
| k_core | 3.27 | 3.53 | 3.23 | 2.88 | 2.82 | 3.23 | 2.85 | 3.15 | 3.18 |
| k_drawn_l | 1.85 | 1.88 | 2.06 | 1.67 | 1.77 | 1.73 | 1.84 | 1.81 | 1.99 |
| k_core_mismatch, least of 30 | | | | | | 2.87 | 2.49 | | |
| idd_trim, worst supply pair (%) | 1.33 | 1.12 | 1.45 | 2.32 | 2.40 | 2.44 | 2.34 | 1.10 | 1.40 |
| powerup peak / settle (us) | 1.00 / 0.64 | 1.19 / 0.66 | 1.00 / 0.71 | 1.00 / 0.58 | 1.00 / 0.63 | 1.00 / 0.58 | 1.00 / 0.63 | 1.19 / 0.66 | 1.00 / 0.71 |

Every row is met at every corner. The core's K now stays between 2.8 and 3.5 wherever the
process sits (-0.56 to 2.77 with the cmim); S11 keeps 1.18 dB at ssx_hot, under the design
target of -9.5 dB by 0.32 dB; the trim readings are the cmim design's (DC is unchanged): code
31 gives 26.34 mA at ssx (signoff/pending, trim_split_crossings). The dac bench was not
rerun at the crossings; its rows are judged at typ.

Staircases on the same circuit (`signoff sim signoff/pa.toml p1db --corner
typ,slow,slow_hot,fast,fast_hot,ffx_cold` on 7f6b08b, six at once on 8 cores, 50 minutes,
234 CPU-minutes with the overdrive reruns of failure 44), against the design targets P1dB >= 7
dBm, VCE <= 2.3 V, AM-PM <= 3 deg:

| corner | P1dB (dBm) | gain at P1dB (dB) | VCE peak (V) | AM-PM (deg) | PAE (%) |
|---|---|---|---|---|---|
| typ | 10.40 | 10.84 | 2.068 | 0.20 | 22.6 |
| slow | 9.71 | 10.27 | 1.916 | 0.77 | 20.9 |
| slow_hot | 8.91 | 8.39 | 1.848 | 0.11 | 16.5 |
| fast | 11.28 | 13.54 | 2.262 | 0.32 | 26.3 |
| fast_hot | 11.02 | 11.70 | 2.235 | 0.97 | 23.9 |
| ffx_cold | 11.50 | 12.90 | 2.226 | 0.53 | 26.5 |

The worst crossing, fast transistors against slow passives and cold, compresses at 11.50 dBm
with VCE 2.226 V and AM-PM 0.53 deg at that drive, inside every design target; its
small-signal gain is the highest of the six after fast. The staircase rows stay pinned to the
specification's five corners.

## Mute

EN low takes the bias down with the code held, and brings the part back with the trim it had.
A 1.2 V EN cannot drive an inverter on VDDB: an hv inverter's PMOS sees 2.1 V of VSG with EN
high, its output stays near VDDB and the part never unmutes. So the core has one ratioed
stage (cells/pa_mute.spice): an NMOS gated by EN (XMEN, 12 um x 0.45 um) against a long PMOS
load with its gate on GND (XMLD, 1 um x 8 um). Its output ENB is under 5 mV with EN high at
every corner and crossing (row mute_enb, at most 0.1 V), and near VDDB with EN low or
unpowered, so a reset or unpowered register leaves the part muted. Its load current, counted
in IDDB, flows only with EN high.

- ENB clamps the DAC's reference gate NG to GND (XMNG in pa_dac, 2 um x 1 um): every mirror leg,
  the cascode bias and the PMOS output mirror carry nothing. IREF, an input, keeps flowing
  and is sunk to GND by the clamp; the rows count it apart.
- The cascode-gate divider (XRC, XMR1, XMR2 in pa_bias, about 25 uA) opens at its foot
  through an NMOS gated by EN itself (XMRS, 4 um x 0.45 um).
- IB is clamped to GND (XMIB in pa_bias, 40 um x 0.5 um) so that the followers are off. Its
  gate IBG is held up in mute by a follower from VDDB whose gate is ENB (XMPU, 2 um x 1 um:
  IBG at ENB less a threshold), and awake it is discharged by a leg of the DAC's reference,
  XMNI (36 units of the mirror, 10.9 uA once NG is up), onto a 1.8 pF gate capacitor (XCD,
  40 um x 10 um).
- The collectors are shorted together by an NMOS in the output network (XMSW in pa_match_out,
  80 um x 0.45 um, gate ENB through the core's pin ENB): with the pair off, the crossed
  junctions no longer cancel the pair's Cbc differentially (they cancel it in operation with
  the pair's Miller and base resistance, not as bare capacitances), and without the switch
  S21 muted reads -23.4 dB at typ (failure 47).

The wake is sequenced in the core. In a long mute VCP and NSUM float up to VDDB less a few
hundred millivolts; on a wake IREF's 10 uA recharges NG (about 15 pF of mirror gates) in about
0.4 us, and VCP's 9.7 uA slews the 1360 um2 of cascode gate down to its value in about 1 us
more. Released with NG, the IB clamp lets the DAC's unsettled output into the replica and
the collector current peaks at 2.3 times Iq (failure 46). The release therefore waits on the
DAC itself: IBG starts to fall only once NG is up, and falls at a current that is a fixed
share of IREF onto a gate capacitance, as VCP does; both are IREF into gate oxide, so the
delay follows the DAC's settling over process, supply and temperature. An RC of rppd and gate
oxide did not (failure 48): it was longest where the passives are slow and the transistors
fast, and shortest where the DAC settles last. With the timer the wake is 1.48 to 1.53 us at
every corner and crossing on the extraction, the collector current peaks at 1.08 times Iq or
less, and the rest of the wake is the DAC's own settling: a timer of 24, 28 and 36 units gave
1.50-1.58, 1.48-1.54 and 1.48-1.53 us.

Runs on the extraction of 6798f9c (`signoff sim signoff/pa.toml mute --corner ...` and `sp`,
nine corners: the 36-unit timer and the 100 pH output feed); wake and peak are the worst of
the tester's code and codes 0 and 31, S21 muted at the tester's code:

| figure | typ | slow | slow_hot | fast | fast_hot | ffx_cold | ffx_hot | ssx_cold | ssx_hot |
|---|---|---|---|---|---|---|---|---|---|
| wake (us) | 1.50 | 1.48 | 1.53 | 1.49 | 1.52 | 1.49 | 1.52 | 1.48 | 1.53 |
| wake peak (x Iq) | 1.036 | 1.050 | 1.016 | 1.079 | 1.029 | 1.078 | 1.029 | 1.050 | 1.015 |
| current muted (nA) | 0.55 | 0.17 | 3.15 | 1.01 | 19.77 | 1.01 | 19.77 | 0.17 | 3.15 |
| ENB, EN high (mV) | 4.1 | 4.4 | 4.7 | 3.4 | 4.0 | 3.4 | 4.0 | 4.4 | 4.7 |
| S21 muted (dB) | -42.9 | -43.0 | -40.1 | -46.4 | -43.4 | -46.6 | -43.7 | -42.6 | -39.8 |
| S21 on (dB) | 10.65 | 10.12 | 8.24 | 13.30 | 11.44 | 12.68 | 10.79 | 10.73 | 8.87 |
| S11 worst (dB) | -9.99 | -9.85 | -9.49 | -10.83 | -10.27 | -10.78 | -10.43 | -9.77 | -9.23 |

## Trim register and its flow

logic/pa_ctrl.sv is the serial register that the tester writes: on each rising clock edge sdi
shifts into a 6-bit shift register, EN first, then T4..T0, T4 first (the MSB of the code that
trim/trim.tcl prints); a clock edge with ld high copies the shift register, as it stood before
that edge, into EN and T4..T0 at once, so the DAC never sees a partial code and EN never
changes apart from the code. The tester sends six clocks of data, then one clock with ld high.
EN is 1 for the amplifier on, 0 for muted. The asynchronous reset (rst_n low) sets EN to 0
(muted) and T4..T0 to code 16, the DAC's middle, and clears the shift register, so no
untrimmed carrier leaves the chip before the system writes the register. A five-clock write,
the five-bit register's sequence, loads as EN the bit shifted in the clock before it: 0 after
a reset with sdi held low (the cleared bit). EN drives the core's pin EN (Mute, above).

logic/pa_ctrl_tb.sv checks it in Icarus (526 checks, each of EN and T4..T0 together): no X or
Z and EN 0 with code 16 after a reset released after time zero; every code 0 to 31 loaded with
EN 1 and then EN 0, so that loads change EN alone and EN with the code, and three loads that
change the code alone; EN and T4..T0 still at every clock while a new word shifts in without
ld; 1_10000 sent gives EN 1 at 16 and 0_00001 gives EN 0 at 1 (EN first, MSB first); a reset
in operation, EN 1 and half a word shifted, returns EN 0 at 16 at once and clears the shift
register; five clocks after a reset, sdi low before them, load their code with EN 0. A monitor fails any change of
EN or T4..T0 outside a clock edge with ld high or a reset, and any X or Z on them.
logic/logic.tcl compiles and runs it and prints failures and checks (``tclsh
logic/logic.tcl`` on this commit: 0 failures, 526 checks, under 1 s); a missing tool, a compile
error or a missing count fails the bench. The planted faults, each run by logic.tcl on a
patched copy: logic_load_ignored (EN and T4..T0 following the shift register) gives 877
failures; logic_strobe_ignores_en (ld loads T4..T0 but not EN, which stays 0) gives 250.

logic/flow.tcl takes it through the kit's stock OpenROAD flow (platform ihp-sg13g2, slang
front end, OR_SEED 7) in build/logic_flow, afresh each run, at the slow and fast Liberty
corners with the SDC's 5 % derate (early 0.95, late 1.05), a 10 ns clock, 0.2 / 0.05 ns of
setup / hold uncertainty, port delays of 20 % of the period, and 0.65 pF on each output (T4's
DAC switch, about 128 um2 of gate, and its wire); HOLD_SLACK_MARGIN 0.1 ns. The platform's
default floorplan fails its power grid on so small a block (the TopMetal straps want a core
wider than 54 um), so the die is 110 x 110 um with a 74 um core. It prints the worst setup and
hold slack over both corners, the detailed router's violations and the cell area
(``tclsh logic/flow.tcl`` on this commit, the six-bit register: setup 6.589 ns (slow), hold
0.109 ns (fast), 0 violations, 1045 um2 (synthesis: 12 flip-flops, 724 um2 before placement),
55 s wall; the five-bit register gave 6.587 ns, 0.113 ns, 0 violations and 889 um2). The SDC's
0.65 pF load stands on every output, EN's included, though EN drives no cell yet. The flow's `make lvs` is not run (it fails as installed).
benches/cosim.tcl runs the register in the amplifier: logic/pa_ctrl_cosim.sv (pa_ctrl
unchanged, its ports in the order d_cosim maps them: inputs as declared, then EN, then T4..T0,
MSB first, so an instance sees [en t4 t3 t2 t1 t0]) is compiled by iverilog -g2012 into the run folder, and benches/cosim.sp runs it in
Icarus through d_cosim inside bight_relay at the corner. The register's pins come from PWL
sources through adc_bridges at VDD/2 (20 ns clock, reset from 10 to 50 ns, after time zero),
its EN and T4..T0 go to the core through dac_bridges at 0 and VDD. Four six-bit words are
shifted in, EN first, and loaded: code 5 with EN 1, followed by 3 us (it wakes the part from
the reset's mute); code 27 with EN 1, followed by 1.5 us; code 27 with EN 0, followed by
1.5 us; code 27 with EN 1, followed by 3 us. IDD is the mean of VCC's current over the last
0.3 us before the next shift or the end, and the 0.3 us before that must agree within 0.1 %.
The deck reads the code and EN at
VDD/2 after the reset (code 16, or it quits with status 3: a register that never ran leaves
T4..T0 at 0) and after each load, and counts every change of them from the reset's release to
the first load and from half a clock after each load to the next. The wake is the time from
the last load until VCC's current stays within 1 % of code 27's. The command then
runs the trim deck's quiescent block at each code at the same corner. Figures:
idd_error_pct (the worse load, against the static IDD), glitches, each code loaded and read
back (a mismatch exits 1), mute_errors (EN or the code not as loaded), wake_us, the IDDs and
the static ones. The co-simulation runs under a 300 s time-out, and a port count that Icarus
does not match fails. Rows cosim_idd (at most 2 %), cosim_glitches (0), cosim_mute (0) and
cosim_wake (at most 2 us), at typ; the clean-clone CI run of 4c514c6: 0.0017 %, 0, 0 and
1.40 us.

## The model and its EVM

model/pa_model.sv applies y = G(|x|) exp(j Phi(|x|)) x/|x| to the complex envelope (volts peak
across the 100 ohm differential reference, P = |x|^2/200) from a table of available input
power, delivered output power and phase. Gain in dB and phase are linear in input power in
dBm between rows; below the first row the model is linear with that row's gain, above the
last row the output amplitude and phase are held, as a limiter. The table's header gives the
corner, the tester's code, the small-signal gain, the 1.2 V rail's current at the lowest level
and the staircase's P1dB, which the model puts out on ports, then iso_db (the differential S21
with the amplifier muted, dB) and wake_us (microseconds from a rise of en to the table's
response):

    # corner C code N g_ss_db X idd_ma X p1db_dbm X iso_db X wake_us X

The input en mutes the model: with en low, y = 10^(iso_db/20) x, a real gain with no AM-PM and
no limiter. A fall of en mutes at once (in the same time step); after a rise the output stays
muted until wake_us has passed (timescale 1 ns, so wake_us x 1000 ns), then follows the table.
A second rise within the wake starts it again. en high at time zero is on from the start, so a
bench that ties en high sees the table's response as before; en at x or z mutes. A table with a
missing or extra column, a non-number, a drive axis that does not rise, fewer than two rows, a
missing header key (iso_db and wake_us included) or a wake_us below zero stops the model with a
message naming the file and line.

model/fit.tcl makes a corner's table from one p1db staircase: it reads the deck's level lines
(pin, gain, phase and the rest a level), keeps the levels a whole number of dB above the
lowest (within 0.02 dB; the overdrive level left out) and fails unless they are 1 dB apart with
no gap, at least eight, and reach past the P1dB drive. On the delivered staircase they are the
eleven coarse levels and fine levels 0, 4, 8 and 12: fifteen rows from about P1dB - 14 dB to
P1dB + 1.5 dB of drive. It writes iso_db and wake_us, both required, into the header from the
mute bench (`tclsh model/fit.tcl LOG CORNER TABLE ISO_DB WAKE_US`), and its first line names the
staircase and the mute bench as the sources. `tclsh model/fit.tcl -stamp TABLE ISO_DB WAKE_US`
(fit::stamp) rewrites a generated table's two mute keys in place and says in the first line that
they were stamped. The committed tables (model/tables) come from the p1db staircases of the
clean-clone CI run of 4c514c6 (`tclsh model/fit.tcl LOG CORNER TABLE ISO_DB WAKE_US` on each
corner's staircase log, with that run's mute_iso_db from sp and its wake at the tester's code
from the mute bench at the same corner). `make model CORNER=c` remakes one from the model
bench's own staircase, with iso_db from the sp deck muted and wake_us from the mute deck at the
staircase's code.

model/model.tcl measures the model. P1dB: a 0.01 dB amplitude ramp from 10 dB below the
table to 6 dB above it, the output where the gain is 1 dB below the ramp's first level's. EVM:
64-QAM from a fixed-seed linear congruential generator (2000 symbols), shaped by a 0.35
root-raised-cosine filter 40 symbols long with cosine-tapered ends at 8 samples a symbol; the
average output is set to the table's (the transistors') P1dB less 6 dB by at most six runs of
the model; the receiver's matched filter, one sample a symbol, the best least-squares complex
gain removed, 40 start-up symbols skipped at each end (1920 measured). On a linear table the
method's own floor is 0.03 % EVM. The shaped signal's peak is 6.07 dB above its average, so
at 6 dB back-off the peaks just reach P1dB.

The model bench (benches/model.tcl, command, cell pa_core) runs the same staircase as the
p1db bench at its corner (benches/staircase.tcl: the tester's code, the window estimate, the
reruns), writes the table from its 1 dB levels into its run folder, and prints p1db_error_db
(the model's P1dB against the staircase's own 0.25 dB P1dB, as a magnitude), model_p1db_dbm,
staircase_p1db_dbm, evm_pct and the table's rows. The row model_agreement reads it at typ.

Known answers (tests/model_known.tcl, 56 checks, about 7 s): a linear table is flat to 0.001
dB and gives EVM below 0.1 %; a hard limiter gives its own level as P1dB and the EVM of the
same waveform clipped directly in Tcl; a constant +5 deg AM-PM reads +5 deg on the ramp and
vanishes from the EVM; a rising AM-PM reads the table's interpolated phase with its sign; an
IQ image of 0.02 applied to the shaped waveform reads 2.00 % EVM; the bad tables above are
refused with their messages. With en stepped (model::gate, on tests/cases/model_mute.tbl: 10 dB,
+5 deg, iso_db -37.5, wake_us 1.25), the output, read as each time step settles, is the table's
answer with en high from time zero, 10^(-37.5/20) x (within 1e-9 of |y|) at once after a fall
and also over the table's top, still muted 1 ps before the wake and the table's answer at it and
1 ps after; a second rise within the wake moves it. The planted fault model_ampm_sign (the AM-PM
term's sign flipped) fails eight of them.

## Trim procedure

trim/trim.tcl is product code. Input: IDD0 and IDD31 in mA, read at codes 0 and 31, 27 C,
nominal supplies; optional TARGET (20 mA) and IDDV, a third reading at the programmed code.
code = round(31 (TARGET - IDD0) / (IDD31 - IDD0)), computed once; only 0 to 31 is accepted.
17.7 and 24.8 give 10. Each error is a message on stderr, exit status 2 and nothing on
stdout: a missing or garbled reading (not a plain decimal, not finite, not positive), IDD31
not above IDD0 (a swapped pair, a dead DAC), a span outside the design's band (7.0 to 16.0
mA: the weak part spans 8.6 mA, the strong one 13.9 mA, the specification's example 7.1
mA), a code outside 0 to 31 (untrimmable), an IDDV further than 0.5 LSB + INL (0.15 LSB)
from TARGET (a wrong bit order, a bad part).

## Benches

RF and trim benches first trim as a tester would (benches/tester.tcl): IDD at codes 0 and
31 at 27 C and nominal supplies, with the corner's models and mismatch sample, from the
bench's own deck text with its .control block swapped for the quiescent block of
benches/trim.sp; trim/trim.tcl gives the code; the deck then runs at that code at the
corner's own supplies and temperature. Same deck text and seed, so a mismatch sample sees
one draw throughout. Quiescent values come from a short transient started at the operating
point.

| bench | kind | figures |
|---|---|---|
| op | deck, code 16 | idd_ma, iddb_ma, pdc_mw, vbe_v, vce_v, vb_v, ib_p_ua, ib_n_ua, vknee_v; schematic only: dtj_k, loop_gain, vb_drop_mv, ifollow_ma, idiode_ma |
| dac | deck, all 32 codes, outputs loaded by the real stack | inl_lsb, dnl_lsb, min_step_lsb (from VDDB's current); schematic only: the outputs' own INL, DNL, LSB, range and headroom |
| sp | command | s21_db, s11_max_db, s22_db, k_min_dm, delta_max_dm, k_min_cm, delta_max_cm, s21_cm_db, s11_cm_db; k_min_core from the core alone; code; k_drawn_l with k_drawn_l_dm, _cm, _core, s11_x0p5_db, s11_x2_db |
| p1db | command | p1db_dbm, pin1db_dbm, gain_db, ampm_deg, vce_peak_v, pae_pct, h3_dbc, idd_p1db_ma; at P1dB + 6 dB: vce_peak_od_v, ib_od_min_ua, iddb_od_shift_ua, vb_shift_mv; schematic only: ifollow_min_ua, the junction-rise residues |
| trim | command | idd0_ma, idd31_ma, code, idd_trimmed_ma, idd_error_pct, idd_untrimmed_ma, imbalance_pct, didd_dvcc_pct, didd_dvddb_pct, pdc_mw |
| powerup | command | for each order of the supplies: the peak and reverse collector and base currents of each side, ic_peak_ratio, settle_us; the rows take the worse order |
| core (pa_core.toml) | deck, code 16 | iq16_ma, iddb16_ma, vb_v: the core alone from DC feeds |

What a bench may read. The sign-off simulates the flat extraction of pa_core, where devices
are renumbered and only the ports and the labelled nets (IB, X, NG, NSUM, VCP) keep their
names. So every figure that a row reads comes from the core's ports, IB, and currents in the
cells outside the core: pa_leads' base bus, collector bus and emitter strap branches (LBP,
LBN, LCP, LCN, LSP, LSN), the supplies and the input network. Device currents, thermal nodes
and alters of devices by name are read only where the netlist holds the schematic's devices
(op and dac decide from the netlist's listing in .control, p1db from the netlist it is
given); each prints schematic_probes, 1 or 0.

op: vbe_v and vce_v from the core's B_P, C_P and E_P pins, ib_p_ua and ib_n_ua at the base
bus leads; the knee is one spare unit at 1 mA. Schematic only: loop_gain forces every pair unit up 1 K (dtemp) and reads the self-heating added on a
unit's thermal node, LG = dT_self / (1 + dT_self); vknee_v is the VCE at which a side's
collector current falls to 90 % with the base current that gives 20 mA a side at VCE = VCC
(a DC knee at constant base current). vb_drop_mv is VB minus the replica's VBE.

dac: the whole amplifier in one 32-code DC sweep, so the DAC drives the real stack and the
pair's base load. Both DAC outputs feed the one replica stack, so VDDB's current is a constant
plus the DAC's input leg, both outputs and both followers, each in proportion to IB: inl_lsb
and dnl_lsb are read from it against its line through codes 0 and 31. Over 30 samples at typ
on the schematic they lie within 0.011 LSB (INL) and 0.0013 LSB (DNL) of the output devices'
own figures, sample by sample (``dac``, typ, 7a92204). Schematic only: dac_vsd_margin_v, the
least VSD - VDSAT of the output mirror and cascode at code 31.

sp: four 50 ohm ports (100 ohm differential, 25 ohm common mode), 1 to 60 GHz and dense over
28.5-31.5 GHz; the core alone (with its leads, ideal feeds) in a second four-port deck, since
ngspice's sp analysis slows by about seven times a port past four (8 ports of plain
resistors took 15 s, 4 ports 0.01 s); mixed-mode Sdd and Scc from the 4-port matrix; K = (1 - |S11|^2 - |S22|^2 +
|Delta|^2) / (2 |S12 S21|), Delta = S11 S22 - S12 S21, for each mode. s11_cm_db is the largest
common-mode S11 over 28.5-31.5 GHz at the stiff supply. k_drawn_l reruns both decks at the
same code with every drawn L of pa_leads (buses, straps, ground lead and the neutralising junctions' paths)
scaled by lscale 0.5 and 2, and takes the least of K dm and K cm over 1-60 GHz (the supply-lead
steps included) and of the core's K over 10-60 GHz; k_drawn_l_dm, _cm and _core say which one
sets it, and s11_x0p5_db and s11_x2_db give the match at each scale. Its point: the formulas
are good to tens of per cent, so a drawn L off by a factor of 2 must not make the part
oscillate. Its known answer: on the resistive stand-in any scale gives the same K, 1.000.

powerup: a command bench at the tester's code. One quiescent transient at the corner gives
each side's collector current; then, in the same ngspice run (alterparam and reset, one
mismatch draw), the supplies come up in each order, each ramped over 1 us: VDDB with IREF, then
VCC 0.5 us later; and VCC, then VDDB with IREF. The time step is bounded at 1 ns. It prints for
each order the peak and reverse collector and base currents of each side (at the collector and
base bus leads, outside the core), ic_peak_ratio, the peak collector current over the side's
quiescent one, and settle_us, from the last supply up to the last point where Iq is more than
1 % off its quiescent value; a run still moving at its end is redone with 11 us watched, so an
unsettled figure is a bound that fails its row. The rows powerup_peak (at most 2) and
powerup_settle (at most 10 us) take the worse order.

p1db: differential 30 GHz drive from 100 ohm, one continuous staircase a corner, 1 dB steps
from about P1dB - 14 dB, 0.25 dB steps over +-1.5 dB around the estimated P1dB drive, then
P1dB + 6 dB. The device's rth cth is 4.9 ns, but under drive the loop's time constant is
about 12 ns (a drive step from nothing to -12 dBm at typ). Every level dwells at least 24 ns,
two loop time constants: the fine levels and coarse levels 1 to 7, 24 ns; the first level
and the upper levels entered by a 1 dB step (coarse levels 8 to 10 and the first fine one),
36 ns; the overdrive level 60 ns. The split comes from scratch runs with every level at
24 ns (fast and fast_hot): there coarse levels 1 to 7 read at most 0.69 of their settling
tolerance, the first level 0.76, and the upper 1 dB levels 0.64 to 1.29, since a 1 dB step
moves the junction more the higher the drive. Each level is judged settled on DC quantities outside the core over
two windows of exactly 30 periods 12 ns apart: a side's emitter current at its strap (6 uA on
the coarse levels, 4 uA on the fine ones, 20 uA at the overdrive), a side's base current at its
bus lead (2 uA) and VB (0.5 mV). The emitter tolerances stand for the junction rise's 0.05 K,
which the extraction does not keep: in a typical schematic run 1 K of junction rise moved a
side's emitter current 128 to 151 uA on the coarse levels and 81 to 138 uA on the fine ones,
and there the outside test read at least the junction-rise test's ratio on all 24 levels below
the overdrive (af80938, d76e973). At the overdrive 1 K moves it only 13 to 30 uA, so that level
is held more loosely than 0.05 K; no row reads it. Every mean, and the Fourier of each window,
is read from running integrals of the waveforms at the window's exact ends, interpolated
between the simulator's points, so a window is whole periods whatever the step. The drive at the window's centre comes from the small-signal gain of an AC run at the
trimmed code and an output P1dB estimate of 10.42 dBm + 20 log((VCC - 0.45 V) / 0.75 V)
+ 0.144 (g_ss - 11.87 dB) - 0.0024 dB/K (T - 27 C), g_ss the AC run's gain, fitted on the
junction-neutralised pair's staircases at the five corners and ffx_cold (residues within
0.22 dB; doc/failures.md 16, 27, 33 and 44). A P1dB outside the fine window
reruns the staircase centred on it, twice at most; an overdrive level more than 0.5 dB from
P1dB + 6 dB reruns that level alone: two warm-up levels at the P1dB drive (36 ns each, the
first not judged, since it starts cold), then the overdrive level, 132 ns in place of the
staircase's 640, its VB and VDDB shifts added to the staircase's own from the lowest level to
the P1dB drive. A corner takes 1.40 to 1.54 million time points, 64 a
period (more where the simulator shortens its step at high drive), and 25 to 29 minutes of
one core (``signoff sim signoff/pa.toml p1db`` at typ, fast and fast_hot, three at once on 8
cores); the KLU solver takes about 5 % less time a point than Sparse 1.3 (a scratch run
at typ, one level at -20 dBm: 63.4 s against 65.8 s). Fundamental and third
harmonic by Fourier of the differential output. An unsettled level, or a sweep that never reaches 1 dB
of compression, is an error and never a figure.

The staircase's figures depend on the time step at high drive and were not converged at
the tightest tolerance tried (doc/failures.md 18): against reltol 1e-6, the bench (1e-4)
reads P1dB 0.11 dB high, PAE 0.4 points high, AM-PM 0.48 deg high and the VCE peak 12 mV
high at typ, and the overdrive VB shift 15.6 mV small; these are lower bounds on its error.

p1db_ref (``signoff sim signoff/pa.toml p1db_ref --corner C --at pin=DBM``, DBM the P1dB drive
that p1db read at C; no row reads it) reruns the deck in a short schedule at 64, 128, 256 and
512 points a period (ppp) in turn: the staircase's lowest level (36 ns), then the P1dB drive
less 0.25 dB (72 ns, since it follows a 12.25 dB step), the drive and 0.25 dB above it, no
overdrive level, every level judged settled. It stops once two successive halvings each move
P1dB less than 0.05 dB and AM-PM less than 0.2 deg (tightened after the runs below, whose rule of one
small move stopped the typical run at 128 points; the later points there come from runs of the
same deck and schedule outside signoff). At 64 points it reads the staircase's
figures within 0.007 dB and 0.004 deg. On the circuit of 5c9645f it did not converge by 512
points (doc/failures.md 18; the datasheet has the table): against 512 points the bench reads
P1dB at least 0.11 dB high at typ and 0.23 dB at fast_hot.

## CI runs

`.ci/run` installs the Debian packages the tests use and runs `make test` with an empty HOME on
a clean clone. The README's and the datasheet's figures are the worst corner of the run of
4c514c6, the second below, with the mute; the first, of 91ca955, followed documents alone; the
four after 4c514c6 are on the junction-neutralised pair before the mute; the three after them
had the pair neutralised by crossed cap_cmim.

91ca955 (2026-12-24; documents and comments only after 4c514c6): exit 0, `signoff run
signoff/pa_core.toml` SIGNOFF PASS with its lef check (22 pins), `signoff run signoff/pa.toml`
SIGNOFF OPEN with only the two listed fault misses open; spec 40 of 40 met, the spec check
3372 s, faults 9 of 11 in 287 s; the powerup and cosim rows read as quoted from 4c514c6's run
(settle 0.90 us at slow_hot, muted 2.7e-5, cosim wake 1.40 us). 66 minutes on 8 cores (21:13
to 22:19 UTC), 335 CPU-minutes (328 min user, 6.9 min sys), nothing else running.

4c514c6 (2026-12-24; the mute, the LEF, the six-bit register, the PCell's own temporary
folder): exit 0, `signoff run signoff/pa_core.toml` SIGNOFF PASS with its lef check (22 pins, every
metal covered), `signoff run signoff/pa.toml` SIGNOFF OPEN with only the two listed fault misses
open (layout_cbus_over_bbus, layout_cap_path_long); spec 40 of 40 met, the spec check 3052 s,
faults 9 of 11 in 220 s (layout_ng_clamp_wrong_node caught by iq_off_ua, logic_strobe_ignores_en
by logic_failures), every staircase once and settled with no overdrive rerun. 59 minutes on 8
cores (09:01 to 10:00 UTC), 301 CPU-minutes (294 min user, 6.3 min sys); the datasheet's
curves bench (one minute) ran beside it. Its figures equal 0519286's run to the printed digit.

0519286 (2026-12-24; the mute and the LEF): exit 2, SIGNOFF FAIL on faults alone, every spec
item met (40 of 40, the same figures as 4c514c6's run), `signoff run signoff/pa_core.toml`
SIGNOFF PASS with its lef check; two layout faults went unbuilt because the kit's PCell library
shares one temporary file name between builds side by side (doc/failures.md 50). 50 minutes on
8 cores (07:23 to 08:13 UTC), 253 CPU-minutes (247 min user, 5.3 min sys), with a few minutes
of other simulations at its start.

c9ddb44 (2026-12-24; the crossings as closed, before the mute): exit 0, `signoff run
signoff/pa_core.toml` SIGNOFF PASS, `signoff run signoff/pa.toml` SIGNOFF OPEN with only the
two listed fault misses open (7 of 9 faults). 51 minutes on 8 cores (06:23 to 07:15 UTC), 227
CPU-minutes (222 min user, 5.9 min sys), with helpers' RTL, model and schematic runs on the machine at the same time.

1f3391d (2026-12-24; the junctions, the crossing corners and the refitted P1dB estimate):
exit 2, SIGNOFF FAIL on faults alone. Every row met at every corner (the same figures as the
run of 1ce7feb to the printed digit, every figure within one part in a million of the later run's); layout_rrb_strap went uncaught because one
faulted run's operating point needed source stepping (doc/failures.md 45). 48 minutes on 8
cores (03:34 to 04:22 UTC), 232 CPU-minutes (226 min user, 6.3 min sys), nothing else running
but one minute of the curves bench at 04:14.

1ce7feb (2026-12-24; with noopiter, failure 45): exit 0, `signoff run signoff/pa_core.toml`
SIGNOFF PASS, `signoff run signoff/pa.toml` SIGNOFF OPEN with only the two listed fault misses
open (layout_cbus_over_bbus, layout_cap_path_long); spec 31 of 31 met, the spec check 2622 s,
faults 7 of 9 in 259 s, every staircase once and settled with no overdrive rerun. 53 minutes
on 8 cores (04:35 to 05:28 UTC), 261 CPU-minutes (254 min user, 6.7 min sys), nothing else
running but a few seconds of the model's EVM measure. The crossing corners add no staircase:
the six staircases (five p1db, the model's own at typ) are most of the time, as before, each
about 7 % slower a point with the junctions (Matching networks).

5c9645f (2026-12-23; the cmim circuit; the model, its bench and the mixed-signal run came
later): exit 0, `signoff run
signoff/pa_core.toml` SIGNOFF PASS, `signoff run signoff/pa.toml` SIGNOFF OPEN with only
model_agreement (not built then) and the two listed fault misses open; every staircase ran once
and settled. Of the planted faults, layout_rrb_strap, layout_neut_same_side,
layout_cbus_m4_over_bbus and logic_load_ignored were caught; layout_cbus_over_bbus (Metal5) and
layout_cap_path_long were not and are listed misses in signoff/pending; trim_truncates is
caught by the trim procedure's tests. The run took 39 minutes on 8 cores (19:02 to 19:41 UTC)
and 163 CPU-minutes (`time make test`: 158 min user, 4.8 min sys), with other simulations on
the machine at the same time. The five p1db staircases are most of it, 28 to 37 minutes each;
the spec check took 1976 s and the faults 125 s.

af8486a, with the model bench, the mixed-signal run and the model's fault added: green, every
row of both configurations met (30 of 30 in pa.toml), the same figures as 5c9645f's wherever the
two runs share a row, model_agreement 0.064 dB and evm 1.46 % at typ, the fault model_ampm_sign
caught (6 of 8 faults; the same two listed misses). It took 43 minutes on 8 cores (21:36 to
22:19 UTC) and 220 CPU-minutes (214 min user, 5.6 min sys), the spec check 2159 s: six
staircases now, the model bench's the sixth, over the 150 CPU-minute budget (signoff/pending,
ci_cpu; doc/failures.md 36).

3681fbe (the benches of af8486a, with the curves bench and the docs changed after it): green,
with the same figures in every row; 38 minutes on 8 cores (22:22 to 23:00 UTC) and 190
CPU-minutes (185 min user, 5.3 min sys), the spec check 1894 s, with nothing else running.

## A planted fault in a simulated cell

Planted fault in a cell around the core, trap_same_base (a [[fault]] in pa.toml, fails
spec:k_core): the patch ends pa_trap's N-side resistor XRTN on B_P instead of B_N, the P
side's line copied with one node left. The trap's R-L-C then runs from B_P back to B_P and
carries almost no current, so it neither damps the core nor loads the bases at 30 GHz. On the
junction-neutralised core (sp at the nine corners on a patched copy of 7f6b08b) k_core misses
at eight of the nine corners, 0.80 at worst (fast; 0.80 to 1.04, against 2.82 to 3.53 clean),
and k_drawn_l at all nine (0.70 to 0.97); s11 comes within 0.02 dB of its limit (-8.01 dB at
fast_hot) and k_dm falls to 1.62 at fast. The model bench at typ on the same patched copy
(``signoff sim signoff/pa.toml model --corner typ``, 33 minutes of one core), against the
clean model bench of the CI run of 1ce7feb: the staircase's small-signal gain 11.79 against
10.84 dB, its P1dB 10.32 against 10.41 dBm, AM-PM 0.31 against 0.20 deg; the model's P1dB
10.28 against 10.33 dBm, model.p1db_error_db 0.04 against 0.08 dB, EVM 1.45 against 1.42 %.
The model follows the fault's 0.95 dB of gain and 0.09 dB of P1dB; at typ the staircase's
P1dB and AM-PM and the model's agreement stay well inside their rows, so the short row is the
catch. (The patched copy's staircase was centred by the P1dB estimate before its refit of
failure 44; both settled at every level.) The same fault on the cmim core of 9db9ae7 read
k_core 0.81 to 1.13 at the five corners and moved the model's gain by 0.95 dB.

## Inductor and line models

The kit has no inductor model, so ind_q15 and tline_q15 are this design's own, and the
matching networks use no other. ind_q15 is a series branch (the inductance and its stated
DC resistance rdc) in parallel with a loss resistor rp. With Y = 1/rp + 1/(rdc + jwL) and
Q = -Im(Y)/Re(Y), Q(w0) = 15 at 30 GHz gives rp = (rdc^2 + (w0 L)^2) / (w0 L/15 - rdc).
The loss sits mainly in rp, whose own Q, rp/(wL), rises as the frequency falls, so Q is no
lower than 15 anywhere below 30 GHz and the networks' loss does not flatter Rollett K at low
frequency; above 30 GHz Q falls as 30 GHz/f (7.5 at 60 GHz), as a real spiral's does towards
its self-resonance. The default rdc, 0.4 ohm/nH, keeps the series Q, wL/rdc, at 15.7 at
1 GHz. An rdc of w0 L/15 or more cannot reach Q = 15 at all; rp then becomes a 1 mohm short
so that the fault is loud.

tline_q15 is four symmetric pi sections, C/2 - L - C/2, with L from ind_q15 and ideal C: a
TopMetal2 microstrip over Metal1 on the back-end oxide loses in its conductor, not its
dielectric, so the line's Q, beta/(2 alpha) = wL/R, is the inductor's. Totals Lt = z0 td and
Ct = td/z0 are split in four. A section's cutoff is 4/(pi td): 153 GHz for a 30 GHz quarter
wave (td = 8.3 ps), and the phase of four sections stays within 2 degrees of the line's up
to 60 GHz there. Lines longer than about 8 ps need more sections, or two instances in
series, to hold to 60 GHz. Given len instead of td, td = len sqrt(eeff)/c with eeff 3.6
(SG13G2's back-end oxide, er about 4.1).
