* pa_core: power pair, shared bias and trim DAC
.include cells/pa_pair.spice
.include cells/pa_bias.spice
.include cells/pa_dac.spice
.include cells/pa_mute.spice
.subckt pa_core B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N VB_P VB_N VDDB IREF EN ENB T4 T3 T2 T1 T0 GND
XPAIR B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N GND pa_pair
* both DAC outputs feed the one replica stack
XDAC  IREF T4 T3 T2 T1 T0 IB IB VDDB ENB IBG GND pa_dac
XBIAS IB VB_P VB_N VDDB EN IBG GND pa_bias
* EN low mutes: NG at once, IB after the delay
XMUTE EN ENB IBG VDDB GND pa_mute
.ends pa_core
