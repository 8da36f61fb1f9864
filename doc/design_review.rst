Design review
=============

One line for each finding of the plan's review (R1-R15) and of its second review (cases
1-3), with what shows it on this design and its status. Figures name the run that made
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
     - pa_leads holds the emitter straps (5 pH, 0.05 ohm a side) and the ground lead outside
       the core; sp and p1db with the leads at x0.5 and x2 come with the layout
     - not built yet (signoff/pending: layout)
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
     - pa_wires: base bus 11 pH and 0.4 ohm, collector bus 8 pH and 0.1 ohm a side; pa_pair:
       6 pH and 0.1 ohm in series with each neutralisation cap; in every bench's netlist.
       From the drawn geometry, and in the x0.5 and x2 reruns, with the layout
     - fixed as hand estimates; the drawn values come with the layout (signoff/pending)
