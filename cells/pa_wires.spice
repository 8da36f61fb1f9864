* pa_wires: estimated wire loads of pa_core
.subckt pa_wires B_P B_N C_P C_N BI_P BI_N CI_P CI_N GND
* base bus: Metal3 2 um x 60 um fed at its centre, TopMetal1 strap 4 um x 15 um from the pin
LWBP  B_P  WBP  11p          $ bus 0.7 pH/um, halves in parallel, taps a third: 3.5 pH; strap 0.5 pH/um: 7.5 pH
RWBP  WBP  BI_P 0.4          $ bus 15 sq x 0.1 ohm / 6: 0.26; strap 3.8 sq x 0.021: 0.08; vias 0.06
LWBN  B_N  WBN  11p
RWBN  WBN  BI_N 0.4
* collector bus: TopMetal1 6 um x 60 um fed at its centre, TopMetal2 strap 6 um x 15 um
LWCP  C_P  WCP  8p           $ bus 0.45 pH/um: 2.3 pH; strap 0.4 pH/um: 6 pH
RWCP  WCP  CI_P 0.1          $ bus 5 sq x 0.021 / 6: 0.02; strap 2.5 sq x 0.015: 0.04; vias 0.04
LWCN  C_N  WCN  8p
RWCN  WCN  CI_N 0.1
* bus shunt C
CWBP  BI_P GND  6f           $ Metal3 about 0.1 fF/um over 60 um
CWBN  BI_N GND  6f
CWCP  CI_P GND  10f          $ wider TopMetal1
CWCN  CI_N GND  10f
* neutralisation wires crossing the far collector bus
CWXP  BI_P CI_N 3f
CWXN  BI_N CI_P 3f
.ends pa_wires
