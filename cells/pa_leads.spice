* pa_leads: base damping, buses, straps and ground lead
.subckt pa_leads BO_P BO_N CO_P CO_N B_P B_N C_P C_N E_P E_N GND lscale=1
* L and R: hand estimates from the planned geometry; lscale sweeps the L
* base damping at the pin, outside the drawn core
XRDP BO_P DBP  GND rppd w=20u l=0.7u  $ 12.6 ohm (11.6 to 13.6 over the corners): core-alone K >= 1.7 with 1 fF of Cbc imbalance; 0.2 mV of base-current drop
XRDN BO_N DBN  GND rppd w=20u l=0.7u
* base bus, pin to the devices: Metal3 bus fed at its centre, TopMetal1 strap
LBP  DBP  WBP  {11p*lscale}         $ bus 3.5 pH, strap 7.5 pH
RBP  WBP  B_P  0.4
LBN  DBN  WBN  {11p*lscale}
RBN  WBN  B_N  0.4
* collector bus, pin to the devices: TopMetal1 bus, TopMetal2 strap
LCP  CO_P WCP  {8p*lscale}          $ bus 2.3 pH, strap 6 pH
RCP  WCP  C_P  0.1
LCN  CO_N WCN  {8p*lscale}
RCN  WCN  C_N  0.1
* emitter strap a side: Metal1..TopMetal2, 20 um x 10 um
LSP  E_P  ESP  {5p*lscale}          $ 0.5 pH/um x 10 um
RSP  ESP  EG   0.05                 $ 2 sq x 0.01 ohm, doubled for vias
LSN  E_N  ESN  {5p*lscale}
RSN  ESN  EG   0.05
* ground lead, seen by common mode only: shared bar to the ground plane, 30 um of wide TopMetal2 and a via field
LG   EG   EGR  {10p*lscale}
RG   EGR  GND  0.05
.ends pa_leads
