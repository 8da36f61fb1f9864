* ind_q15: lumped on-chip inductor for the bight-relay matching networks.
* The kit has no inductor model; this one is the project's own.
*
*   A --- rs (rdc) --- ls (L) --- B      series branch: the inductance and its DC resistance
*   A ----------- rp ------------ B      parallel branch: the 30 GHz loss
*
* Q = 15 at 30 GHz exactly, rdc included. With Y = 1/rp + 1/(rdc + jwL),
* Q = -Im(Y)/Re(Y), and solving Q(w0) = 15 for rp gives
*     rp = (rdc^2 + (w0 L)^2) / (w0 L/15 - rdc),   w0 = 2 pi 30 GHz.
* The loss sits mainly in the parallel R, whose own Q, rp/(wL), rises as the frequency
* falls, so Q is no lower than 15 anywhere below 30 GHz and the network's loss does not
* flatter Rollett K at low frequency. Above 30 GHz Q falls as 30 GHz/f (7.5 at 60 GHz),
* as a real spiral's does towards its self-resonance.
*
* rdc: the stated DC resistance (collector and base feeds carry DC through it). The
* default, 0.04 ohm per 100 pH (0.4 ohm/nH), keeps the series Q, wL/rdc, at 15.7 at 1 GHz,
* so Q stays at or above 15 from 1 GHz to 30 GHz. A larger rdc than 2 pi 1 GHz L/15
* (0.042 ohm per 100 pH) lowers Q below 15 at the bottom of the stability sweep; an rdc
* of w0 L/15 or more cannot reach Q = 15 at all, and rp then becomes a 1 mohm short so
* that the fault is loud, not a quietly lossier part.
*
* Parameters: L (H), rdc (ohm).
.subckt ind_q15 A B L=100p rdc={L*4e8}
.param w0l = {2*3.141592653589793*30e9*L}
.param rpq = {w0l/15 - rdc > 0 ? (rdc*rdc + w0l*w0l)/(w0l/15 - rdc) : 1e-3}
rs A m {rdc}           $ stated DC resistance
ls m B {L}             $ the inductance
rp A B {rpq}           $ loss for Q = 15 at 30 GHz, 292 ohm at 100 pH
.ends ind_q15
