* trim: quiescent currents at one code
.param code = 16
.include cells/bight_relay.spice

XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay

* supplies and reference
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
IREF vddb iref 10u
VEN  en   0 {vdd}   $ EN high: the amplifier on

* code bits at the logic level
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
VT4 t4 0 {vdd*b4}
VT3 t3 0 {vdd*b3}
VT2 t2 0 {vdd*b2}
VT1 t1 0 {vdd*b1}
VT0 t0 0 {vdd*b0}

* RF ports terminated
RI1 rfin_p  0 50
RI2 rfin_n  0 50
RO1 rfout_p 0 50
RO2 rfout_n 0 50

.control
set num_threads=1
save v(vcc) v(vddb) vcc#branch vddb#branch l.xdut.xlead.lsp#branch l.xdut.xlead.lsn#branch
tran 20p 4n
meas tran idd_a avg vcc#branch from=2n to=4n
meas tran iddb_a avg vddb#branch from=2n to=4n
meas tran iep_a avg l.xdut.xlead.lsp#branch from=2n to=4n
meas tran ien_a avg l.xdut.xlead.lsn#branch from=2n to=4n
meas tran idd_b avg vcc#branch from=1n to=2n
meas tran vcc_v avg v(vcc) from=2n to=4n
meas tran vddb_v avg v(vddb) from=2n to=4n
let idd_ma = -1000*idd_a
let iddb_ma = -1000*iddb_a
let ie_p_ma = abs(1000*iep_a)
let ie_n_ma = abs(1000*ien_a)
let pdc_mw = idd_ma*vcc_v + iddb_ma*vddb_v
let imbalance_pct = 200*(ie_p_ma - ie_n_ma)/(ie_p_ma + ie_n_ma)
let settle_pct = 100*abs(idd_a - idd_b)/abs(idd_a)
print idd_ma
print iddb_ma
print ie_p_ma
print ie_n_ma
print pdc_mw
print imbalance_pct
print settle_pct
.endc
.end
