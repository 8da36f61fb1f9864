# Design failures

Each design failure met, with its cause and fix, oldest first.

1. **The DAC gave a tenth of the stack's current.** The first pa_dac gave 0.2 mA an output
   at code 16 (its own deck at typ: i16_ua 199.8), sized before the replica stack was. Cause:
   the DAC was scaled to one replica device, not to the stack at the pair's density. Fix: the
   DAC rescaled to the stack, IB = (40 + code) LSB; op at typ now reads idd_ma 21.16 at code 16.
2. **Over 30 samples the first DAC's INL reached 0.15 LSB and its DNL 0.27 LSB** (typ), where
   the nominal run read 0.0005. Cause: one NMOS unit (16 um2) an LSB. Fix: two units an LSB
   (32 um2); worst of 30 samples at typ now 0.097 LSB INL, 0.181 LSB DNL (``dac``, typ).
3. **Electro-thermal loop gain 0.1505 at fast** with a 199 ohm rppd a side (limit of the plan
   0.15). Cause: too little DC degeneration of the pair's common heating. Fix: 296 ohm a side,
   its base-current copy in the replica rescaled to 1067 ohm; loop_gain 0.148 at fast.
4. **DAC headroom 0.289 V at slow_hot** (wanted 0.3 V at code 31). Cause: the PMOS cascode
   bias diode at l = 4.5 um left the output mirror too little VSD. Fix: l = 4 um; 0.326 V at
   slow, 0.332 V at slow_hot.
5. **The knee read from a DC sweep after the transient was wrong.** In the op deck a DC sweep
   run after ``tran`` gave HBT currents proportional to VCE (7.4 mA at 1.4 V where ``op`` at the
   same point gave 20 mA); a fresh deck did not show it. Fix: the knee is found by bisection
   with ``op`` points.
6. **``.param ln = ...`` broke the kit's hv MOS models** ("Undefined parameter [l]"): ln is a
   function name. Fix: other parameter names.
7. **The operating point failed at vdd 1.14 V, vddb 3.465 V** (trim bench at typ, supply
   pair run): "The temperature limiting function received NaN", then gmin and source
   stepping failed. Cause: the self-heated stack started from zero volts. Fix: .nodeset hints
   for the replica node, IB and the cascode gate in pa_bias; the same run then converged.
8. **A recovered operating point was taken as a failed run.** The tester failed every run whose
   log had "singular matrix", which ngspice also prints when dynamic gmin stepping then
   succeeds (one mismatch sample at typ). Fix: the tester fails on errors and on failed
   stepping only, and checks that the transient confirms the idle current (settle_pct <= 0.1).
9. **ngspice's sp analysis slows about seven times a port past four.** Eight ports of plain
   resistors took 15 s, four ports 0.01 s. Fix: the core-alone K runs in its own four-port
   deck (benches/sp_core.sp).
10. **The core alone was not unconditionally stable from 10 GHz** (k_min_core 0.40 to 0.51 at
    the five corners, ``sp``): it has 24 dB of gain at 10 GHz, with both its ports nearly
    lossless there. Attempts, each a scratch run of benches/sp_core.sp at typ, code 13:
    the neutralisation cap from 4.0 to 5.0 um a side (best 0.45 at the 4.49 um in use); 1, 2
    and 4 ohm of base series resistance (0.46, 0.49, 0.53); 0.3 and 0.6 ohm more in each
    emitter strap (0.43, 0.42). Fix: a series R-L-C trap across the bases inside pa_core,
    resonant at 10 GHz (10 ohm rsil, 0.25 nH and half of a 0.5 pF cap a side): it damps the
    low-frequency gain and is a 42 ohm inductive shunt a side at 30 GHz, which the input
    network's shunt inductor (now 340 pH, DC block 430 fF) absorbs. k_min_core 1.08 (fast) to
    1.32 (slow), S21 19.65 dB at typ (was 21.10), S11 -16.8 dB (``sp``, each corner).
