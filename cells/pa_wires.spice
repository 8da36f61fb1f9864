* pa_wires: estimated wire loads of pa_core until it is drawn (then this include goes and
* the extraction takes its place). Included by pa_core at the core's level.
* Estimates: the base bus joins the side's instances over about 60 um of Metal2-Metal3
* (about 0.1 fF/um to the substrate): 6 fF a base; the collector bus is wider TopMetal1
* over the same length: 10 fF a collector; the crossed neutralisation wires add 3 fF
* between each base and the opposite collector beyond the cap_cmim (a side's Cbc share).
CWBP  B_P  GND  6f
CWBN  B_N  GND  6f
CWCP  C_P  GND  10f
CWCN  C_N  GND  10f
CWXP  B_P  C_N  3f
CWXN  B_N  C_P  3f
