p1db bench: 30 GHz compression staircase of bight-relay
.param code = 16
.param rfon = 1
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.include cells/bight_relay.spice

XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
IREF vddb iref 10u
VEN  en   0 {vdd}   $ EN high: the amplifier on
VT4  t4 0 {vdd*b4}
VT3  t3 0 {vdd*b3}
VT2  t2 0 {vdd*b2}
VT1  t1 0 {vdd*b1}
VT0  t0 0 {vdd*b0}

* staircase schedule, dBm available from the 100 ohm source
.param f0 = 30e9
.param dwell = 24n           $ two loop time constants: about 12 ns under drive (rth cth 4.9 ns at Nx 1)
.param dwellc = {1.5*dwell}  $ the first level, and the upper ones entered by a 1 dB step (the first fine one too)
.param dwell0 = {dwellc}     $ the first level alone: it starts from the operating point
* fine window centre: the estimated P1dB drive
.param pin_fine = -10
.param ncoarse = 11          $ 1 dB levels below the window
.param nlow = 7              $ coarse levels after the first that dwell one dwell: their step moves the junction least
.param nfine = 13            $ 0.25 dB levels over +-1.5 dB
.param cstep = 1
.param fstep = 0.25
.param odb = 6               $ overdrive above the window centre
.param nod = 2.5             $ dwells of the overdrive level: its step is the largest
.param ppp = 64              $ points a period, the step limit: 32 read the gain 0.025 dB low
.param strict = 1            $ 0: estimate run, settling reported, not enforced
.param odonly = 0            $ 1: the overdrive level alone, after two warm-up levels at pin_fine (the P1dB drive)
.param probes = 1            $ 1: the schematic's devices are there to probe (junction rise, followers); 0: an extraction or a stand-in
.param nwin = 30             $ RF periods a window (1 ns)
.param tsep = {dwell/2}      $ settling windows one time constant apart
.param tol_ie = 6u           $ settling tolerances, outside the core: a side's emitter current on the coarse levels (1 K of junction rise moves it 128 to 151 uA at typ: 0.047 K at most),
.param tol_ie_fine = 4u      $ on the fine levels (81 to 138 uA a K at typ: 0.049 K at most),
.param tol_ie_od = 20u       $ on the overdrive level (13 to 30 uA a K, and a wander of some uA that is not heat),
.param tol_ib = 2u           $ a side's base current at its base bus lead (0.6 mV in the side's feed),
.param tol_vb = 0.5m         $ VB_P and VB_N
.param tol_tk = 0.05         $ a pair device's junction rise (K): with probes, printed against the others, not enforced
.param nlev = {ncoarse + nfine + 1}
* level boundaries: the first level, the low coarse ones, the upper coarse ones and the first fine
.param tend0 = {dwell0}
.param tendlo = {tend0 + nlow*dwell}
.param tendup = {tendlo + (ncoarse - nlow)*dwellc}
.param hw = {(nfine - 1)*fstep/2}
.func levt(t) {t < tend0 ? 0 : (t < tendlo ? 1 + floor((t - tend0)/dwell) : (t < tendup ? nlow + 1 + floor((t - tendlo)/dwellc) : ncoarse + 1 + floor((t - tendup)/dwell)))}
.func lev(k) {k < ncoarse ? pin_fine - hw - (ncoarse - k)*cstep : (k < ncoarse + nfine ? pin_fine - hw + (k - ncoarse)*fstep : pin_fine + odb)}
.csparam f0 = {f0}
.csparam dwell = {dwell}
.csparam dwellc = {dwellc}
.csparam ncoarse = {ncoarse}
.csparam nlow = {nlow}
.csparam tend0 = {tend0}
.csparam tendlo = {tendlo}
.csparam tendup = {tendup}
.csparam nfine = {nfine}
.csparam nlev = {nlev}
.csparam strict = {strict}
.csparam odonly = {odonly}
.csparam probes = {probes}
.csparam nwin = {nwin}
.csparam tsep = {tsep}
.csparam tol_ie = {tol_ie}
.csparam tol_ie_fine = {tol_ie_fine}
.csparam tol_ie_od = {tol_ie_od}
.csparam tol_ib = {tol_ib}
.csparam tol_vb = {tol_vb}
.csparam tol_tk = {tol_tk}
.csparam vcc_v = {vdd}
.csparam vddb_v = {vddb}
.csparam rfon = {rfon}
.csparam odb_v = {odb}
.csparam nod = {nod}
.csparam ppp = {ppp}

