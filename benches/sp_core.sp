* sp_core: the core alone, differential K
.param code = 16
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
* every drawn L of the leads: 1 as drawn, 0.5 and 2 for k_drawn_l
.param lscale = 1
.include cells/bight_relay.spice

* core with its trap and leads, ports on the base and collector pins; as XDUT, so the tester's
* quiescent readings (trim.sp's probes) run on this same netlist
.subckt core_leads B_P B_N C_P C_N VB_P VB_N VDDB IREF EN T4 T3 T2 T1 T0 GND lscale=1
XCORE BI_P BI_N CI_P CI_N E_P E_N NB_P NB_N NC_P NC_N VB_P VB_N VDDB IREF EN ENB T4 T3 T2 T1 T0 GND pa_core
XLEAD B_P B_N C_P C_N BI_P BI_N CI_P CI_N E_P E_N NB_P NB_N NC_P NC_N GND pa_leads lscale={lscale}
XTRAP B_P B_N GND pa_trap
.ends core_leads
XDUT b_p b_n c_p c_n vb_p vb_n vddb iref en t4 t3 t2 t1 t0 0 core_leads lscale={lscale}
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
IREF vddb iref 10u
VEN  en   0 {vdd}   $ EN high: the amplifier on
VT4 t4 0 {vdd*b4}
VT3 t3 0 {vdd*b3}
VT2 t2 0 {vdd*b2}
VT1 t1 0 {vdd*b1}
VT0 t0 0 {vdd*b0}
* ideal feeds: 1 uH chokes, 100 pF blocks
LBP vb_p b_p 1u
LBN vb_n b_n 1u
LCP vcc  c_p 1u
LCN vcc  c_n 1u
CBP p1 b_p 100p
CBN p2 b_n 100p
CCP p3 c_p 100p
CCN p4 c_n 100p
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
* 10-60 GHz, 0.5 GHz steps
sp lin 101 10e9 60e9
if length(frequency) <> 101
  echo "sp_core: error: sweep has the wrong number of points"
  quit 1
end
* differential mode
let q11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let q12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let q21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let q22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
* Rollett K and Delta
let dq = q11*q22 - q12*q21
let kq = (1 - mag(q11)^2 - mag(q22)^2 + mag(dq)^2)/(2*mag(q12*q21) + 1e-30)
let k_min_core = vecmin(kq)
let delta_max_core = vecmax(mag(dq))
let msg_core_db = db(mag(q21[40])/mag(q12[40]))
let bad = 0
foreach f k_min_core delta_max_core msg_core_db
  if $f <> $f
    echo "sp_core: error: $f is not a number"
    let bad = 1
  end
end
if bad
  quit 1
end
print k_min_core delta_max_core msg_core_db
.endc
.end
