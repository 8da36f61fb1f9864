* sp: small-signal bench of bight-relay, differential and common mode
.param code = 16
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
* every drawn L of the leads: 1 as drawn, 0.5 and 2 for k_drawn_l
.param lscale = 1
* EN: 1 on, 0 muted (mute_iso_db)
.param enable = 1
.include cells/bight_relay.spice

* the amplifier, four 50 ohm ports
XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay lscale={lscale}
* supply through its lead: stiff here, stepped over 0.03 to 5 nH below
VCC  vsup 0 {vdd}
LSUP vsup vcc 1e-15
VDDB vddb 0 {vddb}
IREF vddb iref 10u
VEN  en   0 {vdd*enable}
VT4 t4 0 {vdd*b4}
VT3 t3 0 {vdd*b3}
VT2 t2 0 {vdd*b2}
VT1 t1 0 {vdd*b1}
VT0 t0 0 {vdd*b0}
vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1

* 1-60 GHz, 0.5 GHz steps, 30 GHz at index 58
sp lin 119 1e9 60e9
set wide = $curplot
if length(frequency) <> 119
  echo "sp: error: wide sweep has the wrong number of points"
  quit 1
end
if abs(frequency[0] - 1e9) + abs(frequency[58] - 30e9) + abs(frequency[118] - 60e9) > 1
  echo "sp: error: wide sweep is not 1, 30, 60 GHz at points 0, 58, 118"
  quit 1
end
* mixed mode: pairs (1,2) in, (3,4) out; dd with - signs, cc with +
let d11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let d12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let d21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let d22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let c11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
let c12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
let c21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
let c22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
* Rollett K and Delta
let dd = d11*d22 - d12*d21
let kd = (1 - mag(d11)^2 - mag(d22)^2 + mag(dd)^2)/(2*mag(d12*d21) + 1e-30)
let dc = c11*c22 - c12*c21
let kc = (1 - mag(c11)^2 - mag(c22)^2 + mag(dc)^2)/(2*mag(c12*c21) + 1e-30)
let w_kd = vecmin(kd)
let w_dd = vecmax(mag(dd))
let w_kc = vecmin(kc)
let w_dc = vecmax(mag(dc))
let s21_db = db(d21[58])
let s22_db = db(d22[58])
let s21_cm_db = db(c21[58])

* 28.5-31.5 GHz, 50 MHz steps, 30 GHz at index 30
sp lin 61 28.5e9 31.5e9
if length(frequency) <> 61
  echo "sp: error: band sweep has the wrong number of points"
  quit 1
end
if abs(frequency[0] - 28.5e9) + abs(frequency[30] - 30e9) + abs(frequency[60] - 31.5e9) > 1
  echo "sp: error: band sweep is not 28.5, 30, 31.5 GHz at points 0, 30, 60"
  quit 1
end
let d11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let d12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let d21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let d22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let c11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
let c12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
let c21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
let c22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
let dd = d11*d22 - d12*d21
let kd = (1 - mag(d11)^2 - mag(d22)^2 + mag(dd)^2)/(2*mag(d12*d21) + 1e-30)
let dc = c11*c22 - c12*c21
let kc = (1 - mag(c11)^2 - mag(c22)^2 + mag(dc)^2)/(2*mag(c12*c21) + 1e-30)

* K and Delta: both sweeps, stiff supply
let kdw = min({$wide}.w_kd, vecmin(kd))
let ddw = max({$wide}.w_dd, vecmax(mag(dd)))
let kcw = min({$wide}.w_kc, vecmin(kc))
let dcw = max({$wide}.w_dc, vecmax(mag(dc)))
set kdw = $&kdw
set ddw = $&ddw
set kcw = $&kcw
set dcw = $&dcw
set band = $curplot

* supply leads: wide sweep each, worst K and Delta kept
foreach lsup 3e-11 1e-10 3e-10 5e-10 1e-9 2e-9 5e-9
  alter lsup = $lsup
  sp lin 119 1e9 60e9
  if length(frequency) <> 119
    echo "sp: error: supply-lead sweep has the wrong number of points"
    quit 1
  end
  let d11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
  let d12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
  let d21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
  let d22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
  let c11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
  let c12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
  let c21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
  let c22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
  let dd = d11*d22 - d12*d21
  let kd = (1 - mag(d11)^2 - mag(d22)^2 + mag(dd)^2)/(2*mag(d12*d21) + 1e-30)
  let dc = c11*c22 - c12*c21
  let kc = (1 - mag(c11)^2 - mag(c22)^2 + mag(dc)^2)/(2*mag(c12*c21) + 1e-30)
  let kdw = min($kdw, vecmin(kd))
  let ddw = max($ddw, vecmax(mag(dd)))
  let kcw = min($kcw, vecmin(kc))
  let dcw = max($dcw, vecmax(mag(dc)))
  set kdw = $&kdw
  set ddw = $&ddw
  set kcw = $&kcw
  set dcw = $&dcw
end
setplot $band

* figures: gain and match at the stiff supply, K and Delta the worst of all
let s21_db = {$wide}.s21_db
let s11_max_db = vecmax(db(d11))
let s22_db = {$wide}.s22_db
let k_min_dm = $kdw
let delta_max_dm = $ddw
let k_min_cm = $kcw
let delta_max_cm = $dcw
let s21_cm_db = {$wide}.s21_cm_db
let s11_cm_db = vecmax(db(c11))
* a figure that is not a number stops the deck
let bad = 0
foreach f s21_db s11_max_db s22_db k_min_dm delta_max_dm k_min_cm delta_max_cm s21_cm_db s11_cm_db
  if $f <> $f
    echo "sp: error: $f is not a number"
    let bad = 1
  end
end
if bad
  quit 1
end
print s21_db s11_max_db s22_db k_min_dm delta_max_dm k_min_cm delta_max_cm s21_cm_db s11_cm_db
.endc
.end
