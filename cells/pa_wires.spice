* pa_wires: estimated wire loads of pa_core
* Ports: B_P B_N C_P C_N BI_P BI_N CI_P CI_N GND
* B_, C_ are the core's pins; BI_, CI_ the pair's base and collector buses. Until the core
* is drawn these are hand estimates (then the extraction's C takes their place, and the
* series R and L stay as estimates: extraction gives no L). Geometry: 20 instances a side
* in a row at 3 um pitch, so each bus is 60 um long, fed at its centre by a strap from the
* pin; taps spread along a bus see a third of each half's R and L, the halves in parallel.
* Sheets: Metal2-5 0.10, TopMetal1 0.021, TopMetal2 0.015 ohm/sq.
.subckt pa_wires B_P B_N C_P C_N BI_P BI_N CI_P CI_N GND
* base bus: Metal3 2 um x 60 um (0.7 pH/um: 3.5 pH, 0.26 ohm) + TopMetal1 strap 4 um x 15 um (0.5 pH/um: 7.5 pH, 0.08 ohm) + vias
LWBP  B_P  WBP  11p          $ bus 3.5 pH + strap 7.5 pH
RWBP  WBP  BI_P 0.4          $ bus 0.26 + strap 0.08 + vias 0.06 ohm
LWBN  B_N  WBN  11p
RWBN  WBN  BI_N 0.4
* collector bus: TopMetal1 6 um x 60 um (0.45 pH/um: 2.3 pH, 0.02 ohm) + TopMetal2 strap 6 um x 15 um (0.4 pH/um: 6 pH, 0.04 ohm) + vias
LWCP  C_P  WCP  8p           $ bus 2.3 pH + strap 6 pH
RWCP  WCP  CI_P 0.1          $ bus 0.02 + strap 0.04 + vias 0.04 ohm
LWCN  C_N  WCN  8p
RWCN  WCN  CI_N 0.1
* shunt C of the buses: Metal3 about 0.1 fF/um over 60 um; TopMetal1 wider, 10 fF
CWBP  BI_P GND  6f
CWBN  BI_N GND  6f
CWCP  CI_P GND  10f
CWCN  CI_N GND  10f
* crossing of the neutralisation wires, a base over the opposite collector bus
CWXP  BI_P CI_N 3f
CWXN  BI_N CI_P 3f
.ends pa_wires
