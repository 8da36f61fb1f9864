mute bench: bight-relay muted, woken and muted again at one code
.param code = 16
.param twake = 0.1u          $ EN rises: the run starts from the operating point solved with EN low
.param tobs = 3u             $ watched after the rise: the row's 2 us and a margin
.param tdwell = 1u           $ watched after EN falls again
.param tedge = 1n            $ EN's edges, a CMOS pin
.param tmax = 1n             $ step bound: thermal loop about 12 ns
.param held = 0             $ 1: EN held high (the quiescent run)
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.include cells/bight_relay.spice

XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay

* supplies; the reference from a source of its own, counted apart
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
VREF vref 0 {vddb}
IREF vref iref 10u

* EN: low, high at twake, low again at tmute
.param tmute = {twake + tedge + tobs}
.param tend = {tmute + tedge + tdwell}
VEN  en   0 PWL(0 {held*vdd} {twake} {held*vdd} {twake + tedge} {vdd} {tmute} {vdd} {tmute + tedge} {held*vdd})
.csparam twake = {twake}
.csparam tmute = {tmute}
.csparam tend = {tend}
.csparam tmax = {tmax}

* code bits held at the programmed code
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
save vcc#branch vddb#branch v(xdut.enb) v(xdut.c_p) v(xdut.c_n) v(xdut.e_p) v(xdut.e_n)
save l.xdut.xlead.lcp#branch l.xdut.xlead.lcn#branch l.xdut.xlead.xpath.lncp#branch l.xdut.xlead.xpath.lncn#branch
* muted operating point: VCC and VDDB, the reference apart
op
let ivcc_off_ua = -1e6*vcc#branch
let ivddb_off_ua = -1e6*vddb#branch
let iq_off_ua = ivcc_off_ua + ivddb_off_ua
print ivcc_off_ua
print ivddb_off_ua
print iq_off_ua
* on: the trimmed quiescent values
alterparam held = 1
reset
tran 20p 4n
let icp = l.xdut.xlead.lcp#branch - l.xdut.xlead.xpath.lncp#branch
let icn = l.xdut.xlead.lcn#branch - l.xdut.xlead.xpath.lncn#branch
meas tran idd_a avg vcc#branch from=2n to=4n
meas tran idd_b avg vcc#branch from=1n to=2n
meas tran icp_a avg icp from=2n to=4n
meas tran icn_a avg icn from=2n to=4n
meas tran enb_on_v avg v(xdut.enb) from=2n to=4n
let iq_ma = -1e3*idd_a
let settle_q_pct = 100*abs(idd_a - idd_b)/abs(idd_a)
print iq_ma
print settle_q_pct
print enb_on_v
set icq_p = "$&icp_a"
set icq_n = "$&icn_a"
set iqv = "$&iq_ma"
* wake from the muted operating point, then mute again
alterparam held = 0
reset
tran $&tmax $&tend 0 $&tmax
let icp = l.xdut.xlead.lcp#branch - l.xdut.xlead.xpath.lncp#branch
let icn = l.xdut.xlead.lcn#branch - l.xdut.xlead.xpath.lncn#branch
let idd = -1e3*vcc#branch
* wake: from EN rising until VCC's current stays within 1 %
let bad = abs(idd - $iqv) gt 0.01*$iqv
let awake = (time gt twake) * (time lt tmute)
let tbad = vecmax(time*bad*awake)
let wake_us = 1e6*(tbad - twake)
let wake_ok = tbad lt (tmute - 0.2u)
* peaks: collector current over its quiescent value, VCE through wake and mute
let ic_ratio_p = vecmax(abs(icp))/$icq_p
let ic_ratio_n = vecmax(abs(icn))/$icq_n
let wake_peak = ic_ratio_p
if ic_ratio_n > wake_peak
  let wake_peak = ic_ratio_n
end
let vce_p = v(xdut.c_p) - v(xdut.e_p)
let vce_n = v(xdut.c_n) - v(xdut.e_n)
let mute_vce_v = vecmax(vce_p)
if vecmax(vce_n) > mute_vce_v
  let mute_vce_v = vecmax(vce_n)
end
* mute: VCC's current at the end of the dwell
let idd_end_ua = 1e3*idd[length(idd) - 1]
print wake_us
print wake_ok
print wake_peak
print mute_vce_v
print idd_end_ua
.endc
.end
