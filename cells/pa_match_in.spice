* pa_match_in: input match of bight-relay
.include cells/ind_q15.spice
.subckt pa_match_in RFIN_P RFIN_N B_P B_N VB_P VB_N GND
* low-frequency port loss
XRTP  RFIN_P GND GND rppd w=1u l=1.6u          $ 480 ohm: abs(Delta) <= 0.9 where the DC block opens; 0.45 dB at 30 GHz
XRTN  RFIN_N GND GND rppd w=1u l=1.6u
* DC blocks, series arm of the match
XCIP  RFIN_P B_P cap_cmim w=22u l=22u          $ 726 fF: with the shunt L, s11 <= -10.49 dB at every corner
XCIN  RFIN_N B_N cap_cmim w=22u l=22u
* shunt L from each base to its VB
XLBP  B_P VB_P ind_q15 L=1000p                 $ nearly a choke: the pin is about 29 ohm in parallel with 44 fF a side (trap, damping R, base), so s11 cannot pass -11.7 dB; the bias enters here
XLBN  B_N VB_N ind_q15 L=1000p
* VB decoupled to a centre tap
XCVP  VB_P CT cap_cmim w=30u l=30u             $ 1.35 pF: S21 within 0.1 dB of an ideal AC ground
XCVN  VB_N CT cap_cmim w=30u l=30u
XRCT  CT GND GND rppd w=10u l=0.5u             $ 20 ohm: common-mode loss, no differential current
.ends pa_match_in