* drive: 50 ohm a pin, antiphase; EMF amplitude sqrt(8 R P), 0 V at rfon = 0
BSP esp0 0 V = {rfon} * 0.5 * sqrt(0.8 * pow(10, lev(levt(time))/10)) * sin(2*pi*f0*time)
* small-signal estimate of the window: ac 1 on each pin, antiphase
VAC esp esp0 dc 0 ac 1
ESN esn 0 esp 0 -1
RSP esp rfin_p 50
RSN esn rfin_n 50
* load: 50 ohm a pin
RLP rfout_p 0 50
RLN rfout_n 0 50

.control
set num_threads=1
* probes: the core's collector and emitter pins, VB, the supplies, emitter straps, base bus leads and the junctions' base paths
save v(esp) v(esn) v(rfout_p) v(rfout_n)
save v(xdut.c_p) v(xdut.e_p) v(xdut.c_n) v(xdut.e_n) v(xdut.vb_p) v(xdut.vb_n)
save i(vcc) i(vddb) l.xdut.xlead.lsp#branch l.xdut.xlead.lsn#branch l.xdut.xlead.lbp#branch l.xdut.xlead.lbn#branch
save l.xdut.xlead.xpath.lnbp#branch l.xdut.xlead.xpath.lnbn#branch
* schematic only: a pair unit's junction rise, the followers' channel currents
if probes > 0
  save v(xdut.xcore.xpair.xqp1.t) v(xdut.xcore.xpair.xqn1.t)
  save @n.xdut.xcore.xbias.xmfp.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xmfn.nsg13_hv_nmos[ids]
end

* one continuous staircase
let tper = 1/f0
let tstep = tper/ppp
let twin = nwin*tper
let tlast = tendup + (nfine - 1 + nod)*dwell
let tstop = tlast + 2*tstep
let short = 0
if dwell < tsep + twin + tper
  let short = 1
end
if short = 1
  echo "p1db error: a level is shorter than its two settling windows"
  quit 1
end
let badlow = 0
if nlow < 0
  let badlow = 1
end
if nlow > ncoarse - 1
  let badlow = 1
end
if badlow = 1
  echo "p1db error: nlow must lie between 0 and ncoarse - 1"
  quit 1
end
tran $&tstep $&tstop 0 $&tstep
let points = length(time)
let tend = time[points - 1]
let done = 0
if tend > tlast
  let done = 1
end
if done = 0
  echo "p1db error: the transient stopped before the last level ended"
  quit 1
end
print points

* waveforms at the simulator's own points
let w1 = 2*pi*f0
let ed = v(esp) - v(esn)
let vo = v(rfout_p) - v(rfout_n)
let vcep = v(xdut.c_p) - v(xdut.e_p)
let vcen = v(xdut.c_n) - v(xdut.e_n)
let vb_p = v(xdut.vb_p)
let vb_n = v(xdut.vb_n)
let ie_p = l.xdut.xlead.lsp#branch
let ie_n = l.xdut.xlead.lsn#branch
let ib_p = l.xdut.xlead.lbp#branch - l.xdut.xlead.xpath.lnbp#branch
let ib_n = l.xdut.xlead.lbn#branch - l.xdut.xlead.xpath.lnbn#branch
let idd = -i(vcc)
let iddb = -i(vddb)
let pdc = vcc_v*idd + vddb_v*iddb
set dcq = ( ie_p ie_n ib_p ib_n vb_p vb_n idd iddb pdc )
if probes > 0
  let tk_p = v(xdut.xcore.xpair.xqp1.t)
  let tk_n = v(xdut.xcore.xpair.xqn1.t)
  let ifp = @n.xdut.xcore.xbias.xmfp.nsg13_hv_nmos[ids]
  let ifn = @n.xdut.xcore.xbias.xmfn.nsg13_hv_nmos[ids]
  set dcq = ( $dcq tk_p tk_n )
