* sp_truncated: the resistive network cut off before .ends
.subckt bight_relay RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDDB IREF EN T4 T3 T2 T1 T0 GND lscale=1
RSP RFIN_P RFOUT_P 10
RSN RFIN_N RFOUT_N 10
RX  RFOUT_P RFOUT_N 200
RV  VCC GND 1k
RB  VDDB GND 1k
RI  IREF GND 1k
RME EN GND 1meg
R4  T4 GND 1k
