powerup bench: bight-relay's supplies ramped in both orders
.param code = 16
.param order = 0             $ 0: supplies held (quiescent runs); 1: VDDB and IREF, then VCC; 2: VCC, then VDDB and IREF
.param tramp = 1u            $ each supply's ramp
.param t1 = 0.1u             $ the first ramp starts
.param tgap = 0.5u           $ from the first supply up to the second ramp: the first alone reaches its state
.param tobs = 1u             $ watched after the last supply is up
.param tmax = 1n             $ step bound: thermal loop about 12 ns, ramps 1 us
.param enable = 1            $ EN through the ramps: 1 on, 0 muted (the quiescent runs have it high)
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.include cells/bight_relay.spice

XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay

* supply ramps, first and second
.param ta = {t1}
.param tb = {t1 + tramp + tgap}
.param tup = {tb + tramp}
.param tend = {tup + tobs}
.param tvcc = {order == 2 ? ta : tb}
.param tvddb = {order == 2 ? tb : ta}
.param hold = {order == 0 ? 1 : 0}
VCC  vcc  0 PWL(0 {hold*vdd} {tvcc} {hold*vdd} {tvcc + tramp} {vdd})
VDDB vddb 0 PWL(0 {hold*vddb} {tvddb} {hold*vddb} {tvddb + tramp} {vddb})
IREF vddb iref PWL(0 {hold*10u} {tvddb} {hold*10u} {tvddb + tramp} 10u)   $ the reference comes up with VDDB
VEN  en   0 {vdd*max(hold, enable)}   $ EN held from the start, as the register holds the code
.csparam tup = {tup}
.csparam tend = {tend}
.csparam tmax = {tmax}
.csparam tobs = {tobs}

* code bits held at the programmed code from the start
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
* the supplies and the leads outside the core, the neutralising junctions' paths beside the bus leads
save vcc#branch vddb#branch l.xdut.xlead.lbp#branch l.xdut.xlead.lbn#branch l.xdut.xlead.lcp#branch l.xdut.xlead.lcn#branch
save l.xdut.xlead.xpath.lnbp#branch l.xdut.xlead.xpath.lnbn#branch l.xdut.xlead.xpath.lncp#branch l.xdut.xlead.xpath.lncn#branch
* quiescent at the corner, supplies held
tran 20p 4n
* a side's base and collector currents: bus lead in, junctions' path out
let icp = l.xdut.xlead.lcp#branch - l.xdut.xlead.xpath.lncp#branch
let icn = l.xdut.xlead.lcn#branch - l.xdut.xlead.xpath.lncn#branch
let ibp = l.xdut.xlead.lbp#branch - l.xdut.xlead.xpath.lnbp#branch
let ibn = l.xdut.xlead.lbn#branch - l.xdut.xlead.xpath.lnbn#branch
meas tran idd_a avg vcc#branch from=2n to=4n
meas tran idd_b avg vcc#branch from=1n to=2n
meas tran icp_a avg icp from=2n to=4n
meas tran icn_a avg icn from=2n to=4n
meas tran ibp_a avg ibp from=2n to=4n
meas tran ibn_a avg ibn from=2n to=4n
let iq = -idd_a
let iq_ma = 1e3*iq
let ic_q_p_ma = 1e3*icp_a
let ic_q_n_ma = 1e3*icn_a
let ib_q_p_ua = 1e6*ibp_a
let ib_q_n_ua = 1e6*ibn_a
let settle_q_pct = 100*abs(idd_a - idd_b)/abs(idd_a)
print iq_ma
print ic_q_p_ma
print ic_q_n_ma
print ib_q_p_ua
print ib_q_n_ua
print settle_q_pct
set icq_p = "$&icp_a"
set icq_n = "$&icn_a"
set iqv = "$&iq"
* each order: bf (1) VDDB and IREF first, cf (2) VCC first; figures carried as variables across the plots
foreach ord 1 2
  set sfx = bf
  if $ord = 2
    set sfx = cf
  end
  alterparam order = $ord
  reset
  tran $&tmax $&tend 0 $&tmax
  let icp = l.xdut.xlead.lcp#branch - l.xdut.xlead.xpath.lncp#branch
  let icn = l.xdut.xlead.lcn#branch - l.xdut.xlead.xpath.lncn#branch
  let ibp = l.xdut.xlead.lbp#branch - l.xdut.xlead.xpath.lnbp#branch
  let ibn = l.xdut.xlead.lbn#branch - l.xdut.xlead.xpath.lnbn#branch
  let idd = -vcc#branch
  * peaks of each side, forward and reverse
  let x_icp = 1e3*vecmax(icp)
  let x_icn = 1e3*vecmax(icn)
  let x_icrp = 1e3*vecmin(icp)
  let x_icrn = 1e3*vecmin(icn)
  let x_ibp = 1e3*vecmax(ibp)
  let x_ibn = 1e3*vecmax(ibn)
  let x_ibrp = 1e3*vecmin(ibp)
  let x_ibrn = 1e3*vecmin(ibn)
  * collector peak over the side's own quiescent current, either sign
  let x_rp = vecmax(abs(icp))/$icq_p
  let x_rn = vecmax(abs(icn))/$icq_n
  let x_r = x_rp
  if x_rn > x_r
    let x_r = x_rn
  end
  * Iq within 1 % of its quiescent value from the last point outside on
  let bad = abs(idd - $iqv) gt 0.01*$iqv
  let late = time gt tup
  let x_tbad = vecmax(time*bad*late)
  let x_s = 0
  if x_tbad > tup
    let x_s = 1e6*(x_tbad - tup)
  end
  let x_ok = 1
  if x_tbad > tend - tobs/10
    let x_ok = 0
    let x_s = 1e6*(tend - tup)
  end
  let x_idd_end = 1e3*idd[length(idd) - 1]
  let x_points = length(time)
  echo "ic_peak_p_{$sfx}_ma = $&x_icp"
  echo "ic_peak_n_{$sfx}_ma = $&x_icn"
  echo "ic_rev_p_{$sfx}_ma = $&x_icrp"
  echo "ic_rev_n_{$sfx}_ma = $&x_icrn"
  echo "ib_peak_p_{$sfx}_ma = $&x_ibp"
  echo "ib_peak_n_{$sfx}_ma = $&x_ibn"
  echo "ib_rev_p_{$sfx}_ma = $&x_ibrp"
  echo "ib_rev_n_{$sfx}_ma = $&x_ibrn"
  echo "idd_end_{$sfx}_ma = $&x_idd_end"
  echo "points_{$sfx} = $&x_points"
  echo "ic_peak_ratio_{$sfx} = $&x_r"
  echo "settle_{$sfx}_us = $&x_s"
  echo "settled_{$sfx} = $&x_ok"
  set r_{$sfx} = "$&x_r"
  set s_{$sfx} = "$&x_s"
  set ok_{$sfx} = "$&x_ok"
end
* the worse order
let ic_peak_ratio = $r_bf
if $r_cf > ic_peak_ratio
  let ic_peak_ratio = $r_cf
end
let settle_us = $s_bf
if $s_cf > settle_us
  let settle_us = $s_cf
end
let settled_all = $ok_bf*$ok_cf
print ic_peak_ratio
print settle_us
print settled_all
.endc
.end
