* bight_relay: 30 GHz differential class-A PA
.include cells/pa_core.spice
.include cells/pa_trap.spice
.include cells/pa_match_in.spice
.include cells/pa_match_out.spice
.include cells/pa_leads.spice
.include cells/pa_decap.spice
.subckt bight_relay RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDDB IREF EN T4 T3 T2 T1 T0 GND lscale=1
XMIN  RFIN_P RFIN_N BO_P BO_N VB_P VB_N GND pa_match_in
XTRAP BO_P BO_N GND pa_trap
XLEAD BO_P BO_N CO_P CO_N B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N GND pa_leads lscale={lscale}
XCORE B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N VB_P VB_N VDDB IREF EN ENB T4 T3 T2 T1 T0 GND pa_core
XMOUT CO_P CO_N RFOUT_P RFOUT_N VCC ENB GND pa_match_out
XDEC  VCC GND pa_decap
.ends bight_relay
