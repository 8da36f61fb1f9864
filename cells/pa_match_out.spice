* pa_match_out: output match of bight-relay
.include cells/ind_q15.spice
.subckt pa_match_out C_P C_N RFOUT_P RFOUT_N VCC MUTE GND
* collector feed from the centre tap
XLCP  VCT C_P ind_q15 L=100p                   $ resonates the extracted core's collector (the dummies' collector-substrate and the mute switch's off capacitance included), 25 fF tap and 47 fF series arm near 30 GHz; S22 -16.4 dB or less at typ, slow_hot, fast and ssx_hot (118 pH: -9.4 dB at slow_hot)
XLCN  VCT C_N ind_q15 L=100p
* DC blocks, series arm: 50 to 80 ohm
XCOP  C_P RFOUT_P cap_cmim w=10.73u l=10.73u   $ 174 fF; with the feed's loss (352 ohm) 57 ohm, and with the core's own 2.5 mS 50 ohm at the collector
XCON  C_N RFOUT_N cap_cmim w=10.73u l=10.73u
* collector centre tap, damped for common mode
XCYP  C_P Y cap_cmim w=4u l=4u                 $ 25 fF: a lossless shunt C for the differential mode
XCYN  C_N Y cap_cmim w=4u l=4u
XRY   Y GND GND rppd w=10u l=2u                $ 59 ohm: common-mode loss only
* centre-tap choke, damped for common mode
XLCH  VCC VCT ind_q15 L=400p                   $ carries 20 mA, 0.16 ohm
XRCH  VCC VCT GND rppd w=10u l=0.5u            $ 20 ohm: common-mode loss, no differential current
* mute: the collectors shorted together, the residual of the neutralisation shunted
XMSW  C_P MUTE C_N GND sg13_hv_nmos w=80u l=0.45u ng=8   $ VDDB on its gate in mute: about 10 ohm across the collectors, S21 muted -40 to -47 dB; off with EN high (gate near 0 V)
.ends pa_match_out
