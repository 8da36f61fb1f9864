* core: quiescent current of the core alone at the mid code
.param code = 16
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.include cells/pa_core.spice
.include cells/pa_leads.spice

* core and its leads, DC feeds
XCORE b_p b_n c_p c_n e_p e_n nb_p nb_n nc_p nc_n vb_p vb_n vddb iref en enb t4 t3 t2 t1 t0 0 pa_core
XLEAD bo_p bo_n vcc vcc b_p b_n c_p c_n e_p e_n nb_p nb_n nc_p nc_n 0 pa_leads
RFP vb_p bo_p 0.14          $ the input inductor's DC resistance
RFN vb_n bo_n 0.14
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
IREF vddb iref 10u
VEN  en   0 {vdd}   $ EN high: the amplifier on
VT4 t4 0 {vdd*b4}
VT3 t3 0 {vdd*b3}
VT2 t2 0 {vdd*b2}
VT1 t1 0 {vdd*b1}
VT0 t0 0 {vdd*b0}

.control
set num_threads=1
save vcc#branch vddb#branch v(vb_p) v(vb_n)
* idle values from a transient
tran 20p 4n
meas tran idd_a avg vcc#branch from=2n to=4n
meas tran idd_b avg vcc#branch from=1n to=2n
meas tran iddb_a avg vddb#branch from=2n to=4n
meas tran vbp avg v(vb_p) from=2n to=4n
meas tran vbn avg v(vb_n) from=2n to=4n
let iq16_ma = -1000*idd_a
let iddb16_ma = -1000*iddb_a
let vb_v = (vbp + vbn)/2
let settle_pct = 100*abs(idd_a - idd_b)/abs(idd_a)
if settle_pct > 0.1
  echo "core error: idle current still moving ($&settle_pct %)"
  quit 1
end
print iq16_ma iddb16_ma vb_v settle_pct
.endc
.end
