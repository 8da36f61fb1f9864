cosim bench: the trim register in Icarus loading, muting and waking bight-relay
.param codea = 5             $ first code, far below the reset code 16
.param codeb = 27            $ second code, far above it
.param tclk = 20n            $ register clock: half of it clears a load (2.5 ns through the bridges) from the windows
.param tedge = 0.1n          $ edges of the register's pins
.param nshift_a = 4          $ first shift edge of code A: one idle edge after the reset ends
.param nwait = 75            $ clocks from a code load to the next shift, 1.5 us: IDD settled within 0.1 % by its windows
.param nwake = 150           $ clocks from a wake to the next shift, 3 us: the wake ends in about 1.5 us (typ)
.param twin = 0.3u           $ IDD window; two of them end each settled stretch
.param tmax = 1n             $ step bound: thermal loop about 12 ns
.include cells/bight_relay.spice

XDUT rfin_p rfin_n rfout_p rfout_n vcc vddb iref en t4 t3 t2 t1 t0 0 bight_relay

* supplies and reference
VCC  vcc  0 {vdd}
VDDB vddb 0 {vddb}
IREF vddb iref 10u

* RF ports terminated
RI1 rfin_p  0 50
RI2 rfin_n  0 50
RO1 rfout_p 0 50
RO2 rfout_n 0 50

* four words, EN then T4..T0: A and B on, M muted with B's code, W B again on
.param bit_a5 = 1
.param bit_a4 = {floor(codea/16) - 2*floor(codea/32)}
.param bit_a3 = {floor(codea/8) - 2*floor(codea/16)}
.param bit_a2 = {floor(codea/4) - 2*floor(codea/8)}
.param bit_a1 = {floor(codea/2) - 2*floor(codea/4)}
.param bit_a0 = {codea - 2*floor(codea/2)}
.param bit_b4 = {floor(codeb/16) - 2*floor(codeb/32)}
.param bit_b3 = {floor(codeb/8) - 2*floor(codeb/16)}
.param bit_b2 = {floor(codeb/4) - 2*floor(codeb/8)}
.param bit_b1 = {floor(codeb/2) - 2*floor(codeb/4)}
.param bit_b0 = {codeb - 2*floor(codeb/2)}

