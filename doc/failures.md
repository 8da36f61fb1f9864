# Design failures

Each design failure met, with its cause and fix, oldest first.

1. **The DAC gave a tenth of the stack's current.** The first pa_dac gave 0.2 mA an output
   at code 16 (its own deck at typ: i16_ua 199.8), sized before the replica stack was. Cause:
   the DAC was scaled to one replica device, not to the stack at the pair's density. Fix: the
   DAC rescaled to the stack, IB = (40 + code) LSB; op at typ now reads idd_ma 21.16 at code 16.
2. **Over 30 samples the first DAC's INL reached 0.15 LSB and its DNL 0.27 LSB** (typ), where
   the nominal run read 0.0005. Cause: one NMOS unit (16 um2) an LSB. Fix: two units an LSB
   (32 um2); worst of 30 samples at typ now 0.096 LSB INL, 0.169 LSB DNL (``dac``, typ).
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
10. **The core alone is not unconditionally stable from 10 GHz** (k_min_core 0.40 to 0.51 at
    the five corners, ``sp``): it has 24 dB of gain at 10 GHz, and the feedback left after
    neutralisation, through the emitter resistance and the neutralisation's frequency error,
    is enough. The amplifier with its networks is stable in both modes (K dm >= 1.66). Open;
    attempts below.
11. **The neutralisation does not hold K dm above 1 over Cbc -+13 % with the cap held**
    (0.958 at -13 %, 0.943 at +13 %, scratch runs of the sp decks at typ). No single cap value
    holds both ends. At the kit's corners the MIM cap moves with Cbc, and K dm stays >= 1.66.
    Open.
