* pa_core: power pair, shared bias and trim DAC
.include cells/ind_q15.spice
.include cells/pa_pair.spice
.include cells/pa_bias.spice
.include cells/pa_dac.spice
.include cells/pa_wires.spice
.subckt pa_core B_P B_N C_P C_N E_P E_N VB_P VB_N VDDB IREF T4 T3 T2 T1 T0 GND
XPAIR BI_P BI_N CI_P CI_N E_P E_N GND pa_pair
* stabiliser: series trap across the bases
XRTP BI_P TP1 GND rsil w=2u l=2.9u           $ about 10 ohm a side (7 ohm/sq): damps the core's 24 dB of gain near 10 GHz
XLTP TP1 TP2 ind_q15 L=250p                  $ 0.5 nH with 0.5 pF, resonant at 10 GHz; 42 ohm inductive at 30 GHz
XCT  TP2 TN2 cap_cmim w=18.4u l=18.4u         $ 0.5 pF, one plate a side
XLTN TN2 TN1 ind_q15 L=250p
XRTN TN1 BI_N GND rsil w=2u l=2.9u
* both DAC outputs feed the one replica stack
XDAC  IREF T4 T3 T2 T1 T0 IB IB VDDB GND pa_dac
XBIAS IB VB_P VB_N VDDB GND pa_bias
* estimated wire loads between the pins and the pair
XWIRE B_P B_N C_P C_N BI_P BI_N CI_P CI_N GND pa_wires
.ends pa_core
