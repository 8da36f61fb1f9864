pa_dac bench: all 32 codes into the bias stack, figures of the transfer
.include cells/bight_relay.spice

XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay
VCC   vcc 0 {vdd}
VDDB  vddb 0 {vddb}
IREF  vddb iref 10u
VEN   en   0 {vdd}   $ EN high: the amplifier on
VCODE code 0 0
BT4 t4 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BT3 t3 0 V = {vdd} * (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
BT2 t2 0 V = {vdd} * (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
BT1 t1 0 V = {vdd} * (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
BT0 t0 0 V = {vdd} * (floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
RI1 rfin_p  0 50
RI2 rfin_n  0 50
RO1 rfout_p 0 50
RO2 rfout_n 0 50

.control
set num_threads=1
* schematic's devices in the netlist: device currents only then
listing e > dac_devices.txt
set ndev = `grep -ci -e ' : n\.xdut\.xcore\.xdac\.xmpcp\.' -e ' : n\.xdut\.xcore\.xdac\.xmpcn\.' -e ' : n\.xdut\.xcore\.xdac\.xmpop\.' -e ' : n\.xdut\.xcore\.xdac\.xmpon\.' dac_devices.txt`
let schematic_probes = 0
if $ndev = 4
  let schematic_probes = 1
end
print schematic_probes
save vcc#branch vddb#branch v(vddb) v(xdut.xcore.ib)
if schematic_probes > 0
  save @n.xdut.xcore.xdac.xmpcp.nsg13_hv_pmos[ids] @n.xdut.xcore.xdac.xmpcn.nsg13_hv_pmos[ids]
  save @n.xdut.xcore.xdac.xmpcp.nsg13_hv_pmos[vds] @n.xdut.xcore.xdac.xmpcp.nsg13_hv_pmos[vdss]
  save @n.xdut.xcore.xdac.xmpcn.nsg13_hv_pmos[vds] @n.xdut.xcore.xdac.xmpcn.nsg13_hv_pmos[vdss]
  save @n.xdut.xcore.xdac.xmpop.nsg13_hv_pmos[vds] @n.xdut.xcore.xdac.xmpop.nsg13_hv_pmos[vdss]
  save @n.xdut.xcore.xdac.xmpon.nsg13_hv_pmos[vds] @n.xdut.xcore.xdac.xmpon.nsg13_hv_pmos[vdss]
end
dc vcode 0 31 1
let k = vector(32)
* the transfer at the bias pin: VDDB's current is a constant plus terms in IB
* (the DAC's input leg, both outputs, both followers), so its line is the DAC's
let iddb = -vddb#branch
let lb = (iddb[31] - iddb[0]) / 31
let inl_lsb = vecmax(abs(iddb - (iddb[0] + k*lb))) / lb
let sb = iddb[1,31] - iddb[0,30]
let dnl_lsb = vecmax(abs(sb - lb)) / lb
let min_step_lsb = vecmin(sb) / lb
let iddb0_ma = 1e3 * iddb[0]
let iddb31_ma = 1e3 * iddb[31]
let iddb_lsb_ua = 1e6 * lb
* the amplifier's IDD over the codes, against its own line through codes 0 and 31
let idd = -vcc#branch
let li = (idd[31] - idd[0]) / 31
let idd_inl_lsb = vecmax(abs(idd - (idd[0] + k*li))) / li
let idd_lsb_pct = 100 * li / idd[16]
let idd0_ma = 1e3 * idd[0]
let idd16_ma = 1e3 * idd[16]
let idd31_ma = 1e3 * idd[31]
* headroom of the outputs at code 31, VDDB to IB
let vib31_v = v(xdut.xcore.ib)[31]
let dac_vsd_total_v = v(vddb)[31] - vib31_v
print inl_lsb
print dnl_lsb
print min_step_lsb
print iddb0_ma
print iddb31_ma
print iddb_lsb_ua
print idd_inl_lsb
print idd_lsb_pct
print idd0_ma
print idd16_ma
print idd31_ma
print vib31_v
print dac_vsd_total_v
* schematic only: each output's device current, its own line, and the mirrors' headroom
if schematic_probes > 0
  let ip = abs(@n.xdut.xcore.xdac.xmpcp.nsg13_hv_pmos[ids])
  let in = abs(@n.xdut.xcore.xdac.xmpcn.nsg13_hv_pmos[ids])
  let lp = (ip[31] - ip[0]) / 31
  let ln = (in[31] - in[0]) / 31
  let inl_p = vecmax(abs(ip - (ip[0] + k*lp))) / lp
  let inl_n = vecmax(abs(in - (in[0] + k*ln))) / ln
  let sp = ip[1,31] - ip[0,30]
  let sn = in[1,31] - in[0,30]
  let dnl_p = vecmax(abs(sp - lp)) / lp
  let dnl_n = vecmax(abs(sn - ln)) / ln
  let inl_out_lsb = inl_p
  if inl_n > inl_p
    let inl_out_lsb = inl_n
  end
  let dnl_out_lsb = dnl_p
  if dnl_n > dnl_p
    let dnl_out_lsb = dnl_n
  end
  let inl_diff_lsb = inl_lsb - inl_out_lsb
  let dnl_diff_lsb = dnl_lsb - dnl_out_lsb
  let i16 = (ip[16] + in[16]) / 2
  let lsb_pct = 100 * (lp + ln) / 2 / i16
  let range_lo_pct = 100 * ((ip[0] + in[0]) / 2 / i16 - 1)
  let range_hi_pct = 100 * ((ip[31] + in[31]) / 2 / i16 - 1)
  let i16_ua = 1e6 * i16
  let i0_ua = 1e6 * (ip[0] + in[0]) / 2
  let i31_ua = 1e6 * (ip[31] + in[31]) / 2
  let pn_pct = 100 * (ip[16] - in[16]) / i16
  let iddb_per_out = (lb - (lp + ln)) / ((lp + ln) / 2)
  let mcp = @n.xdut.xcore.xdac.xmpcp.nsg13_hv_pmos[vds] - @n.xdut.xcore.xdac.xmpcp.nsg13_hv_pmos[vdss]
  let mcn = @n.xdut.xcore.xdac.xmpcn.nsg13_hv_pmos[vds] - @n.xdut.xcore.xdac.xmpcn.nsg13_hv_pmos[vdss]
  let mmp = @n.xdut.xcore.xdac.xmpop.nsg13_hv_pmos[vds] - @n.xdut.xcore.xdac.xmpop.nsg13_hv_pmos[vdss]
  let mmn = @n.xdut.xcore.xdac.xmpon.nsg13_hv_pmos[vds] - @n.xdut.xcore.xdac.xmpon.nsg13_hv_pmos[vdss]
  let dac_vsd_cascode_v = mcp[31]
  if mcn[31] < dac_vsd_cascode_v
    let dac_vsd_cascode_v = mcn[31]
  end
  let dac_vsd_mirror_v = mmp[31]
  if mmn[31] < dac_vsd_mirror_v
    let dac_vsd_mirror_v = mmn[31]
  end
  let dac_vsd_margin_v = dac_vsd_cascode_v
  if dac_vsd_mirror_v < dac_vsd_margin_v
    let dac_vsd_margin_v = dac_vsd_mirror_v
  end
  print inl_out_lsb
  print dnl_out_lsb
  print inl_diff_lsb
  print dnl_diff_lsb
  print lsb_pct
  print range_lo_pct
  print range_hi_pct
  print i16_ua
  print i0_ua
  print i31_ua
  print pn_pct
  print iddb_per_out
  print dac_vsd_margin_v
  print dac_vsd_cascode_v
  print dac_vsd_mirror_v
end
.endc
.end