end

* running integrals: a window's mean is read at its exact ends, whatever the points
let c_ec = integ(ed*cos(w1*time))
let c_es = integ(ed*sin(w1*time))
let c_oc = integ(vo*cos(w1*time))
let c_os = integ(vo*sin(w1*time))
let c_oc3 = integ(vo*cos(3*w1*time))
let c_os3 = integ(vo*sin(3*w1*time))
foreach q $dcq
  let c_$q = integ($q)
end

* per level: last window, and one tsep earlier
let lv_pin = vector(nlev)
let lv_pout = vector(nlev)
let lv_gain = vector(nlev)
let lv_phase = vector(nlev)
let lv_h3 = vector(nlev)
let lv_vce = vector(nlev)
let lv_pdc = vector(nlev)
let lv_idd = vector(nlev)
let lv_vb = vector(nlev)
let lv_vbn = vector(nlev)
let lv_ibp = vector(nlev)
let lv_ibn = vector(nlev)
let lv_iddb = vector(nlev)
let lv_rie = vector(nlev)
let lv_rib = vector(nlev)
let lv_rvb = vector(nlev)
let lv_rtk = vector(nlev)
let lv_ifol = vector(nlev)
let lv_res = vector(nlev)
let res_max = 0
let tolv = vector(6)
let tolv[0] = tol_ie
let tolv[1] = tol_ie
let tolv[2] = tol_ib
let tolv[3] = tol_ib
let tolv[4] = tol_vb
let tolv[5] = tol_vb
let res_lev = -1
let span_err = 0
let k = 0
while k < nlev
  * windows: exactly nwin periods ending at te and tsep earlier
  let te = tend0 - tstep/2
  if k > 0
    let te = tend0 + k*dwell - tstep/2
  end
  if k > nlow
    let te = tendlo + (k - nlow)*dwellc - tstep/2
  end
  if k > ncoarse
    let te = tendup + (k - ncoarse)*dwell - tstep/2
  end
  if k = nlev - 1
    let te = tlast - tstep/2
  end
  * each end: the point before it and the fraction of the step to it
  let i1 = floor(points*mean(time lt te) + 0.5)
  let i0 = floor(points*mean(time lt (te - twin)) + 0.5)
  let ia1 = floor(points*mean(time lt (te - tsep)) + 0.5)
  let ia0 = floor(points*mean(time lt (te - tsep - twin)) + 0.5)
  let k1 = i1 - 1
  let g1 = (te - time[k1])/(time[k1+1] - time[k1])
  let k0 = i0 - 1
  let g0 = (te - twin - time[k0])/(time[k0+1] - time[k0])
  let k3 = ia1 - 1
  let g3 = (te - tsep - time[k3])/(time[k3+1] - time[k3])
  let k2 = ia0 - 1
  let g2 = (te - tsep - twin - time[k2])/(time[k2+1] - time[k2])
  let x_span = abs(time[i1] - time[i0] - twin)/tstep
  if x_span > span_err
    let span_err = x_span
  end
  * Fourier of the last window
  foreach q ec es oc os oc3 os3
    let cq = c_$q
    let w_$q = (cq[k1] + g1*(cq[k1+1] - cq[k1]) - cq[k0] - g0*(cq[k0+1] - cq[k0]))/twin
  end
  let e1 = 2*w_ec - j(2*w_es)
  let o1 = 2*w_oc - j(2*w_os)
  let o3 = 2*w_oc3 - j(2*w_os3)
  if k = 0
    let rat0 = o1/e1
  end
  let x_pin = 10*log10(mag(e1)*mag(e1)/800/1m)
  let x_gain = 10*log10(mag(o1)*mag(o1)/200/1m) - x_pin
  let x_phase = 180/pi*ph(o1/e1/rat0)
  let x_h3 = 20*log10(mag(o3)/mag(o1))
  let lv_pin[k] = x_pin
  let lv_gain[k] = x_gain
  let lv_phase[k] = x_phase
  let lv_h3[k] = x_h3
  let vcx = vecmax(vcep[i0,i1-1])
  let vcy = vecmax(vcen[i0,i1-1])
  let x_vce = (vcx + vcy + abs(vcx - vcy))/2
  let lv_vce[k] = x_vce
  * DC means of both windows
  foreach q $dcq
    let cq = c_$q
    let w_$q = (cq[k1] + g1*(cq[k1+1] - cq[k1]) - cq[k0] - g0*(cq[k0+1] - cq[k0]))/twin
    let p_$q = (cq[k3] + g3*(cq[k3+1] - cq[k3]) - cq[k2] - g2*(cq[k2+1] - cq[k2]))/twin
  end
  let lv_pdc[k] = w_pdc
  let x_idd = 1e3*w_idd
  let lv_idd[k] = w_idd
  let lv_vb[k] = w_vb_p
  let lv_vbn[k] = w_vb_n
  let lv_ibp[k] = w_ib_p
  let lv_ibn[k] = w_ib_n
  let lv_iddb[k] = w_iddb
  * settling on DC quantities outside the core, window against window
  let dq = vector(6)
  let dq[0] = abs(w_ie_p - p_ie_p)
  let dq[1] = abs(w_ie_n - p_ie_n)
  let dq[2] = abs(w_ib_p - p_ib_p)
  let dq[3] = abs(w_ib_n - p_ib_n)
  let dq[4] = abs(w_vb_p - p_vb_p)
  let dq[5] = abs(w_vb_n - p_vb_n)
  let dt = 0*vector(2)
  if probes > 0
    let lv_ifol[k] = vecmin(ifp[i0,i1-1])
    let x_ifn = vecmin(ifn[i0,i1-1])
    if x_ifn < lv_ifol[k]
      let lv_ifol[k] = x_ifn
    end
    let dt[0] = abs(w_tk_p - p_tk_p)
    let dt[1] = abs(w_tk_n - p_tk_n)
  end
  let lv_rie[k] = vecmax(dq[0,1])
  let lv_rib[k] = vecmax(dq[2,3])
  let lv_rvb[k] = vecmax(dq[4,5])
  let lv_rtk[k] = vecmax(dt)
  * the emitter current's tolerance for the level's kind
  let tolv[0] = tol_ie
  if k >= ncoarse
    let tolv[0] = tol_ie_fine
  end
  if k = nlev - 1
    let tolv[0] = tol_ie_od
  end
  let tolv[1] = tolv[0]
  let r = vecmax(dq/tolv)
  let lv_res[k] = r
  * the first warm-up level of an overdrive-only run starts cold: not judged
  let judged = 1
  if odonly > 0
    if k = 0
      let judged = 0
    end
  end
  if judged > 0
    if r > res_max
      let res_max = r
      let res_lev = k
    end
  end
  let x_rie = 1e6*lv_rie[k]
  let x_rib = 1e6*lv_rib[k]
  let x_rvb = 1e3*lv_rvb[k]
  let x_rtk = lv_rtk[k]
  echo "level $&k pin $&x_pin gain $&x_gain phase $&x_phase h3 $&x_h3 vce $&x_vce idd_ma $&x_idd residue $&r ie_ua $&x_rie ib_ua $&x_rib vb_mv $&x_rvb tk $&x_rtk"
  let k = k + 1
