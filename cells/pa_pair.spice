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
* crossed neutralisation, Cbc 1.8 fF a unit, 36 fF a side; each plate a pin, its path in pa_leads
XCNP  NB_P NC_N cap_cmim w=4.7u l=4.7u   $ 33.9 fF: mid-window with its drawn path (4.0 to 5.0 um all hold k_drawn_l >= 1.67; 5.2 um oscillates at fast); the kit moves cmim with cjc
XCNN  NB_N NC_P cap_cmim w=4.7u l=4.7u
.ends pa_pair