* schedule in clock edges, edge k at k*tclk (names clear of the leads' lb, lc, le)
.param nload_a = {nshift_a + 6}
.param nshift_b = {nload_a + nwake}       $ load A wakes the part from the reset's mute
.param nload_b = {nshift_b + 6}
.param nshift_m = {nload_b + nwait}
.param nload_m = {nshift_m + 6}
.param nshift_w = {nload_m + nwait}
.param nload_w = {nshift_w + 6}
.param tload_a = {nload_a*tclk}
.param tload_b = {nload_b*tclk}
.param tload_m = {nload_m*tclk}
.param tload_w = {nload_w*tclk}
.param tstop = {tload_w + nwake*tclk}
.param tsdi_a = {(nshift_a - 0.5)*tclk}   $ sdi and ld change half a clock before their edge
.param tsdi_b = {(nshift_b - 0.5)*tclk}
.param tsdi_m = {(nshift_m - 0.5)*tclk}
.param tsdi_w = {(nshift_w - 0.5)*tclk}

* register pins: clock, reset after time zero, data EN first, load strobes
VCLK  clk   0 PULSE(0 {vdd} {tclk - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
VRSTN rst_n 0 PWL(0 {vdd} {0.5*tclk} {vdd} {0.5*tclk + tedge} 0 {2.5*tclk} 0 {2.5*tclk + tedge} {vdd})
VSDI  sdi   0 PWL(0 0 {tsdi_a} 0
+ {tsdi_a + tedge} {vdd} {tsdi_a + tclk} {vdd}
+ {tsdi_a + tclk + tedge} {vdd*bit_a4} {tsdi_a + 2*tclk} {vdd*bit_a4}
+ {tsdi_a + 2*tclk + tedge} {vdd*bit_a3} {tsdi_a + 3*tclk} {vdd*bit_a3}
+ {tsdi_a + 3*tclk + tedge} {vdd*bit_a2} {tsdi_a + 4*tclk} {vdd*bit_a2}
+ {tsdi_a + 4*tclk + tedge} {vdd*bit_a1} {tsdi_a + 5*tclk} {vdd*bit_a1}
+ {tsdi_a + 5*tclk + tedge} {vdd*bit_a0} {tsdi_a + 6*tclk} {vdd*bit_a0}
+ {tsdi_a + 6*tclk + tedge} 0 {tsdi_b} 0
+ {tsdi_b + tedge} {vdd} {tsdi_b + tclk} {vdd}
+ {tsdi_b + tclk + tedge} {vdd*bit_b4} {tsdi_b + 2*tclk} {vdd*bit_b4}
+ {tsdi_b + 2*tclk + tedge} {vdd*bit_b3} {tsdi_b + 3*tclk} {vdd*bit_b3}
+ {tsdi_b + 3*tclk + tedge} {vdd*bit_b2} {tsdi_b + 4*tclk} {vdd*bit_b2}
+ {tsdi_b + 4*tclk + tedge} {vdd*bit_b1} {tsdi_b + 5*tclk} {vdd*bit_b1}
+ {tsdi_b + 5*tclk + tedge} {vdd*bit_b0} {tsdi_b + 6*tclk} {vdd*bit_b0}
+ {tsdi_b + 6*tclk + tedge} 0 {tsdi_m + tclk} 0
+ {tsdi_m + tclk + tedge} {vdd*bit_b4} {tsdi_m + 2*tclk} {vdd*bit_b4}
+ {tsdi_m + 2*tclk + tedge} {vdd*bit_b3} {tsdi_m + 3*tclk} {vdd*bit_b3}
+ {tsdi_m + 3*tclk + tedge} {vdd*bit_b2} {tsdi_m + 4*tclk} {vdd*bit_b2}
+ {tsdi_m + 4*tclk + tedge} {vdd*bit_b1} {tsdi_m + 5*tclk} {vdd*bit_b1}
+ {tsdi_m + 5*tclk + tedge} {vdd*bit_b0} {tsdi_m + 6*tclk} {vdd*bit_b0}
+ {tsdi_m + 6*tclk + tedge} 0 {tsdi_w} 0
+ {tsdi_w + tedge} {vdd} {tsdi_w + tclk} {vdd}
+ {tsdi_w + tclk + tedge} {vdd*bit_b4} {tsdi_w + 2*tclk} {vdd*bit_b4}
+ {tsdi_w + 2*tclk + tedge} {vdd*bit_b3} {tsdi_w + 3*tclk} {vdd*bit_b3}
+ {tsdi_w + 3*tclk + tedge} {vdd*bit_b2} {tsdi_w + 4*tclk} {vdd*bit_b2}
+ {tsdi_w + 4*tclk + tedge} {vdd*bit_b1} {tsdi_w + 5*tclk} {vdd*bit_b1}
+ {tsdi_w + 5*tclk + tedge} {vdd*bit_b0} {tsdi_w + 6*tclk} {vdd*bit_b0}
+ {tsdi_w + 6*tclk + tedge} 0)
VLD   ld    0 PWL(0 0 {tload_a - tclk/2} 0
+ {tload_a - tclk/2 + tedge} {vdd} {tload_a + tclk/2} {vdd} {tload_a + tclk/2 + tedge} 0 {tload_b - tclk/2} 0
+ {tload_b - tclk/2 + tedge} {vdd} {tload_b + tclk/2} {vdd} {tload_b + tclk/2 + tedge} 0 {tload_m - tclk/2} 0
+ {tload_m - tclk/2 + tedge} {vdd} {tload_m + tclk/2} {vdd} {tload_m + tclk/2 + tedge} 0 {tload_w - tclk/2} 0
+ {tload_w - tclk/2 + tedge} {vdd} {tload_w + tclk/2} {vdd} {tload_w + tclk/2 + tedge} 0)

* pins to logic at VDD/2
AIN [clk rst_n sdi ld] [dclk drst_n dsdi dld] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* the register: logic/pa_ctrl_cosim.sv by iverilog -g2012, named from the run folder
ACTRL [dclk drst_n dsdi dld] [den dt4 dt3 dt2 dt1 dt0] pa_ctrl_cosim
.model pa_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pa_ctrl_cosim.vvp"]

* EN and the code bits to the core at 0 and VDD
AOUT [den dt4 dt3 dt2 dt1 dt0] [en t4 t3 t2 t1 t0] bit_out
.model bit_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

* times for the control block
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam vth = {vdd/2}
.csparam twin = {twin}
.csparam tload_a = {tload_a}
.csparam tload_b = {tload_b}
.csparam tload_m = {tload_m}
.csparam tload_w = {tload_w}
.csparam tread_r = {2.75*tclk}             $ the reset state: released at 2.5 clocks, before the next edge
.csparam tquiet_a = {2.75*tclk}            $ watched from here to load A: muted at code 16 since the reset
.csparam tquiet_b = {tload_a + tclk/2}     $ and from each load to the next
.csparam tquiet_m = {tload_b + tclk/2}
.csparam tquiet_w = {tload_m + tclk/2}
.csparam tread_a = {(nshift_b - 1)*tclk}   $ code A and its IDD, read before code B shifts
.csparam tread_b = {(nshift_m - 1)*tclk}   $ code B and its IDD, before the mute shifts
.csparam tread_m = {(nshift_w - 1)*tclk}   $ muted, before the wake shifts
.csparam tread_w = {tstop - tclk/2}        $ awake, at the end

.control
set num_threads=1
save vcc#branch v(en) v(t4) v(t3) v(t2) v(t1) v(t0)
tran $&tmax $&tstop 0 $&tmax
* the code and EN the core sees, at VDD/2
let code = 16*(v(t4) gt vth) + 8*(v(t3) gt vth) + 4*(v(t2) gt vth) + 2*(v(t1) gt vth) + (v(t0) gt vth)
let enon = v(en) gt vth
* changes while shifting, before each load
let nlast = length(code) - 1
let nprev = nlast - 1
let cnow = code[1,$&nlast] + 32*enon[1,$&nlast]
let cwas = code[0,$&nprev] + 32*enon[0,$&nprev]
let tnow = time[1,$&nlast]
let shifting = ((tnow gt tquiet_a) * (tnow lt tload_a)) + ((tnow gt tquiet_b) * (tnow lt tload_b))
let shifting = shifting + ((tnow gt tquiet_m) * (tnow lt tload_m)) + ((tnow gt tquiet_w) * (tnow lt tload_w))
let moved = (cnow ne cwas) * shifting
let glitches = mean(moved)*length(moved)
* codes and EN after the reset and after each load
meas tran code_reset find code at=$&tread_r
meas tran en_reset find enon at=$&tread_r
meas tran code_a find code at=$&tread_a
meas tran code_b find code at=$&tread_b
meas tran code_m find code at=$&tread_m
meas tran en_m find enon at=$&tread_m
meas tran code_w find code at=$&tread_w
meas tran en_w find enon at=$&tread_w
* IDD over the last two windows before each shift and at the end
let ta0 = tread_a - 2*twin
let ta1 = tread_a - twin
let tb0 = tread_b - 2*twin
let tb1 = tread_b - twin
let tw0 = tread_w - 2*twin
let tw1 = tread_w - twin
meas tran idd_a1 avg vcc#branch from=$&ta0 to=$&ta1
meas tran idd_a2 avg vcc#branch from=$&ta1 to=$&tread_a
meas tran idd_b1 avg vcc#branch from=$&tb0 to=$&tb1
meas tran idd_b2 avg vcc#branch from=$&tb1 to=$&tread_b
meas tran idd_w1 avg vcc#branch from=$&tw0 to=$&tw1
meas tran idd_w2 avg vcc#branch from=$&tw1 to=$&tread_w
meas tran idd_m find vcc#branch at=$&tread_m
let idd_a_ma = -1000*idd_a2
let idd_b_ma = -1000*idd_b2
let idd_w_ma = -1000*idd_w2
let idd_m_ua = -1e6*idd_m
let settle_a_pct = 100*abs(idd_a2 - idd_a1)/abs(idd_a2)
let settle_b_pct = 100*abs(idd_b2 - idd_b1)/abs(idd_b2)
let settle_w_pct = 100*abs(idd_w2 - idd_w1)/abs(idd_w2)
* wake: from the wake's load edge until IDD stays within 1 % of code B's
let bad = abs(vcc#branch - idd_b2) gt 0.01*abs(idd_b2)
let waking = time gt tload_w
let tbad = vecmax(time*bad*waking)
let wake_us = 1e6*(tbad - tload_w)
print glitches
print code_reset
print en_reset
print code_a
print code_b
print code_m
print en_m
print code_w
print en_w
print idd_a_ma
print idd_b_ma
print idd_w_ma
print idd_m_ua
print settle_a_pct
print settle_b_pct
print settle_w_pct
print wake_us
* the register came out of reset: the co-simulation ran
if abs(code_reset - 16) > 0.1
  echo "cosim: code $&code_reset after the reset, not 16: reset missed or the register did not run"
  quit 3
end
.endc
.end
