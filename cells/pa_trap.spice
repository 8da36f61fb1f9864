* pa_trap: stabilising trap across the bases
.include cells/ind_q15.spice
.subckt pa_trap B_P B_N GND
* series R-L-C from base pin to base pin, outside the drawn core
XRTP B_P TP1 GND rsil w=2u l=2.9u           $ 14.5 ohm a side (10.1 of body at 7 ohm/sq, 2 x 2.25 of heads): damps the core's gain near 10 GHz
XLTP TP1 TP2 ind_q15 L=250p                 $ 0.5 nH with 0.5 pF, resonant at 10 GHz; 42 ohm inductive at 30 GHz
XCT  TP2 TN2 cap_cmim w=18.4u l=18.4u        $ 0.5 pF, one plate a side
XLTN TN2 TN1 ind_q15 L=250p
XRTN TN1 B_N GND rsil w=2u l=2.9u
.ends pa_trap
