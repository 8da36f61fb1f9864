* sp: small-signal bench of bight-relay, differential and common mode
.param code = 16
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.include cells/bight_relay.spice

* the amplifier, four 50 ohm ports
XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref t4 t3 t2 t1 t0 0 bight_relay
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
IREF vddb iref 10u
VT4 t4 0 {vdd*b4}
VT3 t3 0 {vdd*b3}
VT2 t2 0 {vdd*b2}
VT1 t1 0 {vdd*b1}
VT0 t0 0 {vdd*b0}
vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

* the core alone with its leads, no matching: ports 5-8 on bases and collectors
* own supplies, so VCC and VDDB carry the amplifier's current only
XQCORE qb_p qb_n qc_p qc_n qe_p qe_n qvb_p qvb_n qvddb qiref t4 t3 t2 t1 t0 0 pa_core
XQLEAD qe_p qe_n 0 pa_leads
VQCC  qvcc  0 {vdd}
VQDDB qvddb 0 {vddb}
IQREF qvddb qiref 10u
* ideal bias feed: 1 uH chokes (6 kohm at 1 GHz), 100 pF blocks
LQBP qvb_p qb_p 1u
LQBN qvb_n qb_n 1u
LQCP qvcc  qc_p 1u
LQCN qvcc  qc_n 1u
CQBP q5 qb_p 100p
CQBN q6 qb_n 100p
CQCP q7 qc_p 100p
CQCN q8 qc_n 100p
vp5 q5 0 dc 0 ac 1 portnum 5 z0 50
vp6 q6 0 dc 0 ac 1 portnum 6 z0 50
vp7 q7 0 dc 0 ac 1 portnum 7 z0 50
vp8 q8 0 dc 0 ac 1 portnum 8 z0 50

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
* core alone: pairs (5,6) bases, (7,8) collectors, differential
let q11 = (S_5_5 - S_5_6 - S_6_5 + S_6_6)/2
let q12 = (S_5_7 - S_5_8 - S_6_7 + S_6_8)/2
let q21 = (S_7_5 - S_7_6 - S_8_5 + S_8_6)/2
let q22 = (S_7_7 - S_7_8 - S_8_7 + S_8_8)/2
* Rollett K and Delta
let dd = d11*d22 - d12*d21
let kd = (1 - mag(d11)^2 - mag(d22)^2 + mag(dd)^2)/(2*mag(d12*d21) + 1e-30)
let dc = c11*c22 - c12*c21
let kc = (1 - mag(c11)^2 - mag(c22)^2 + mag(dc)^2)/(2*mag(c12*c21) + 1e-30)
let dq = q11*q22 - q12*q21
let kq = (1 - mag(q11)^2 - mag(q22)^2 + mag(dq)^2)/(2*mag(q12*q21) + 1e-30)
let w_kd = vecmin(kd)
let w_dd = vecmax(mag(dd))
let w_kc = vecmin(kc)
let w_dc = vecmax(mag(dc))
* the core from 10 GHz (point 18) up
let kq10 = kq[18,118]
let k_min_core = vecmin(kq10)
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

* figures: both sweeps for K and Delta
let s21_db = {$wide}.s21_db
let s11_max_db = vecmax(db(d11))
let s22_db = {$wide}.s22_db
let k_min_dm = min({$wide}.w_kd, vecmin(kd))
let delta_max_dm = max({$wide}.w_dd, vecmax(mag(dd)))
let k_min_cm = min({$wide}.w_kc, vecmin(kc))
let delta_max_cm = max({$wide}.w_dc, vecmax(mag(dc)))
let s21_cm_db = {$wide}.s21_cm_db
let k_min_core = {$wide}.k_min_core
* a figure that is not a number stops the deck
let bad = 0
foreach f s21_db s11_max_db s22_db k_min_dm delta_max_dm k_min_cm delta_max_cm s21_cm_db k_min_core
  if $f <> $f
    echo "sp: error: $f is not a number"
    let bad = 1
  end
end
if bad
  quit 1
end
print s21_db s11_max_db s22_db k_min_dm delta_max_dm k_min_cm delta_max_cm s21_cm_db k_min_core
.endc
.end
