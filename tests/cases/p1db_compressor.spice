* p1db_compressor: known-answer stand-in for bight_relay
* Differential input x = v(RFIN_P) - v(RFIN_N) across 50 ohm a pin, its quadrature
* xq = -ddt(x)/w0 (X sin wt for x = X cos wt), and an output
*     y = a1 x + a3 x^3 + b3 x^2 xq
* split +-y/2 behind 50 ohm a pin, so the differential output voltage into the
* bench's 100 ohm is y/2. With u = X^2 the fundamental is
*     Y1 = X (a1 + 3/4 a3 u - j 1/4 b3 u),  Y3 = X u (a3 - j b3)/4 ... in magnitude,
* and with the available power u/200 the gain is |a1 + 3/4 a3 u - j b3 u/4|^2 / 4:
* P1dB, AM-PM and H3 in closed form (tests/p1db_known.tcl).
* DC: 10 mA a side from VCC through the emitter straps, 1 mA from VDDB; the probes the
* bench reads (VB_P, VB_N, the pair devices' thermal nodes, the straps) are reproduced
* under the same instance names, all constant.
.subckt p1db_dev c e GND
BT t GND V = 6.8             $ junction rise, instant
RT t GND 1k
.ends p1db_dev
.subckt p1db_pair C_P C_N E_P E_N GND
XQP1 C_P E_P GND p1db_dev
XQN1 C_N E_N GND p1db_dev
.ends p1db_pair
.subckt p1db_core C_P C_N E_P E_N GND
XPAIR C_P C_N E_P E_N GND p1db_pair
.ends p1db_core
.subckt p1db_leads E_P E_N GND
LSP E_P GND 5p
LSN E_N GND 5p
.ends p1db_leads

.subckt bight_relay RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDDB IREF T4 T3 T2 T1 T0 GND
.param a1 = 6.324555320      $ 10 dB small-signal gain
.param a3 = -9.4               $ compression
.param b3 = 19.7               $ AM-PM
* input: 50 ohm a pin
RIP RFIN_P GND 50
RIN RFIN_N GND 50
BX xd GND V = v(RFIN_P) - v(RFIN_N)
RX xd GND 1k
EXC xc GND xd GND 1
CXQ xc xs 1p
VXS xs GND 0
BXQ xq GND V = -i(VXS)/(1p*2*pi*30e9)
RXQ xq GND 1k
* output: +-y/2 behind 50 ohm a pin
BY y GND V = {a1}*v(xd) + {a3}*v(xd)*v(xd)*v(xd) + {b3}*v(xd)*v(xd)*v(xq)
RY y GND 1k
BOP op GND V = 0.5*v(y)
BON on GND V = -0.5*v(y)
ROP op RFOUT_P 50
RON on RFOUT_N 50
* collector nodes: VCC plus twice the pin voltage
BCP C_P GND V = v(VCC) + 2*v(RFOUT_P)
BCN C_N GND V = v(VCC) + 2*v(RFOUT_N)
* DC draw: 10 mA a side through the straps, 1 mA from VDDB, IREF to ground
IEP VCC E_P 10m
IEN VCC E_N 10m
IDB VDDB GND 1m
RREF IREF GND 10k
* bias nodes
EVBP VB_P GND VDDB GND 0.25
EVBN VB_N GND VDDB GND 0.25
XCORE C_P C_N E_P E_N GND p1db_core
XLEAD E_P E_N GND p1db_leads
.ends bight_relay