11. **The neutralisation did not hold K dm above 1 over Cbc -+13 % with the cap held**
    (0.958 at -13 %, 0.943 at +13 %, scratch runs of the sp decks at typ with the kit's
    vbic_cjc at 0.87 and 1.13). Fix: the trap of 10; the same runs now read K dm 1.02 and
    1.42 (core alone 0.59 and 0.69; at the kit's corners the MIM cap moves with Cbc).
12. **The trap's two caps in series left a floating node**, and every operating point failed
    (singular matrix, gmin and source stepping failed). Fix: one cap across the two arms.
13. **P1dB levels did not settle with a 12 ns dwell** (``p1db`` at every corner, first cut:
    level 11, the last 1 dB step, 1.16 to 1.63 of its tolerance; fine levels up to 1.11 at
    fast_hot). Cause: under drive the loop's time constant is about 12 ns, not the device's
    4.9 ns: a scratch run stepping the drive from nothing to -12 dBm at typ showed the
    junction rise falling 0.9 K with a time constant of about 12 ns, the residue being the
    junction rise (0.055 K against 0.05 K) and never the emitter current. A 24 ns dwell
    alone still left level 11 at 1.10 (typ and fast_hot). Fix: dwell 24 ns (two loop time
    constants), the coarse levels 1.5 dwells, the overdrive level two.
14. **Half the time step was tried to pay for the longer dwell, and rejected.** With 32 points
    a period in place of 64 the typical run took 0.65 of the points, but read the gain
    0.025 dB low at every level and the phase up to 0.6 degrees off near P1dB, and the
    known-answer compressor missed its VCE peak and PAE tolerances. The deck keeps 64 points
    a period; the cost is in doc/design.md, Benches.
15. **The overdrive level did not settle at fast_hot in 48 ns** (``p1db``, fast_hot: a side's
    emitter current still moved 22 uA against 20 uA between the windows, residue 1.10). Fix:
    the overdrive level dwells three fine dwells, 72 ns.
16. **The P1dB estimate placed the window 0.64 dB high at slow_hot**, so the overdrive level
    missed P1dB + 6 dB by more than 0.5 dB and the staircase ran again, about 35 minutes more
    (``p1db``, slow_hot: P1dB 8.64 dBm against 9.28 estimated). Against the other corners
    the estimate 10 dBm + 20 log((VCC - 0.45) / 0.75) read 0.04 to 0.20 dB off. A first
    reading of the slow_hot levels took the wrong level and put the error the other way;
    the 10.2 dBm chosen on it held typ, slow, fast and fast_hot within 0.24 dB but left
    slow_hot 0.84 dB off (the sign-off run of f03ad01 reran slow_hot once). Cause: at
    slow_hot the gain is 2.8 dB below typ and the pair compresses earlier than the supply
    alone says. Fix: 10.06 dBm + 20 log((VCC - 0.45) / 0.75) + 0.25 min(g_ss - 19.65, 0),
    with g_ss the AC run's gain in dB, fitted on the five P1dB of that sign-off run (errors
    -0.21 dB at slow to +0.10 dB at fast_hot). ``signoff sim signoff/pa.toml p1db --corner
    slow_hot`` with it: P1dB 8.60 dBm, overdrive 5.96 dB above it, reruns 0.
17. **The whole CI run took about 75 minutes on 8 cores**, against 40 (``.ci/run`` on a
    clean clone of f03ad01; the spec check 4164 s). Cause: every other bench had ended by
    its fifth minute, so the run waited on the p1db staircases, one core each: 1.55 to
    1.76 million time points a corner, 31 to 40 minutes, and slow_hot ran its staircase
    twice (16). Fix: the window estimate of 16; coarse levels 1 to 7 dwell one dwell
    (24 ns), since their 1 dB steps at low drive move the junction least (scratch runs
    with every level at 24 ns, fast and fast_hot: at most 0.69 of the tolerance there,
    against 0.64 to 1.29 for the upper 1 dB levels, which keep 36 ns); the overdrive level
    60 ns in place of 72 (0.19 to 0.23 of its tolerance at typ, fast and fast_hot); the KLU
    solver. ``signoff sim signoff/pa.toml p1db`` at typ, fast and fast_hot then took 24.5,
    29.2 and 24.9 minutes (1.40 to 1.54 million points) with figures within 0.003 dB and
    0.01 degree of the sign-off run's; the whole CI run on a clean clone of be316d0 took
    31 minutes (spec check 1824 s, every staircase once, the slowest fast at 30 minutes).
    Still open against the plan: its budget of 5 CPU
    minutes a corner. Twenty-five levels of two 12 ns loop time constants at 64 points a
    30 GHz period are 1.15 million points at least, and this netlist takes about 1 ms a
    point (26 % of it in the PSP model of the DAC's and bias's MOS, a perf profile of a
    scratch run), so a corner cannot come under about 20 minutes without a faster loop.
