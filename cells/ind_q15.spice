* ind_q15: Q = 15 inductor at 30 GHz
.subckt ind_q15 A B L=100p rdc={L*4e8}
* rp for Q = 15 at w0, rdc included; 1 mohm if rdc is too large for Q = 15
.param w0l = {2*3.141592653589793*30e9*L}
.param rpq = {w0l/15 - rdc > 0 ? (rdc*rdc + w0l*w0l)/(w0l/15 - rdc) : 1e-3}
rs A m {rdc}           $ stated DC resistance, 0.4 ohm/nH: series Q 15.7 at 1 GHz
ls m B {L}             $ the inductance
rp A B {rpq}           $ 30 GHz loss as a parallel R: Q no lower below 30 GHz
.ends ind_q15