end

* settled levels only
let settled = 0
if res_max < 1
  let settled = 1
end
if settled = 0
  if strict > 0
    echo "p1db error: level $&res_lev has not settled (residue $&res_max of its tolerance)"
    quit 1
  end
end

* overdrive-only run: the overdrive level against the warm-up level at the P1dB drive
if odonly > 0
  let ko = nlev - 1
  let kp = ko - 1
  let od_db = lv_pin[ko] - lv_pin[kp]
  let vce_peak_od_v = lv_vce[ko]
  let ib_od_p_ua = 1e6*lv_ibp[ko]
  let ib_od_n_ua = 1e6*lv_ibn[ko]
  let vb_od_p_mv = 1e3*(lv_vb[ko] - lv_vb[kp])
  let vb_od_n_mv = 1e3*(lv_vbn[ko] - lv_vbn[kp])
  let iddb_od_ua = 1e6*(lv_iddb[ko] - lv_iddb[kp])
  let settle_ratio = res_max
  let levels = nlev
  foreach fig od_db vce_peak_od_v ib_od_p_ua ib_od_n_ua vb_od_p_mv vb_od_n_mv iddb_od_ua settle_ratio
    let finite = 0
    if abs($fig) < 1e30
      let finite = 1
    end
    if finite = 0
      echo "p1db error: $fig is not a number"
      quit 1
    end
  end
  print od_db vce_peak_od_v ib_od_p_ua ib_od_n_ua vb_od_p_mv vb_od_n_mv iddb_od_ua settle_ratio levels
  if probes > 0
    let ifollow_min_ua = 1e6*lv_ifol[ko]
    print ifollow_min_ua
  end
  quit 0
