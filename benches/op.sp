bight-relay operating point at code 16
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

* knee: one spare unit at a side's current over 20, base fed a current, collector from a swept source
XKQ  kc kb 0 0 npn13G2 Nx=1     $ the pair's unit: 20 alike in parallel share its knee
VKC  kc 0 {vdd}
IKB  0 kb 2.5u

.control
set num_threads=1
* schematic's devices in the netlist: device probes and alters only then
listing e > op_devices.txt
set ndev = `grep -ci -e ' : n\.xdut\.xcore\.xbias\.xmfp\.' -e ' : n\.xdut\.xcore\.xbias\.xmfn\.' -e ' : n\.xdut\.xcore\.xbias\.xmd\.' -e ' : q\.xdut\.xcore\.xpair\.xq[pn][0-9]*\.' op_devices.txt`
let schematic_probes = 0
if $ndev = 43
  let schematic_probes = 1
end
print schematic_probes
* ports, labelled nets and the leads outside the core
save v(vcc) v(vddb) v(kc) vcc#branch vddb#branch vkc#branch v(xdut.vb_p) v(xdut.vb_n) v(xdut.b_p) v(xdut.c_p) v(xdut.e_p) v(xdut.xcore.ib)
save l.xdut.xlead.lbp#branch l.xdut.xlead.lbn#branch l.xdut.xlead.xpath.lnbp#branch l.xdut.xlead.xpath.lnbn#branch
if schematic_probes > 0
  save v(xdut.xcore.xpair.xqp1.t) v(xdut.xcore.xbias.rb)
end
* idle values
tran 20p 4n
meas tran idd_a avg vcc#branch from=2n to=4n
meas tran iddb_a avg vddb#branch from=2n to=4n
meas tran idd_b avg vcc#branch from=1n to=2n
meas tran vcc_v avg v(vcc) from=2n to=4n
meas tran vddb_v avg v(vddb) from=2n to=4n
meas tran vb_a avg v(xdut.vb_p) from=2n to=4n
meas tran vbn_a avg v(xdut.vb_n) from=2n to=4n
meas tran vbi_a avg v(xdut.b_p) from=2n to=4n
meas tran vci_a avg v(xdut.c_p) from=2n to=4n
meas tran ve_a avg v(xdut.e_p) from=2n to=4n
meas tran vib_a avg v(xdut.xcore.ib) from=2n to=4n
* a side's base current: bus lead in, junctions' path out
let ibp = l.xdut.xlead.lbp#branch - l.xdut.xlead.xpath.lnbp#branch
let ibn = l.xdut.xlead.lbn#branch - l.xdut.xlead.xpath.lnbn#branch
meas tran ibp_a avg ibp from=2n to=4n
meas tran ibn_a avg ibn from=2n to=4n
let idd_ma = -1000*idd_a
let iddb_ma = -1000*iddb_a
let pdc_mw = idd_ma*vcc_v + iddb_ma*vddb_v
let vbe_v = vbi_a - ve_a
let vce_v = vci_a - ve_a
let vb_v = vb_a
let vb_pn_mv = 1000*(vb_a - vbn_a)
let vib_v = vib_a
let ib_p_ua = 1e6*ibp_a
let ib_n_ua = 1e6*ibn_a
let settle_pct = 100*abs(idd_a - idd_b)/abs(idd_a)
print idd_ma
print iddb_ma
print pdc_mw
print vbe_v
print vce_v
print vb_v
print vb_pn_mv
print vib_v
print ib_p_ua
print ib_n_ua
print settle_pct
* schematic only: junction rise, replica drop, standing currents, loop gain
if schematic_probes > 0
  meas tran dt_a avg v(xdut.xcore.xpair.xqp1.t) from=2n to=4n
  meas tran vbr_a avg v(xdut.xcore.xbias.rb) from=2n to=4n
  let dtj_k = dt_a
  let vb_drop_mv = 1000*(vb_a - vbr_a)
  print dtj_k
  print vb_drop_mv
  op
  let ifollow_ma = 1000*@n.xdut.xcore.xbias.xmfp.nsg13_hv_nmos[ids]
  let ifollow_n_ma = 1000*@n.xdut.xcore.xbias.xmfn.nsg13_hv_nmos[ids]
  let idiode_ma = 1000*@n.xdut.xcore.xbias.xmd.nsg13_hv_nmos[ids]
  print ifollow_ma
  print ifollow_n_ma
  print idiode_ma
* loop gain LG = Rth VCE dIc/dT = dT_self / (1 K + dT_self): every pair unit forced 1 K up (dtemp), dT_self read on a unit's thermal node
  let t0_k = v(xdut.xcore.xpair.xqp1.t)
  let i0_a = vcc#branch
  set t0_k = "$&t0_k"
  set i0_a = "$&i0_a"
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    alter q.xdut.xcore.xpair.xqp{$n}.qnpn13g2 dtemp=1
    alter q.xdut.xcore.xpair.xqn{$n}.qnpn13g2 dtemp=1
  end
  op
  let dtself_k = v(xdut.xcore.xpair.xqp1.t) - $t0_k
  let loop_gain = dtself_k/(1 + dtself_k)
  let didd_dt_pct = 100*(vcc#branch - $i0_a)/$i0_a
  print loop_gain
  print didd_dt_pct
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    alter q.xdut.xcore.xpair.xqp{$n}.qnpn13g2 dtemp=0
    alter q.xdut.xcore.xpair.xqn{$n}.qnpn13g2 dtemp=0
  end
end
* knee (vknee_v): with the base current that gives 1 mA a unit (20 mA a side) at VCE = VCC, the VCE at which Ic falls to 90 %
set ibk = 2.5e-6
foreach k 1 2 3 4 5
  op
  let ibv = $ibk*1e-3/(-vkc#branch)
  set ibk = "$&ibv"
  alter ikb dc = $ibk
end
op
let ic90 = 0.9*vkc#branch
let vkc_v = v(kc)
set vkc_v = "$&vkc_v"
set ic90 = "$&ic90"
set vlo = 0.05
set vhi = "$&vkc_v"
foreach k 1 2 3 4 5 6 7 8 9 10
  let vmid = ($vlo + $vhi)/2
  set vmid = "$&vmid"
  alter vkc dc = $vmid
  op
  if vkc#branch > $ic90
    set vlo = $vmid
  else
    set vhi = $vmid
  end
end
let vknee_v = ($vlo + $vhi)/2
print vknee_v
.endc
.end
