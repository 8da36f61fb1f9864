* pa_core: power pair, shared bias and trim DAC
* Ports: B_P B_N C_P C_N E_P E_N VB_P VB_N VDDB IREF T4 T3 T2 T1 T0 GND
* The drawn block: until it is drawn, pa_wires holds its estimated wire loads.
.include cells/pa_pair.spice
.include cells/pa_bias.spice
.include cells/pa_dac.spice
.include cells/pa_wires.spice
.subckt pa_core B_P B_N C_P C_N E_P E_N VB_P VB_N VDDB IREF T4 T3 T2 T1 T0 GND
XPAIR BI_P BI_N CI_P CI_N E_P E_N GND pa_pair
* both DAC outputs feed the one replica stack
XDAC  IREF T4 T3 T2 T1 T0 IB IB VDDB GND pa_dac
XBIAS IB VB_P VB_N VDDB GND pa_bias
* estimated wire loads between the pins and the pair
XWIRE B_P B_N C_P C_N BI_P BI_N CI_P CI_N GND pa_wires
.ends pa_core