18. **The staircase's figures move with the simulator's tolerance.** Open. Scratch reruns of
    the f03ad01 typical deck (the sign-off's schedule, settled at every level) with the
    header's reltol 1e-4 replaced: P1dB 10.061 / 10.017 / 9.955 dBm at reltol 1e-4 / 1e-5
    / 1e-6 (1.60 / 2.28 / 4.66 million points), AM-PM 2.43 / 2.17 / 1.95 deg, VCE peak
    2.135 / 2.130 / 2.123 V, PAE 24.60 / 24.44 / 24.20 %, at P1dB + 6 dB VCE 2.32 / 2.26 /
    2.21 V and VB shift -43.6 / -52.7 / -59.2 mV. Short unsettled scratch runs (three
    levels, settling not enforced) put the cause in the time step, not the Newton
    tolerance: at reltol 1e-4 a 256-point period, or trtol 1 in place of 7, moved the
    figures as far as the tighter reltol did, and Gear in place of the trapezoid did not
    move them. At high drive the waveforms' edges want more points than the 64 a period
    that the step limit gives. The figures have not converged at 1e-6, so the error is
    bounded only from below: the bench reads P1dB at least 0.1 dB high and PAE 0.4 points
    high, AM-PM at least 0.48 deg high, VCE peaks high, and the overdrive VB shift at
    least 15 mV small. Every row keeps its margin with those offsets (P1dB 8.60 dBm worst
    against 5; the AM-PM and VCE errors fall on the safe side). A tighter step costs 1.4
    to 3 times the time of a staircase that already sets the CI run's length, so the
    bench keeps reltol 1e-4 and 64 points a period until a converged reference exists.
    The time step, 64 to 512 points a period (benches/p1db_ref.tcl's short schedule at the
    P1dB drive, at typ and fast_hot, on the circuit of 5c9645f): no convergence. Each halving
    moved P1dB more than the one before (typ -0.026, -0.039, -0.054 dB; fast_hot -0.053,
    -0.081, -0.100 dB) and AM-PM too (typ +0.04, +0.06, +0.08 deg; fast_hot -0.15, -0.23,
    -0.26 deg); at 256 points and reltol 1e-4 the last levels stopped settling (1.34 and 1.42
    of tolerance), at reltol 1e-5 they settled and the figures moved 0.003 dB. Against 512
    points the bench reads P1dB at least 0.11 dB (typ) and 0.23 dB (fast_hot) high, and AM-PM
    0.17 deg low at typ (not on the safe side there) and 0.63 deg high at fast_hot. Still open:
    a reference may want 1024 to 2048 points a period (85 to 170 minutes a run, not tried).
19. **The core alone lost its stability when the trap left it** (``sp``, typ, on b67bbe6:
    k_min_core 0.53, against 1.08 to 1.32 with the trap at the devices). Cause: the trap must
    leave the drawn core (it holds two inductors), and at the core's pins it sits behind the
    base bus's series L and R, so it no longer damps the devices' 10 to 20 GHz gain. Attempts,
    each ``sp`` at the five corners or scratch copies of benches/sp_core.sp: the neutralisation
    cap alone at 35.4 fF (k_core 1.30 to 1.49, but K >= 1.2 over only about 0.7 fF of Cbc
    error, and 1 fF crossed gave 0.91 at fast); the trap's R from 14.5 to 50 ohm, L 0 to
    400 pH, C 0.5 to 1 pF (best 1.28 to 2.11, window never past about 1.4 fF); base damping
    of 8 or 12 ohm without the trap (0.36 to 1.15); rsil as the damper (3100 ppm/K: 8.3 ohm at
    fast, 16 at slow_hot); 2 to 4 ohm in each collector (robust K 1.28 to 1.48, at an estimated
    0.25 to 0.5 dB of P1dB); 34.6 fF of neutralisation (1.5 fF crossed gave 1.05, 2 fF 0.47 at
    fast). Fix (4dff750): a 12.6 ohm rppd in series at each base pin, outside the core, ahead
    of the bus, the neutralisation at 33.9 fF (centred in the window), and the input network
    retuned (shunt 600 pH, DC block 600 fF), since the old one could not raise a 39 ohm pin to
    50 ohm (s11 -8.9 dB at slow). k_min_core 1.73 (fast) to 2.59 (slow_hot) on the schematic,
    and at or above 1.2 from about -2.7 to +2.3 fF of neutralisation error at every corner.
20. **The ideal 10 pF VCC bypass hid a common-mode instability.** With the supply fed through
    a lead (0.05 to 0.16 nH) in place of an ideal source, that 10 pF gave K cm 0.92 to 0.97,
    and no bypass at all 0.93; an undamped MIM array of 21.7 to 32.5 pF gave abs(Delta) cm 0.85
    to 0.87; 10 pF behind only its lead, K cm 1.21 (scratch runs of the sp deck). Cause: the
    bypass and the supply lead resonate in the common mode, which sees the collector centre
    tap. Fix (4ab6502): pa_decap, 16 cap_cmim of 30 um x 30 um (21.7 pF) behind a 1.0 ohm rsil
    and its strap (5.6 pH, 0.35 ohm); the sp deck now steps the supply lead from stiff to 5 nH
    and keeps the worst K and Delta: K cm 1.64 or more and abs(Delta) cm 0.811 or less at the
    five corners (``sp``, each corner, on 21bc0c4's schematic).
21. **op lost its probes when the core's inner nets went** (``op`` at b67bbe6: "no such vector
    v(xdut.xcore.bi_p)"). Cause: it read the nets of the removed wire-load cell, and inner
    device names that the extraction renumbers. Fix (8a9c928): the core's pins and the leads'
    branches only; device figures where the netlist holds the schematic's devices.
22. **schematic_probes read 0 on the schematic.** Cause: ngspice's backquote substitution broke
    a grep pattern holding ( and |. Fix: plain -e patterns.
23. **The junction rise and a side's emitter current do not keep one ratio.** 1 K of junction
    rise moves the emitter current 128 to 151 uA on the coarse levels, 81 to 138 on the fine
    ones and 13 to 30 at the overdrive (a typical schematic run of p1db), so no single emitter
    tolerance stands for 0.05 K. Fix (af80938, d76e973): a tolerance for each kind of level;
    the overdrive level stays looser, and no row reads it.
24. **p1db was refused at fast on the extraction, fine level 19** (residue 3.59 of its
    tolerance: a side's emitter current 12.6 uA and its base current 2.2 uA apart between the
    windows, the measured drive 4 to 5 mdB off its nominal at the same levels). Cause: the
    windows' ends were snapped to the simulator's points, so a window was not whole periods;
    on an emitter current carrying milliamperes of ripple, a fraction of a step at each end
    moves the mean by microamperes, the size of the new outside tolerances. Fix (187a816):
    every mean and Fourier term read from running integrals at the windows' exact ends; the
    same corner then settled with the largest residue 0.80 of its tolerance (level 7), the
    windows' span error 0.006 of a step (``signoff sim signoff/pa.toml p1db --corner fast`` on
    the extraction of 7a395be's core: P1dB 10.25 dBm, VCE peak 2.149 V, AM-PM 0.45 deg).
25. **At power-up the collector current overshot to 2.07 to 3.05 times its quiescent value**
    (``powerup`` on the first extraction, every corner, the VCC-first order worst; the row
    allows 2). Cause: the DAC's PMOS cascode bias VCP (2.4 uA into a 1u x 4u diode) follows
    VDDB up to 2.8 V and takes microseconds to come down; meanwhile the input leg's cascode
    starves the mirror diode, NSUM falls to 1.58 V, and when the output cascodes turn on IB
    overshoots (2.19 V against 1.955 V), VB rises about 45 mV and Ic peaks. Fix (7a395be): VCP
    at four times the current (32 units, 9.7 uA, into four 1u x 4u units), the current per
    width unchanged so its headroom stays: 1.00 to 1.19 at the five corners, settled within
    0.74 us (``powerup``, each corner, on the extraction); the headroom at slow 0.322 V or more
    over 30 samples (``dac --schematic``, slow).
26. **The drawn emitter straps pulled code 31 below the trim split** (``trim``, typ, on the
    extraction of 7a395be: 26.02 mA against 26.4; code 0 14.91 mA). Cause: pa_leads' emitter
    straps from the drawn geometry are 0.13 ohm a side, not the 0.05 ohm of the first hand
    estimate, and degenerate the pair by about 6 % of Iq at code 31 (13 mA x 0.13 ohm over
    VT); the base damping rppd adds about 0.7 %. A 4 : 64 output mirror alone gave 15.14 and
    26.42 mA (a 0.02 mA margin). Fix: offset 38.5 LSB (77 units) and a 4 : 66 mirror, 15.03 and
    26.66 mA.
27. **The schematic's P1dB estimate missed the extraction by up to 0.85 dB** (the whole
    sign-off of aad17a6: P1dB 9.34 / 8.37 / 7.93 / 10.25 / 10.51 dBm at typ / slow / slow_hot /
    fast / fast_hot against estimates 0.51 / 0.34 / 0.59 / -0.14 / 0.85 dB off), so the
    overdrive level at typ, slow_hot and fast_hot fell 0.57 to 0.89 dB short of P1dB + 6 dB.
    The overdrive level alone reran there (fd73a31), about a fifth of a staircase each, not the
    staircase. Cause: the extraction and the drawn buses lower the gain 1 to 5 dB (s21 at typ
    19.65 dB on the first schematic, 14.73 dB now) without lowering P1dB in proportion, and hot
    corners compress later than the supply says. Fix: a refit on those five runs with the
    AC gain and the temperature, 9.28 dBm + 20 log((VCC - 0.45) / 0.75) + 0.218 (g_ss -
    14.73) + 0.0042 (T - 27): errors -0.20 to +0.17 dB in P1dB, at most 0.23 dB in the drive.
28. **The core's stability does not hold a doubling of its leads.** Closed by the redraw of
    failures 29 to 32 (the compact pair, the caps' paths in the netlist; the row k_drawn_l). With every pa_leads
    inductance at x2 (scratch copies, lscale passed to the leads, on 2dfbfd2's cells), K dm
    reads 0.66 at fast and the core alone is unstable at every corner but slow_hot (k_core
    -1.44 at fast); K falls with frequency and turns negative above 48 GHz. A larger base
    damper makes it worse (l = 2.0 um: -2.71). The neutralisation caps' own path is not
    modelled: the crossing wire is about 15 pH and the bus run to the caps about 40 pH more,
    and 15 pH in series with each cap alone makes the core unstable at fast (k_core -0.80, a
    scratch copy of the extraction). Candidate fixes, not yet made: smaller neutralisation
    caps (4.4 um x 4.4 um, about 30 fF, gave k_core 1.55 at x1 and 1.46 at x2 at fast, 1.05 at
    x2 with 15 pH of path L), and the caps' path brought out of the core so that its L sits in
    pa_leads.
29. **The drawn path moved the neutralisation window, and the first cap chosen for it lost the
    gain and the match.** With each cap's plates brought out as pins and every drawn path in
    pa_leads (about 22 pH from the P units' bases through the cap to the N units' collectors),
    4.0 um caps held k_drawn_l at 1.68 or more at every corner, but s21 fell to 7.54 dB and s11
    to -8.76 dB at slow_hot (``sp``, five corners, on the first extraction of the compact pair).
    Cause: under-neutralised by about 8 fF, the pair keeps less of its gain, and the input's
    real part falls further below 50 ohm. Fix: a sweep of the cap on copies of the extraction
    (4.0 to 5.8 um, each rebuilt and extracted): 4.0 to 5.0 um all hold k_drawn_l 1.67 or more,
    5.2 um oscillates at fast (k_core -0.48, K dm 1.52), 5.5 um at every corner; 4.7 um (33.9 fF)
    gives s21 9.48 dB and s11 -10.04 dB at slow_hot with k_drawn_l 1.68 at fast.
30. **The caps' bottom plates were left open in the first drawing** (LVS: "port NC_N lacks 1
    cap_cmim bottom plate"). Cause: the plate's stack to TopMetal2 was a 1.5 um box, and Magic
    writes a TopVia2 cut only in a box of 1.9 um or more, so the stack had no cut. Fix: a 2.2 um
    box, one TopVia2.
31. **Two DRC faults in the first drawing of the caps' runs**: TM1.b (the top plate's run ended
    1.3 um from the other side's collector spine; 1.64 um is the least) and TV1.d (the top
    plate's pad held its TopVia1 cuts 0.2 um inside TopMetal1; 0.42 um is the least). Fix: the
    run ends 1.7 um from the spine, and the via box sits 0.45 um inside the pad.
32. **The buses miss their 5 pH budget as drawn.** Open as a budget; no row misses on it.
    The compact pair is fed from spines at its inner edge, next to the caps, so the caps' own
    paths are short (3.26 and 4.73 pH), but the base and collector currents now cross the array
    from that edge: base 7.47 pH, collector 6.20 pH a side (emitter 4.60), against 4.8 and 4.6
    on the old centre-fed row. The spines alone are 1.84 and 1.95 pH; the bars, fed at one end,
    with a 13.5 um run to the first unit past the collector spine, make the rest (the script's
    own sum, layout/leads.tcl). Units 3 um closer would give 6.46 and 5.20 pH, 7 um bars 7.26
    and 6.05 (the same sum, not drawn). k_drawn_l holds with these at x2: 1.68 or more at every
    corner. Meeting the budget would take bars fed from both ends or a base spine under the
    collector spine, which blocks the caps' pads; not tried.
33. **The clean-clone CI run of 59dc0a7 failed at p1db fast** (SIGNOFF FAIL; 78 minutes, 268
    CPU-minutes with other work on the machine). Cause: the P1dB window estimate, fitted on the
    old drawing, missed the compact pair by 1.0 to 1.8 dB (its gain is about 3 dB lower, s21
    11.9 against 14.7 dB at typ), so typ, slow and fast reran their whole staircase, and fast's
    rerun left fine level 23 unsettled (residue 1.19 of its tolerance; single-bench runs of the
    same drawing had settled, largest residue 0.81). Fix (6c41ffa): the estimate refitted on the
    five single-bench runs of the compact pair, 10.04 dBm + 20 log((VCC - 0.45) / 0.75) +
    0.219 (g_ss - 11.87) - 0.0002 (T - 27), residues within 0.15 dB, so every staircase is centred
    at the first try. Closed: in the clean-clone CI run of 5c9645f every staircase ran once and
    settled at every level.
34. **The first mixed-signal run read code 0's IDD (15.01 mA) after loading codes 5 and 27**,
    though T4..T0 read back right and VDDB's current followed the code. Cause: the deck's own
    `.param lb` (the load edge of code B, 89) replaced the leads' global `lb` (the base bus L,
    7.47 pH), so each base lead was 89 H and the bases never moved from their starting point;
    ngspice gives no warning. Fix: the deck's names are clear of every global parameter of the
    cells, the leads and the kit's model files (bit_a4, nload_b, tload_b and so on); the run then
    agrees with the trim deck within 0.0004 %.
35. **The schematic's staircase was refused at fast_hot** (``signoff sim signoff/pa.toml ... p1db
    --schematic`` on the tree of 58ec4a8, the datasheet's schematic run): fine level 19 read 2.09 of its
    emitter-current tolerance (8.4 uA against 4 uA), its neighbours 0.11 and 0.20, and the
    junction-rise residue there 0.013 K, a quarter of its 0.05 K tolerance. A one-level wander of
    the emitter current that the junction does not show; the extraction at the same corner
    settled at every level (largest residue 0.60 at fast_hot, 0.83 at fast, in the CI run of 5c9645f). Not fixed: the schematic is
    not signed off, and the datasheet gives the schematic's p1db figures at four corners with
    this refusal beside them. The run was not repeated with a longer dwell.
36. **CI uses more than its 150 CPU-minutes.** Open. The clean-clone run of 5c9645f took 163
    CPU-minutes (39 minutes on 8 cores, with other simulations on the machine), of which the
    five p1db staircases were 28 to 37 minutes each; the model bench adds a sixth staircase at
    typ: the clean-clone run of af8486a took 220 CPU-minutes (43 minutes on 8 cores, a loaded
    machine), that of 3681fbe 190 (38 minutes, nothing else running). Cause: failure 17: a staircase
    is 25 levels (the bench's definition: 1 dB steps, 13 fine levels of 0.25 dB, the overdrive)
    of at least two 12 ns loop time constants at 64 points a period, about 1.4 million points
    at about 1 ms each on this netlist, and the model row must run its own. The wall time holds
    (the staircases run side by side); on a 2-core machine the run would take about 95 to 110
    minutes. Not fixed: a shorter staircase breaks the bench's definition or its settling
    (failures 13, 14, 16). With the junctions and the crossing corners the clean-clone run of
    1ce7feb took 261 CPU-minutes and 53 minutes on 8 cores: the staircases are about 7 % slower
    a point, and the crossings add short benches and the faults' reruns there; on a 2-core
    machine the run would take about 130 minutes, over CI's 120.
37. **At fast transistors against slow passives the core alone was regenerative** (the
    crossings run of 9e03f71, doc/design.md, Crossings of process): k_core -0.56 and k_drawn_l
    -0.81 at ffx_cold, k_core 0.11 at ffx_hot; K dm 1.91 and S21 16.5 dB at ffx_cold against
    14.4 at fast. Cause: the crossed cap_cmim and the pair's B-C junction are separate process
    steps (cmim -+10 %, Cbc -+9 %); the five corners move them together, so the ratio never left
    1.2 % of its typical value there, while the crossings take it to 1.21, past the window's
    edge between 1.10 and 1.21. Fix: neutralising junctions that track Cbc (dummy npn13G2, the
    attempts below), and the crossings kept as corners of the project's own on which every
    small-signal and trim row runs.
38. **At slow transistors against fast passives S11 kept 0.81 dB and the trim split's code 31
    fell 0.06 mA short** (the same run): S11 -8.81 dB at ssx_hot (limit -8), and the code-31
    reading 26.34 mA against the 26.4 mA that the trim_code31 row asks at typ. Cause: cap bcs
    and the hbt's wcs move the input's resonance and the pair's gm apart. The S11 row runs at
    the crossings now; the trim split is printed there and listed in signoff/pending (the part
    still trims: code 14, idd_trim 1.40 % at worst).
39. **The plan's junction form, Nx 10 and Nx 9 a side, is not what the extraction keeps**
    (attempt 1 of the dummy neutralisation). Drawn from the kit's PCell, one Nx 10 extracts
    as one device of nx=10, but the whole core's extraction wrote each side's two dummies as 19
    devices of nx=1: signoff groups parallel npn13G2 emitters and writes them back at a width of
    the schematic's that divides the group's count, and only 1 divides 19. That would have
    meant 38 instances (the transient cost of R39's nineteen a side) and Cs scaled as
    Nx^0.8 on 19 devices, about 10 fF more a collector. On the schematic the form also read
    k_core 0.68 at ffx_cold in one of 30 mismatch samples (sample 18; 0.69 at fast): the
    over-neutralised tail. Fix: two equal units a side, which keep their Nx.
40. **Nx 9 and 9 a side was over-neutralised once drawn** (attempt 2): k_core -0.35 at ffx_cold,
    -0.23 at fast, 0.81 at typ, S21 16.97 dB at fast (sp at nine corners on the first drawing).
    Cause: the drawing's own crossed wiring, fixed in value: 9.4 fF from each side's
    base-emitter strip and plate to its collector straps (NB_P-NC_N), 3.3 fF from the pair's
    base bars to the other side's collector run (B_P-NC_N), against 4.6 fF same-side (B_P-NC_P),
    where the cmim's drawing had 0.9, 0.2 and 0.8 fF. The junctions' 32.2 fF plus about 8 fF of
    net crossed wiring passes the window's edge.
41. **Nx 8 and 8 a side sat at the window's peak** (attempt 3): k_core 5.36 to 6.77 at five
    corners, the first 30 mismatch samples at ffx_cold, ffx_hot and fast 1.62 or more, but two
    more draws of 30 (seeds 2 and 3) read -0.31 and -0.14 at ffx_cold and -0.19 at fast, and
    one sample's operating point failed. Each instance draws its own 10 % area, so a side's
    junctions spread 7.1 % (one sigma), and the peak lies within a sigma of the edge.
    Kept: Nx 7 and 7 a side (25.0 fF of junction with the drawn wiring): k_core 2.82 to 3.53 at
    the nine corners, 2.49 or more over 270 mismatch samples (three draws of 30 at ffx_cold,
    ffx_hot and fast), S11 -9.18 dB at ssx_hot (limit -8, design target -9.5).
42. **The dummies' operating point failed at ssx_hot** after a retune of the output feed (sp's
    first quiescent run: "The temperature limiting function received NaN", a singular matrix at
    a dummy's inner collector, dynamic gmin stepping failed; source stepping then converged,
    which the tester refuses). Cause: each npn13G2 carries a self-heating node, and the
    dummies, which carry no current, reach NaN in the thermal limiting on the way to the
    operating point. Fix: the dummies take selft=0 (no self-heating) in the schematic, and
    layout/merge.tcl gives every extracted npn13G2 with emitter on base the same.
43. **S11 at slow transistors against fast passives misses the design target of -9.5 dB**:
    -9.18 dB at ssx_hot with the junctions (limit -8, met). Attempts on copies of 506d3a8's tree,
    both sides changed, sp at typ, slow_hot, fast and ssx_hot: the input's shunt L at 700 and
    1400 pH read -8.90 and -9.30 dB (1400 pH spends K cm: k_drawn_l 1.46 at fast, under its own
    1.5 target); its series cap at 17 and 28 um read -8.89 and -9.24 dB. Cause: the pin is about
    29 ohm in parallel with the trap, the damping R and the base (pa_match_in), so the shunt-L,
    series-C network cannot take it much past -9.5 dB at the worst corner, and the junctions sit
    below the window's peak, where the input conductance is lower. Kept 1000 pH and 22 um; the
    row's limit holds with 1.18 dB to spare.
44. **The P1dB estimate missed the junction-neutralised pair by up to 0.72 dB** (staircases at
    the five corners and ffx_cold on 7f6b08b, `signoff sim signoff/pa.toml p1db`):
    every P1dB fell in its fine window, but at typ, slow and ffx_cold the drive was more than
    0.5 dB from the window's centre (typ +0.57, slow +0.72, ffx_cold +0.54 dB), so each reran
    its overdrive level alone, about a fifth more time. Cause: the junctions change the gain's
    spread over the corners, so 0.219 dB a dB of small-signal gain no longer held. Fix: the
    estimate refitted on those six staircases (10.42 dBm at typ, 0.144 dB a dB of gain,
    -0.0024 dB a kelvin; residues within 0.22 dB).
45. **A planted fault went uncaught because an operating point took the long way** (the
    clean-clone CI run of 1f3391d: SIGNOFF FAIL on faults). With the replica strapped
    (layout_rrb_strap) the trim bench's run at ssx_cold, 1.14 V and 3.135 V, began with a
    singular matrix at a pair unit's base; dynamic and true gmin stepping failed (the thermal
    limiting received NaN), source stepping then converged, and the tester refuses any run that
    prints a failed stepping, so the row had no value there and signoff counted no catch,
    though idd_trim missed at eight other runs. The new crossing corners brought the case.
    Fix: `noopiter` in pa.toml's [spice] options: ngspice goes to gmin stepping without the
    plain Newton start from zero, and the same run converges there at once (idd 18.8227 mA
    against 18.8226 mA through source stepping). With it the short benches at the nine
    corners read every figure as before to the printed digit, the faulted copy's idd_trim
    misses at 8 of 36 runs with no run lost, and dac, cosim, op and the staircases' readings,
    AC run and first operating point ran clean at the five corners (`signoff sim` on 9093079's
    tree with the option); op at slow, which errored before, runs.
46. **The first mute woke with the collector current at 2.3 times Iq** (`signoff sim
    signoff/pa.toml mute --corner typ --schematic` on the first cut of the mute): wake_peak 2.02
    at the tester's code and 2.32 at code 31, wake 1.0 us. The IB clamp's gate followed ENB
    through 104 kohm onto a gate capacitor that read about 1.6 pF, not the 4 pF meant (tau 0.17
    us), and a 10 um clamp let go at 1.25 V on its gate: IB was released 0.3 us after EN rose,
    while IREF was still charging NG and VCP was still 1.3 V above its value, and the DAC's
    unsettled output overshot the replica. Fix, first: 260 kohm and 3.5 pF (tau 0.9 us) and a
    40 um clamp that holds the DAC's full output until its gate falls to about 0.9 V, wake_peak
    1.01 to 1.09 at the nine corners on the schematic (bcb1d02); that RC then failed the wake
    on the extraction (failure 48) and gave way to the wake timer.
47. **With the pair off the junction neutralisation leaves S21 at -23.4 dB** (`signoff sim
    signoff/pa.toml sp --corner typ --schematic`, the muted run: mute_iso_db -23.4 dB against
    its -30 dB limit). The crossed dummies match the pair's feedback in operation, where the
    pair's Miller effect and base resistance take part; as bare junctions with the pair off
    they leave a differential residual (common-mode S21 -11.8 dB). Attempts, each a scratch
    copy of the muted sp deck at typ on the schematic, S21 muted and on at 30 GHz: both VB
    feeds clamped to GND (bases at 0 V against 0.35 V) -23.5 dB, no better; an NMOS across the
    bases, 20 um -29.6 dB (on: 10.81 dB against 11.09 dB), 80 um -38.1 dB (on: 10.20 dB, 0.9 dB
    of gain spent); an NMOS across the collectors, 40 um -31.1 dB, 80 um -35.6 dB (on: 11.25
    dB, no gain spent). Kept: the 80 um collector switch in pa_match_out, its gate on the
    core's ENB, and the output feed retuned from 118 to 100 pH on its off capacitance (at 118
    pH S22 read -9.4 dB and S21 7.99 dB at slow_hot). On the extraction of 6798f9c, nine
    corners: S21 muted -39.8 (ssx_hot) to -46.6 dB, so the -40 dB design target is missed by
    0.2 dB at ssx_hot alone (limit -30 dB, met); every sp row still met.
48. **An RC wake delay follows the passives, not the DAC** (mute at the nine corners): with
    260 kohm of rppd on 3.5 pF of gate the wake read 1.15 (ssx_cold) to 1.96 us (ffx_hot) on
    the schematic of bcb1d02 and 2.05 us at ffx_hot on its extraction (limit 2 us, missed):
    the RC is longest where the passives are slow and the transistors fast, where the DAC
    settles soonest. Attempt: 20 % less capacitance (a scratch edit of the schematic and the
    extraction) brought ffx_hot to 1.68 us but let IB go before the DAC settled at ssx_cold,
    wake_peak 1.25 (limit 1.2). Fix: the delay taken from the DAC itself, a follower holding
    the clamp's gate up in mute and a leg of the reference discharging it once NG is up, so
    the release waits on NG and then runs on a share of IREF into gate oxide, as VCP's slew
    does. Timers of 24, 28 and 36 units read 1.50-1.58, 1.48-1.54 and 1.48-1.53 us at the nine
    corners on the extraction, wake_peak 1.08 at most in each. The 1.5 us target is missed by
    up to 0.03 us at slow_hot, fast_hot, ffx_hot and ssx_hot: after the release the rest is the
    DAC's and the bias's own settling, which a larger timer no longer shortens.
49. **The staircase's operating point failed at slow_hot with the collector switch**
    (`signoff sim signoff/pa.toml p1db --corner slow_hot` on 6798f9c): the AC deck at the
    tester's code ran dynamic gmin stepping into a singular matrix at IB, then true gmin and
    source stepping failed, and the bench stopped. The same deck with the 80 um mute switch
    taken out of pa_match_out converged, and so did the deck unchanged without `.option klu`
    (scratch runs of the run folder's deck): KLU's pivoting met the switch between the two
    collectors, both at VCC with its gate near 0 V, as a near-singular pair. Fix: the p1db deck
    uses ngspice's default sparse solver again, about 5 % more time a point (the reason klu
    was taken).
50. **Two planted layout faults went unbuilt in the clean-clone run of 0519286** (SIGNOFF FAIL on
    faults; every one of the 40 spec items met): layout_cap_path_long's build stopped in the
    kit's PCell library with "No such file or directory: '/tmp/ptap1_code_pre.py'" and
    layout_ng_clamp_wrong_node's with "no SG13_dev library". The library writes each module's
    preprocessed code to one fixed name in the temporary folder and deletes it after the
    import, so the six layout faults, built side by side, removed one another's files; the new
    sixth fault made the collision likely. Fix: layout/pcell.tcl gives KLayout a temporary
    folder of its own under the build folder (TMPDIR); six runs side by side then all wrote
    their PCell.
