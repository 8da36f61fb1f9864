* pa_pair: neutralised npn13G2 power pair
.subckt pa_pair B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N GND
* P side: 20 units
XQP1  C_P B_P E_P GND npn13G2 Nx=1  $ separate units: 10 % area spread averages to 2.2 % a side; Nx 20 keeps the knee near 0.45 V
XQP2  C_P B_P E_P GND npn13G2 Nx=1
XQP3  C_P B_P E_P GND npn13G2 Nx=1
XQP4  C_P B_P E_P GND npn13G2 Nx=1
XQP5  C_P B_P E_P GND npn13G2 Nx=1
XQP6  C_P B_P E_P GND npn13G2 Nx=1
XQP7  C_P B_P E_P GND npn13G2 Nx=1
XQP8  C_P B_P E_P GND npn13G2 Nx=1
XQP9  C_P B_P E_P GND npn13G2 Nx=1
XQP10 C_P B_P E_P GND npn13G2 Nx=1
XQP11 C_P B_P E_P GND npn13G2 Nx=1
XQP12 C_P B_P E_P GND npn13G2 Nx=1
XQP13 C_P B_P E_P GND npn13G2 Nx=1
XQP14 C_P B_P E_P GND npn13G2 Nx=1
XQP15 C_P B_P E_P GND npn13G2 Nx=1
XQP16 C_P B_P E_P GND npn13G2 Nx=1
XQP17 C_P B_P E_P GND npn13G2 Nx=1
XQP18 C_P B_P E_P GND npn13G2 Nx=1
XQP19 C_P B_P E_P GND npn13G2 Nx=1
XQP20 C_P B_P E_P GND npn13G2 Nx=1
* N side: 20 units
XQN1  C_N B_N E_N GND npn13G2 Nx=1
XQN2  C_N B_N E_N GND npn13G2 Nx=1
XQN3  C_N B_N E_N GND npn13G2 Nx=1
XQN4  C_N B_N E_N GND npn13G2 Nx=1
XQN5  C_N B_N E_N GND npn13G2 Nx=1
XQN6  C_N B_N E_N GND npn13G2 Nx=1
XQN7  C_N B_N E_N GND npn13G2 Nx=1
XQN8  C_N B_N E_N GND npn13G2 Nx=1
XQN9  C_N B_N E_N GND npn13G2 Nx=1
XQN10 C_N B_N E_N GND npn13G2 Nx=1
XQN11 C_N B_N E_N GND npn13G2 Nx=1
XQN12 C_N B_N E_N GND npn13G2 Nx=1
XQN13 C_N B_N E_N GND npn13G2 Nx=1
XQN14 C_N B_N E_N GND npn13G2 Nx=1
XQN15 C_N B_N E_N GND npn13G2 Nx=1
XQN16 C_N B_N E_N GND npn13G2 Nx=1
XQN17 C_N B_N E_N GND npn13G2 Nx=1
XQN18 C_N B_N E_N GND npn13G2 Nx=1
XQN19 C_N B_N E_N GND npn13G2 Nx=1
XQN20 C_N B_N E_N GND npn13G2 Nx=1
* crossed neutralisation: dummy junctions, emitter on base, so the C-B junction tracks Cbc over hbt corners and temperature
* each dummy's base (and emitter) a pin on its own side, its collector a pin to the other side's collector
XDP1  NC_N NB_P NB_P GND npn13G2 Nx=7 selft=0   $ 14 units' Cbc a side, 25.0 fF: with the drawn crossed wiring (about 12.6 fF, fixed) it sits below the window's peak; 16 units go regenerative in some of 30 mismatch samples at ff, 18 at every ff corner
XDP2  NC_N NB_P NB_P GND npn13G2 Nx=7 selft=0   $ two equal units: each instance draws its own 10 % area, the transient grows with instances, not Nx, and equal ones keep their Nx through the extraction
XDN1  NC_P NB_N NB_N GND npn13G2 Nx=7 selft=0
XDN2  NC_P NB_N NB_N GND npn13G2 Nx=7 selft=0
.ends pa_pair