end

* first level 1 dB below the lowest level's gain
let g1 = lv_gain[0] - 1
let kx = 0
let k = 1
while k < nlev
  if kx = 0
    if lv_gain[k] < g1
      let kx = k
    end
  end
  let k = k + 1
end
if kx = 0
  echo "p1db error: the sweep never reaches 1 dB of compression"
  quit 1
end
let ka = kx - 1
let ko = nlev - 1
let window_ok = 0
if ka >= ncoarse
  if kx < ko
    let window_ok = 1
  end
end

* at the P1dB drive, interpolated between the levels around it
let fr = (g1 - lv_gain[ka])/(lv_gain[kx] - lv_gain[ka])
let pin1db_dbm = lv_pin[ka] + fr*(lv_pin[kx] - lv_pin[ka])
let p1db_dbm = pin1db_dbm + g1
let gain_db = lv_gain[0]
let ampm_deg = abs(lv_phase[ka] + fr*(lv_phase[kx] - lv_phase[ka]))
let vce_peak_v = lv_vce[ka] + fr*(lv_vce[kx] - lv_vce[ka])
let h3_dbc = lv_h3[ka] + fr*(lv_h3[kx] - lv_h3[ka])
let idd_p1db_ma = 1e3*(lv_idd[ka] + fr*(lv_idd[kx] - lv_idd[ka]))
let pdc1 = lv_pdc[ka] + fr*(lv_pdc[kx] - lv_pdc[ka])
let pae_pct = 100*(10^((p1db_dbm - 30)/10) - 10^((pin1db_dbm - 30)/10))/pdc1

* overdrive level
let od_db = lv_pin[ko] - pin1db_dbm
let vce_peak_od_v = lv_vce[ko]
* the bias still takes each side's base current: its mean at the base bus lead (+ into the base), VDDB's current from the lowest level
let ib_od_p_ua = 1e6*lv_ibp[ko]
let ib_od_n_ua = 1e6*lv_ibn[ko]
let ib_od_min_ua = ib_od_p_ua
if ib_od_n_ua < ib_od_min_ua
  let ib_od_min_ua = ib_od_n_ua
