Design review
=============

One line for each finding of the plan's review (R1-R15), of its second review (cases
1-3), of the review of the whole amplifier before drawing (R16-R27) and of the review of the
drawn core (R28-R34), of the finished specification and the crossings plan (R35-R43) and of
the mute's plan (R44-R47) and of the datasheet (R48), with
what shows it on
this design and its status. R1-R15 were shown on the schematic, before the core was drawn;
R16-R27 on the drawn core. Figures name the run that made
them: ``signoff sim signoff/pa.toml BENCH --corner C`` (a single bench; with ``--at
temp=T`` where a temperature is given), or the whole sign-off, ``signoff run
signoff/pa.toml`` as ``make test`` runs it, here the clean-clone CI runs of commits f03ad01
and be316d0 (README, "Results"; the second changed only the p1db schedule, and every row
outside p1db read the same in both). The runs were made on commits 7c8389e to be316d0, whose
netlists are the same; op at every corner and at -40 and 85 C, and dac at slow, were run
again on 0d63f46 and read as below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 42 20

   * - finding
     - case
     - shown by
     - status
   * - R1
     - the kit's 10 % area spread a device passes into Iq; the trim range must hold it
     - trim at typ: code 0 15.195 mA, code 31 26.715 mA; untrimmed IDD at code 16 over 30
       samples at slow 18.71 to 22.69 mA (mean -+ 3 sigma); imbalance after trim 3 sigma
       9.03 % at typ, 9.00 % at slow (``trim``, typ and slow), worst of the four extreme
       corners 9.58 % at fast (the whole sign-off)
     - fixed
   * - R2
     - nothing stabilises the differential mode from 10 to 60 GHz
     - a series trap across the bases in pa_core, resonant at 10 GHz (doc/design.md,
       Stabiliser); sp at all five corners: least K dm 2.05, K cm 1.14, largest abs(Delta)
       0.89 dm, 0.80 cm; core alone K 1.08 (fast) to 1.32 (slow) (``sp``, each corner,
       k_min_core); K dm 1.02 and 1.42 with the cap held and Cbc moved -13 % and +13 % (a
       scratch run of the sp decks at typ, code 13, with the kit's vbic_cjc at 0.87 and 1.13)
     - fixed; k_core is a row of the project's own
   * - R3
     - the knee is higher than planned, so P1dB fails at the low supply
     - op at slow: vknee_v 0.180 V (a DC knee at constant base current, 20 mA a side);
       20 units a side; load line 68.9 ohm a collector from the knee at slow; p1db at slow
       and slow_hot in the whole sign-off: 9.48 and 8.60 dBm (limit 5)
     - fixed
   * - R4
     - supply and self-heating move Iq more than budgeted
     - op loop_gain: typ 0.106, slow 0.089, slow_hot 0.072, fast 0.148, fast_hot 0.124
       (``op``, each corner); trim at typ: didd_dvcc_pct 0.69, didd_dvddb_pct 0.23; follower
       drains and DAC outputs cascoded
     - met (fast by 0.002)
   * - R5
     - an rppd across the base costs 1.5 dB
     - no bias resistor shunts a base: the bias enters through the input inductor, whose cold
       end is decoupled; one run with the decoupling replaced by ideal 1 uF to ground moved S21
       by 0.02 dB at typ, 0.01 dB at slow_hot, 0.04 dB at fast (scratch copy of the sp deck,
       code 13). The stabilising trap across the bases (R2) is a shunt at 30 GHz too, about
       10 + j42 ohm a side: with the input network retuned, S21 at typ went from 21.10 to
       19.65 dB (``sp``, typ, before and after)
     - fixed for the bias; the trap's 1.45 dB is the price of the core-alone K
   * - R6
     - C-only extraction drops the core's lead inductance
     - pa_leads holds the base and collector buses, the emitter straps and the ground lead
       outside the core, from the drawn geometry (2dfbfd2): base bus 4.8 pH and 0.25 ohm,
       collector bus 4.6 pH and 0.25 ohm, emitter strap 2.8 pH and 0.13 ohm a side
       sp with every lead at x0.5 and x2 at the five corners (scratch copies, lscale passed to
       the leads, on 2dfbfd2's cells): x0.5 meets every sp row (k_core 2.26 or more); at x2,
       K dm 0.66 at fast (row failed) and the core alone unstable at every corner but slow_hot
       (k_core -1.44 fast, -0.31 slow, -0.08 typ, -0.01 fast_hot, 1.36 slow_hot), K falling
       with frequency and negative above 48 GHz; p1db at x2, fast: 9.85 dBm, 2.122 V, 0.50 deg
       (first staircase). Not run: p1db at x0.5, and at x2 at fast_hot and slow_hot
     - open: the core's stability does not hold a doubling of the leads (doc/failures.md 28;
       signoff/pending: leads_x2)
   * - R7
     - past P1dB the base current reverses and a follower cannot sink it
     - the followers' sources sit on the replica, which sinks any reversed base current; each
       follower stands at IB (1.05 mA at code 16, 0.75 mA at code 0 and slow: ``op``);
       p1db at P1dB + 6 dB: fast vce_peak_od_v 2.56 V, ifollow_min_ua 981, vb_shift_mv
       -33.1; fast_hot 2.51 V, 994 uA, -46.8 mV (the whole sign-off of be316d0, ``make
       test``); VB moves at most 2.9 mV from idle to the P1dB drive (slow_hot)
     - fixed in the cell; VCE at overdrive passes 2.4 V at fast and fast_hot, where no row
       limits it (the vce_peak row is at P1dB: 2.35 V at fast)
   * - R8
     - the trim procedure cannot see bit order and has a rounding edge
     - tests/cases/trim.cases (non-palindromic codes, a bit-reversed register caught by IDDV,
       the 31.5 edge, swapped, missing and garbled readings, span band edges, the weak and
       strong parts): 43 passed, 0 failed (``make test-trim``); the dac deck sweeps T4..T0 at
       the core (``dac``)
     - fixed
   * - R9
     - the P1dB sweep can pass its settling check while the bias still moves
     - one staircase a corner, 1 dB then 0.25 dB steps, a dwell of two loop time constants,
       settling judged on DC quantities over windows a time constant apart, an unsettled
       level or a sweep without 1 dB of compression an error (p1db deck; its known-answer
       test). The 12 ns first dwell failed (doc/failures.md 13); the loop's time constant
       under drive is about 12 ns. Rerun at typ with ten times the dwell (240 ns a level, a
       warm-up level 11 dB below the window, 0.5 dB steps over +-1 dB, ``signoff sim ... p1db --corner
       typ --at dwell=2.4e-07 --at ncoarse=1 --at cstep=10 --at nfine=5 --at fstep=0.5 --at
       nod=1 --at pin_fine=-8.5`` on f03ad01's deck; today's deck needs ``--at nlow=0`` as
       well): P1dB 10.098 dBm against 10.061 at 24 ns in the whole sign-off of f03ad01
       (+0.04 dB), AM-PM 2.46 against 2.43 deg. The plan's budget of 5 CPU minutes
       a corner is not met: 25 to 29 minutes (doc/failures.md 17)
     - fixed
   * - R10
     - the bias NMOS are too small to match
     - diode NMOS and followers 500u x 2u (1000 um2) each; imbalance as in R1
     - fixed
   * - R11
     - the DAC gives a tenth of the current the replicas need
     - op at typ, code 16: idd_ma 21.16; the DAC's output is a third of the stack's current,
       since each follower carries IB into the replica (doc/design.md, Bias stack)
     - fixed
   * - R12
     - the bias stack does not fit under the DAC at slow
     - dac at slow: dac_vsd_margin_v over 30 samples 0.319 to 0.331 V at code 31, the dac
       deck loading the real stack (``dac``, slow)
     - fixed
   * - R13
     - the base current's drop drifts with temperature
     - op at typ: vb_drop_mv 0.157 at -40 C, 0.264 at 27 C, 0.353 at 85 C (``op``,
       ``--at temp=-40`` and ``85``); idd_trim at both ends in the sign-off
     - fixed
   * - R14
     - the 5-bit range and its LSB do not both close
     - trim at typ: code 0 15.195 mA (<= 15.3), code 31 26.715 mA (>= 26.4); dac_inl worst of
       30 samples 0.097 LSB, dac_dnl 0.181 LSB at typ (``dac``); the procedure's span band
       7.0-16.0 mA holds the weak part (8.6 mA) and the strong one (13.9 mA), with cases
     - fixed
   * - R15
     - per-side replicas cannot hold the sides within 12 %
     - one stack of six units shared by both sides; 20 units a side; imbalance as in R1
     - fixed
   * - second review 1
     - the two sides cannot match within 12 %
     - as R15
     - fixed
   * - second review 2
     - the trim range is too short for weak parts
     - as R14
     - fixed
   * - second review 3
     - series R and L of the base, collector and neutralisation wiring are in no simulation
     - from the drawn geometry in pa_leads, as R6; the neutralisation wire's 6 pH left out of
       the netlist after one run with and without it (R19)
     - fixed; the x0.5 and x2 reruns open (R6)
   * - R16
     - an inductor inside the drawn core
     - the trap (pa_trap: rsil, two 250 pH ind_q15, one 0.5 pF cap_cmim) sits outside
       pa_core at its base pins; pa_core holds only kit devices (40 + 6 npn13G2, hv MOS, rppd,
       two cap_cmim); LVS of pa_core matched (``signoff run signoff/pa_core.toml``, 8799394)
     - fixed
   * - R17
     - the DAC drawn unit by unit lengthens every simulation
     - each DAC mirror leg two or three devices of equal fingers in the schematic
       (dac_inl 0.088 LSB, dac_dnl 0.149 LSB, worst of 30 samples at typ on the schematic,
       ``dac``, b67bbe6); the extraction's 753 MOS stripes merged into 30 devices
       (layout/merge.tcl): 82 kit-device instances against the schematic's 95
     - fixed; p1db time on the extraction: see R24
   * - R18
     - vce_peak and AM-PM close to their limits before extraction
     - on the extraction at every corner (the whole sign-off of aad17a6): vce_peak 2.179 V at
       worst (fast_hot), AM-PM 2.16 deg at worst (fast_hot), P1dB 7.93 dBm at worst
       (slow_hot): the design targets 2.3 V, 5 deg and 7 dBm are met without a retune of the
       networks; s21 11.66 dB at worst (slow_hot), s11 -10.49 dB
     - fixed
   * - R19
     - the buses' series L vanishes with the wire-load cell
     - pa_leads holds the base bus, collector bus and emitter strap L and R from the drawn
       geometry, each with its formula (2dfbfd2); the neutralisation wire's 6 pH: with it,
       k_core 2.23 to 2.27 at typ and 1.73 to 1.77 at fast, K dm 4.08 to 4.22 and 3.36 to 3.53,
       s21 +0.1 dB, s22 0.5 dB worse (scratch copies of the sp decks on 21bc0c4's schematic):
       about +0.2 fF of neutralisation at 30 GHz, left out of the netlist
     - fixed; x0.5 and x2 reruns: see R6
   * - R20
     - the output network's VCC an ideal 10 pF
     - pa_decap: 16 cap_cmim (21.7 pF) behind 1.0 ohm of rsil and its strap, outside the core;
       sp steps the supply lead from stiff to 5 nH and keeps the worst K and Delta; K cm 1.64
       or more, abs(Delta) cm 0.811 or less at the five corners on the schematic (``sp``, each
       corner, 21bc0c4); the ideal 10 pF on the same bench gave K cm 0.93 at slow
       (doc/failures.md 20)
     - fixed
   * - R21
     - the p1db figures are not converged in the time step
     - benches/p1db_ref.tcl at the P1dB drive, 64 to 512 points a period, typ and fast_hot
       (the circuit of 5c9645f): P1dB 10.184, 10.157, 10.118, 10.063 dBm at typ and 10.906,
       10.853, 10.772, 10.672 dBm at fast_hot, each halving moving it more; the bench reads
       P1dB at least 0.11 dB (typ) and 0.23 dB (fast_hot) high, AM-PM 0.17 deg low (typ) and
       0.63 deg high (fast_hot) against 512 points (doc/failures.md 18; datasheet)
     - open: not converged by 512 points a period (signoff/pending, p1db_reference)
   * - R22
     - nothing checks power-up
     - benches/powerup.sp in both orders, rows powerup_peak and powerup_settle at every
       corner; first run on the extraction: Iq settled within 1.12 us at every corner, but
       the collector current peaked at 2.07 to 3.05 times its quiescent value (VCC first)
       through the DAC's cascode bias starting high (doc/failures.md 25); with VCP at four
       times its current, the whole sign-off of aad17a6: peak 1.19 at worst (slow), settled
       within 0.71 us (slow_hot)
     - fixed
   * - R23
     - the benches probe nets and devices that the extraction renames
     - every row's figure read from the core's pins, IB and the cells outside the core;
       device figures only where the netlist holds them (schematic_probes); p1db's settling
       test outside the core (doc/design.md, Benches); every bench run on the extraction
     - fixed
   * - R24
     - a device a gate stripe
     - 753 stripes merged into 30 MOS (layout/merge.tcl); a p1db corner on the extraction
       takes 23 to 27 minutes of one core against 26 at typ on the schematic (the same bench,
       runs with other work on the machine), within the budget of 1.3 times
     - fixed
   * - R25
     - the core alone stable only within about 1 fF of B-C balance
     - a 12.6 ohm rppd at each base pin, neutralisation 33.9 fF: k_core 1.73 to 2.59 at the
       five corners on the schematic (``sp``, each corner, 4dff750), at or above 1.2 from about
       -2.7 to +2.3 fF of neutralisation error; with 0.5 fF same-side and 1 fF crossed B-C
       added, 2.40 at typ and 1.96 at fast; the extraction adds 0.36 fF same-side and 1.12 fF
       crossed a side (doc/design.md, The drawn core)
     - fixed
   * - R26
     - planted faults in the schematic stop being simulated
     - three patches to copies of layout/pa_core.tcl, rebuilt by ``make extraction``:
       XRRB strapped on Metal1 (idd_trim 6.78 % at slow), the neutralisation caps on their
       own side's collector (s21 0.09 dB at slow_hot; k_dm stays met, so s21 catches it): both
       caught in the whole sign-off of aad17a6. The first two also change the schematic to
       the same nets, since signoff extracts only a layout that matches it. The P side's
       collector bus doubled over its base bus: on Metal5 (17.6 fF of B_P-C_P) it failed s11
       at fast and fast_hot with the first estimates of the bus leads, but with the drawn
       ones no row catches it (s11 -8.43 dB at worst, s21 9.19 dB, k_core 1.51 at fast: the
       sign-off's fault run and scratch sp runs); on Metal4 (49 fF) s11 fails (-6.62 dB at
       fast, scratch runs); on TopMetal1 (9.7 fF) no row (scratch runs, first estimates)
     - the Metal5 fault is a listed miss (signoff/pending); the Metal4 one stands beside it
   * - R27
     - the P1dB window estimate fitted to the schematic
     - the schematic's estimate missed the extraction by up to 0.85 dB (the whole sign-off of
       aad17a6), so three corners reran their overdrive level alone, warmed at the P1dB
       drive (a fifth of a staircase each); refitted on those five runs with gain and
       temperature terms: drive errors at most 0.23 dB (doc/failures.md 27)
     - fixed
   * - R28
     - the neutralisation caps' path inductance in no netlist
     - each cap's two plates are pins of the core; layout/pa_core.tcl writes each plate's path
       (its runs as drawn, down the spine to the feed) into the leads it generates, with the
       far node read from the spine under the pad: 3.26 pH and 1.58 ohm (top plate), 4.73 pH
       and 2.05 ohm (bottom plate); the buses' L then carries the caps' current on to the units
       (``make layout``; doc/design.md, Neutralisation and Leads)
     - fixed
   * - R29
     - stability does not hold a doubling of the drawn leads
     - the row k_drawn_l, every drawn L (buses, straps, ground lead, caps' paths) at x0.5 and
       x2: 1.68 or more at every corner (``sp``, each corner, on the extraction of efa3c82;
       the whole sign-off in README, Results)
     - fixed
   * - R30
     - no common-mode S11
     - s11_cm_db, the largest over 28.5-31.5 GHz, printed beside s21_cm_db; known answer
       -20.83 dB on the resistive 4-port (``tclsh tests/sp_known.tcl``: 24 passed)
     - fixed
   * - R31
     - a 10 pH cap-path budget fails; each cap path <= 5 pH, each bus and strap <= 5 pH
     - a compact pair (four rows of five a side, fed from inner spines, the caps on the centre
       line): the caps' paths 3.26 and 4.73 pH; the emitter 4.60 pH; the base 7.47 pH and the
       collector 6.20 pH miss the bus budget (doc/failures.md 32); k_drawn_l holds at 1.68
       or more with all of them at x2
     - caps' paths fixed; bus budget open, no row misses on it
   * - R32
     - a series R in the crossed path is no damping
     - no damping added: none was needed at x2 (k_drawn_l above); the caps' paths carry only
       their drawn R (1.6 and 2.1 ohm)
     - not needed
   * - R33
     - k_core undamped below 10 GHz
     - k_drawn_l takes K dm and K cm over 1-60 GHz and the core's K over 10-60 GHz
       (benches/sp.tcl)
     - fixed
   * - R34
     - a smaller cap spends S11
     - the cap swept on copies of the extraction (doc/failures.md 29): 4.0 um, s11 -8.76 dB at
       slow_hot; 4.7 um kept, s11 -10.04 dB at slow_hot, -9.93 and -10.30 dB at x0.5 and x2
       (``sp``, five corners, on the cap sweep's copies); pa_match_in not retuned (a 19 to 26 um
       series cap moved s11 by 0.06 dB at most)
     - fixed
   * - R35
     - fast transistors against slow passives make the core alone regenerative: cmim and Cbc spread apart at the crossings
     - crossings run of 9e03f71 (``signoff sim`` of sp, trim, dac, powerup at five crossings; doc/design.md, Crossings of process): k_core -0.56 and k_drawn_l -0.81 at ffx_cold, 0.11 and -0.23 at ffx_hot, K dm 1.91. With two dummy npn13G2 junctions of Nx 7 a side in place of the cmim (506d3a8): k_core 2.82 to 3.53 and k_drawn_l 1.67 to 2.06 at the nine corners (the short benches with every row at its own corners); corners ffx_cold, ffx_hot, ssx_cold, ssx_hot in signoff/pa.toml carry every small-signal, trim and power-up row
     - fixed
   * - R36
     - slow transistors against fast passives spend S11; the trim split's code 31 at the crossings
     - 9e03f71: S11 -8.81 dB at ssx_hot, code 31 26.34 mA at ssx; 506d3a8: S11 -9.18 dB at ssx_hot (the row runs there), pa_match_in swept on copies (both sides; sp at typ, slow_hot, fast, ssx_hot): shunt L 700 / 1400 pH read S11 -8.90 / -9.30 dB at ssx_hot, the larger L spending K cm (k_drawn_l 1.46 at fast), series cap 17 / 28 um -8.89 / -9.24 dB; kept 1000 pH and 22 um (doc/failures.md 43); code 31 still 26.34 mA, printed by trim at the crossings
     - S11 fixed; trim split listed (signoff/pending, trim_split_crossings)
   * - R37
     - CI's time against the specification's 30-minute aim is listed nowhere
     - signoff/pending ci_time, beside ci_cpu, with the clean-clone figures; the crossing corners add no staircase (the lock pins p1db, vce_peak, ampm and pae to the five corners)
     - listed
   * - R38
     - no planted fault in a simulated circuit but the replica's strap; none moves the model's figure
     - trap_same_base (pa_trap's N-side resistor ended on B_P): k_core 0.80 at fast, missed at 8 of the 9 corners on 7f6b08b (sp on a patched copy); the model bench at typ on a patched copy moves the model's gain and P1dB (doc/design.md, Benches)
     - fixed
   * - R39
     - nineteen Nx 1 dummies a side break CI's time; a few large ones make the neutralisation a matching figure
     - two equal units a side (Nx 7 and 7; unequal ones come back from the extraction as Nx 1 devices, failure 39); a 6 ns drive at -3 dBm side by side with the cmim extraction: transient analysis +7.3 %, 869 against 835 equations (doc/design.md, Matching networks); row k_core_mismatch, 30 samples at ffx_cold and ffx_hot: 2.87 and 2.49 at least; 270 samples over three draws at ffx_cold, ffx_hot and fast: 2.49 at least
     - fixed
   * - R40
     - the 5 pH path budget no longer binds with junctions
     - the dummies' paths as drawn 5.4 pH (base) and 5.1 pH (collector); layout_cap_path_long draws the collector runs the long way (10.0 pH) and moves k_drawn_l from 1.674 to 1.673 at fast (sp at nine corners on a patched copy of 506d3a8)
     - not needed; the fault stays a listed miss
   * - R41
     - the cmim alternative has no S11 left for damping
     - the cmim was not kept; the junctions hold S11 at -9.18 dB or lower at every corner and crossing
     - not needed
   * - R42
     - the dummies' collector-substrate capacitance detunes the output
     - pa_match_out's feed 124.7 to 118 pH: S22 at slow_hot -12.3 to -14.9 dB, S21 within 0.06 dB (sp at four corners on copies of 506d3a8's tree)
     - fixed
   * - R43
     - the benches' probes miss the dummies' DC path
     - op, powerup and p1db take a side's base and collector current as the bus lead's less the junctions' path; the compressor's known answer splits its 50 uA base current 40 / 10 between the two (tests/p1db_known.tcl, 39 passed); powerup at ssx_cold on 506d3a8 reads ib_peak_p_bf 0.324 mA (0.189 with the cmim)
     - fixed
   * - R44
     - a wake from a long mute overshoots, and a short mute bench hides it
     - the mute bench starts each wake from the operating point solved with EN low, at the tester's code and codes 0 and 31; NG released at once, the IB clamp once a leg of the DAC's reference has discharged its gate (failures 46 and 48): wake_peak 1.015 to 1.079 at the nine corners, wake 1.48 to 1.53 us (mute on the extraction of 6798f9c); rows wake_peak (at most 1.2) and wake_us (at most 2 us)
     - fixed; the 1.5 us target missed by up to 0.03 us at four corners (failure 48)
   * - R45
     - a 1.2 V EN cannot drive an inverter on VDDB
     - the divider's foot switch is gated by EN itself; the clamps by one ratioed stage (XMEN 12 um x 0.45 um against XMLD 1 um x 8 um, gate on GND): ENB 3.4 to 4.7 mV with EN high at the nine corners, EN at 1.14 V at the slow ones (mute on the extraction of 6798f9c); row mute_enb (at most 0.1 V)
     - fixed
   * - R46
     - iq_off read soon after the mute measures a discharge, and the planned circuit fault sits where DC does not see it
     - iq_off_ua from the operating point solved with EN low, IREF from a source of its own: 0.17 to 19.8 nA at the nine corners (mute on the extraction of 6798f9c); the planted fault layout_ng_clamp_wrong_node moves the NG clamp's drain one track, onto VCP, in the drawing and the schematic: 1536 uA at typ on a patched copy (row iq_off_ua)
     - fixed
   * - R47
     - the model's en switches at once, the transistors in 0.7 to 1 us
     - pa_model holds the isolation until the header's wake_us has passed after en rises; the model bench takes wake_us from the mute deck and iso_db from the muted sp deck at the staircase's code; known answers at 1 ps either side of the wake (tests/model_known.tcl)
     - fixed
   * - R48
     - the datasheet's power-up times held only for 1 us ramps; its load settling was the five-bit register's
     - reported runs (100 ns and 20 us ramps; six-bit register), not rerun here; the words now bound them
     - fixed
