pa_dac bench: all 32 codes, outputs into 1.8 V, figures of the transfer
* The DAC alone, each output held at 1.8 V (stand-in for the bias stack), IREF an
* ideal 10 uA into the pin, VDDB at {vddb}. The code is a DC sweep of VCODE over the
* counts 0 to 31; B-sources split it into T4..T0 at the 1.2 V logic level {vdd}.
.include cells/pa_dac.spice

VDDB  vddb 0 {vddb}
IREF  vddb iref 10u
VCODE code 0 0
BT4 t4 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BT3 t3 0 V = {vdd} * (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
BT2 t2 0 V = {vdd} * (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
BT1 t1 0 V = {vdd} * (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
BT0 t0 0 V = {vdd} * (floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
VLP   ibp 0 1.8
VLN   ibn 0 1.8
XDAC  iref t4 t3 t2 t1 t0 ibp ibn vddb 0 pa_dac

.control
set num_threads=1
save i(vlp) i(vln) v(t4) v(t0)
dc vcode 0 31 1
let ip = i(vlp)
let in = i(vln)
let n = length(ip)
* per output: LSB from the line through codes 0 and 31, INL against it, DNL of each step
let lp = (ip[31] - ip[0]) / 31
let ln = (in[31] - in[0]) / 31
let k = vector(32)
let inl_p = vecmax(abs(ip - (ip[0] + k*lp))) / lp
let inl_n = vecmax(abs(in - (in[0] + k*ln))) / ln
let sp = ip[1,31] - ip[0,30]
let sn = in[1,31] - in[0,30]
let dnl_p = vecmax(abs(sp - lp)) / lp
let dnl_n = vecmax(abs(sn - ln)) / ln
let i16 = (ip[16] + in[16]) / 2
let lsb_pct = 100 * (lp + ln) / 2 / i16
let range_lo_pct = 100 * ((ip[0] + in[0]) / 2 / i16 - 1)
let range_hi_pct = 100 * ((ip[31] + in[31]) / 2 / i16 - 1)
let inl_lsb = vecmax(inl_p) 
if inl_n > inl_p
  let inl_lsb = inl_n
end
let dnl_lsb = dnl_p
if dnl_n > dnl_p
  let dnl_lsb = dnl_n
end
let min_step_lsb = vecmin(sp) / lp
if vecmin(sn) / ln < min_step_lsb
  let min_step_lsb = vecmin(sn) / ln
end
let i16_ua = 1e6 * i16
let i0_ua = 1e6 * (ip[0] + in[0]) / 2
let i31_ua = 1e6 * (ip[31] + in[31]) / 2
let pn_pct = 100 * (ip[16] - in[16]) / i16
print lsb_pct
print range_lo_pct
print range_hi_pct
print inl_lsb
print dnl_lsb
print min_step_lsb
print i16_ua
print i0_ua
print i31_ua
print pn_pct
.endc
.end
