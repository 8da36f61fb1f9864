* pa_decap: damped VCC decoupling
.subckt pa_decap VCC GND
* lead, VCC pin to the array: TopMetal1 strap over a Metal5 ground, 100 um x 30 um, 1.34 um apart
* L = mu0 h l / w = 1.257e-6 x 1.34u x 100u / 30u; R = (0.018 + 0.088 ohm/sq) x l / w
LDL  VCC  DL1  5.6p                    $ the array's own grid adds 0.14 pH: taps see a third of each half, halves in parallel
RDL  DL1  DL2  0.35
* damping, in series with the whole array
XRDD DL2  DT   GND rsil w=20u l=1.6u    $ 1.0 ohm: delta_cm within 0.03 of a stiff supply's for any supply lead of 0 to 5 nH
* array: 16 cap_cmim 30 um x 30 um, 4 x 4 at a 34 um pitch, tops on TopMetal1, bottoms on Metal5 to the ground plane
XC1  DT GND cap_cmim w=30u l=30u        $ 1.35 pF a unit, 21.7 pF in all: twice the 10 pF that the common mode needs with this damping
XC2  DT GND cap_cmim w=30u l=30u
XC3  DT GND cap_cmim w=30u l=30u
XC4  DT GND cap_cmim w=30u l=30u
XC5  DT GND cap_cmim w=30u l=30u
XC6  DT GND cap_cmim w=30u l=30u
XC7  DT GND cap_cmim w=30u l=30u
XC8  DT GND cap_cmim w=30u l=30u
XC9  DT GND cap_cmim w=30u l=30u
XC10 DT GND cap_cmim w=30u l=30u
XC11 DT GND cap_cmim w=30u l=30u
XC12 DT GND cap_cmim w=30u l=30u
XC13 DT GND cap_cmim w=30u l=30u
XC14 DT GND cap_cmim w=30u l=30u
XC15 DT GND cap_cmim w=30u l=30u
XC16 DT GND cap_cmim w=30u l=30u
.ends pa_decap