end
let iddb_od_shift_ua = 1e6*(lv_iddb[ko] - lv_iddb[0])
let vbsp = lv_vb[ko] - lv_vb[0]
let vbsn = lv_vbn[ko] - lv_vbn[0]
let vb_shift_mv = 1e3*vbsp
if abs(vbsn) > abs(vbsp)
  let vb_shift_mv = 1e3*vbsn
end
let od_ok = 0
if abs(od_db - odb_v) < 0.5
  let od_ok = 1
end

* VB at the P1dB drive, from the lowest level
let vbqp = lv_vb[ka] + fr*(lv_vb[kx] - lv_vb[ka]) - lv_vb[0]
let vbqn = lv_vbn[ka] + fr*(lv_vbn[kx] - lv_vbn[ka]) - lv_vbn[0]
let vb_shift_p1db_mv = 1e3*vbqp
let vb_p1db_p_mv = 1e3*vbqp
let vb_p1db_n_mv = 1e3*vbqn
let iddb_p1db_shift_ua = 1e6*(lv_iddb[ka] + fr*(lv_iddb[kx] - lv_iddb[ka]) - lv_iddb[0])
if abs(vbqn) > abs(vbqp)
  let vb_shift_p1db_mv = 1e3*vbqn
end

* schedule and settling
let levels = nlev
let dwell_ns = 1e9*dwell
let settle_ratio = res_max
let settle_level = res_lev
let settle_ie_ua = 1e6*vecmax(lv_rie)
let settle_ib_ua = 1e6*vecmax(lv_rib)
let settle_vb_mv = 1e3*vecmax(lv_rvb)
let span_err_steps = span_err
* schematic only: the followers' least current in overdrive; the junction-rise test against the outside one
if probes > 0
  let ifollow_min_ua = 1e6*lv_ifol[ko]
  let settle_tk = vecmax(lv_rtk)
  let settle_tk_ratio = settle_tk/tol_tk
  * below the overdrive: least ratio of the outside residue to the junction rise's, over the levels where that read 0.1 of its tolerance or more
  let strict_levels = 0
  let strict_min = 1e9
  let k = 0
  while k < nlev - 1
    let x_tk = lv_rtk[k]/tol_tk
    if x_tk >= 0.1
      let strict_levels = strict_levels + 1
      let x_st = lv_res[k]/x_tk
      if x_st < strict_min
        let strict_min = x_st
      end
    end
    let k = k + 1
  end
  * the overdrive level alone
  let settle_tk_od = lv_rtk[nlev - 1]/tol_tk
  let settle_od = lv_res[nlev - 1]
end

* every figure a finite number
foreach fig p1db_dbm pin1db_dbm gain_db ampm_deg vce_peak_v pae_pct h3_dbc idd_p1db_ma vce_peak_od_v ib_od_p_ua ib_od_n_ua ib_od_min_ua iddb_od_shift_ua vb_shift_mv vb_shift_p1db_mv od_db settle_ratio settle_ie_ua settle_ib_ua settle_vb_mv
  let finite = 0
  if abs($fig) < 1e30
    let finite = 1
  end
  if finite = 0
    echo "p1db error: $fig is not a number"
    quit 1
  end
end
print p1db_dbm
print pin1db_dbm
print gain_db
print ampm_deg
print vce_peak_v
print pae_pct
print h3_dbc
print idd_p1db_ma
print vce_peak_od_v
print ib_od_p_ua
print ib_od_n_ua
print ib_od_min_ua
print iddb_od_shift_ua
print vb_shift_mv
print vb_shift_p1db_mv
print vb_p1db_p_mv
print vb_p1db_n_mv
print iddb_p1db_shift_ua
print od_db
print window_ok
print od_ok
print levels
print dwell_ns
print settle_ratio
print settle_level
print settle_ie_ua
print settle_ib_ua
print settle_vb_mv
print span_err_steps
print probes
if probes > 0
  print ifollow_min_ua
  print settle_tk
  print settle_tk_ratio
  print strict_levels
  print strict_min
  print settle_tk_od
  print settle_od
end
.endc
.end
