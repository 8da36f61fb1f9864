* sp_nolscale: the resistive network, its amplifier without lscale
* the decks pass lscale to bight_relay, so every run must stop
.subckt bight_relay RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDDB IREF EN T4 T3 T2 T1 T0 GND
RSP RFIN_P RFOUT_P 10
RSN RFIN_N RFOUT_N 10
RX  RFOUT_P RFOUT_N 200
RV  VCC GND 1k
RB  VDDB GND 1k
RI  IREF GND 1k
RME EN GND 1meg
R4  T4 GND 1k
R3  T3 GND 1k
R2  T2 GND 1k
R1  T1 GND 1k
R0  T0 GND 1k
.ends bight_relay
* the same network between bases and collectors, so the core's K is 1.200 too
.subckt pa_core B_P B_N C_P C_N E_P E_N NC_P1 NC_N1 NC_P2 NC_N2 VB_P VB_N VDDB IREF EN ENB T4 T3 T2 T1 T0 GND
RSP B_P C_P 10
RSN B_N C_N 10
RX  C_P C_N 200
RVP VB_P GND 1k
RVN VB_N GND 1k
REP E_P GND 1k
REN E_N GND 1k
RP1 NC_P1 GND 1k
RN1 NC_N1 GND 1k
RP2 NC_P2 GND 1k
RN2 NC_N2 GND 1k
RB  VDDB GND 1k
RI  IREF GND 1k
RME EN GND 1meg
R4  T4 GND 1k
R3  T3 GND 1k
R2  T2 GND 1k
R1  T1 GND 1k
R0  T0 GND 1k
.ends pa_core
.subckt pa_leads BO_P BO_N CO_P CO_N B_P B_N C_P C_N E_P E_N NC_P1 NC_N1 NC_P2 NC_N2 GND lscale=1
* the pins straight through to the core
RBP BO_P B_P 1m
RBN BO_N B_N 1m
RCP CO_P C_P 1m
RCN CO_N C_N 1m
RLP E_P GND 1
RLN E_N GND 1
* no cap paths: the caps' plates tied off
RP1 NC_P1 GND 1k
RN1 NC_N1 GND 1k
RP2 NC_P2 GND 1k
RN2 NC_N2 GND 1k
.ends pa_leads
* no trap: an open across the bases
.subckt pa_trap B_P B_N GND
RTP B_P GND 1e12
RTN B_N GND 1e12
.ends pa_trap
