* p1db compressor: known-answer stand-in for bight_relay
* y = a1 x + a3 x^3 + b3 x^2 xq on the differential input x and its quadrature xq;
* +-y/2 behind 50 ohm a pin. The nets and leads the p1db deck reads sit under bight_relay's names.
.subckt p1db_law RFIN_P RFIN_N OP ON GND
.param a1 = 6.324555320      $ 10 dB small-signal gain: a1^2/4
.param a3 = -9.4             $ compression
.param b3 = 19.7             $ AM-PM
BX xd GND V = v(RFIN_P) - v(RFIN_N)
RX xd GND 1k
* quadrature: first-order all-pass, -90 deg at 30 GHz (no derivative to ring)
RXL xd xl 5.305165   $ 1/(w0 CXL)
CXL xl GND 1p
BXQ xq GND V = 2*v(xl) - v(xd)
RXQ xq GND 1k
BY y GND V = {a1}*v(xd) + {a3}*v(xd)*v(xd)*v(xd) + {b3}*v(xd)*v(xd)*v(xq)
RY y GND 1k
BOP OP GND V = 0.5*v(y)
BON ON GND V = -0.5*v(y)
.ends p1db_law

* DC: 10 mA a side through the straps at code 16, 8 mA a side over the codes
.subckt p1db_dc VCC C_P C_N E_P E_N T4 T3 T2 T1 T0 GND
BIEP VCC E_P I = 10m + 4m*(16*v(T4) + 8*v(T3) + 4*v(T2) + 2*v(T1) + v(T0) - 16*v(VCC))/(31*v(VCC))
BIEN VCC E_N I = 10m + 4m*(16*v(T4) + 8*v(T3) + 4*v(T2) + 2*v(T1) + v(T0) - 16*v(VCC))/(31*v(VCC))
.ends p1db_dc

* the neutralising junctions' base paths: a plate's pin back to its side's feed
.subckt p1db_paths NB_P NB_N DBP DBN
LNBP NB_P DBP 3p
LNBN NB_N DBN 3p
.ends p1db_paths

* base bus and emitter strap leads, outside the core
.subckt p1db_leads VB_P VB_N B_P B_N NB_P NB_N E_P E_N GND
LBP VB_P B_P 11p
LBN VB_N B_N 11p
LSP E_P GND 5p
LSN E_N GND 5p
XPATH NB_P NB_N VB_P VB_N p1db_paths
.ends p1db_leads

.subckt bight_relay RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDDB IREF EN T4 T3 T2 T1 T0 GND
RIP RFIN_P GND 50             $ matched input, 50 ohm a pin
RIN RFIN_N GND 50
XLAW RFIN_P RFIN_N op on GND p1db_law
ROP op RFOUT_P 50             $ 50 ohm source a pin
RON on RFOUT_N 50
* core pins: collectors at VCC plus twice the output pin's voltage, 50 uA into each side's bases
BCP C_P GND V = v(VCC) + 2*v(RFOUT_P)
BCN C_N GND V = v(VCC) + 2*v(RFOUT_N)
IBP B_P GND 40u
IBN B_N GND 40u
* 10 uA more a side through the junctions' path: the side's base current is 50 uA
INBP NB_P GND 10u
INBN NB_N GND 10u
XDC VCC C_P C_N E_P E_N T4 T3 T2 T1 T0 GND p1db_dc
* 1 mA from VDDB
IDB VDDB GND 1m
RREF IREF GND 10k
RME  EN GND 1meg
EVBP VB_P GND VDDB GND 0.25
EVBN VB_N GND VDDB GND 0.25
XLEAD VB_P VB_N B_P B_N NB_P NB_N E_P E_N GND p1db_leads
.ends bight_relay
