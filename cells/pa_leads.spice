* pa_leads: base damping, buses, straps and ground lead
.subckt pa_leads BO_P BO_N CO_P CO_N B_P B_N C_P C_N E_P E_N GND lscale=1
* L and R a side from the drawn pair (layout/pa_core.tcl); lscale scales every L
* buses and strap fed at their centre, 10 taps a half at a 5.8 um pitch, l = 55.1 um to the farthest
* bar of width w, thickness t: L = mu0 l / (12 pi) x (ln(2 l / (w + t)) - 0.48), within 0.3 % of the sum over the
* tap segments of their current shares times Grover's partial inductances (GMD 0.2235 (w + t)), the halves' opposed currents included
* R = Rsq x 9.72 um / w: the segments' current shares squared times their lengths, halves in parallel
* via cuts (Rsq, cut R: the kit's typical back-end table) a unit, divided by its 20 units
* base damping at the pin, outside the drawn core
XRDP BO_P DBP  GND rppd w=20u l=1.2u  $ about 19 ohm: core-alone K 1.26 at fast (1.17 at 12.6 ohm, its least at 60 GHz); 0.4 mV of base-current drop
XRDN BO_N DBN  GND rppd w=20u l=1.2u
* base bus, pin to the devices: Metal3, w 6 um, t 0.49 um
LBP  DBP  WBP  {4.8p*lscale}        $ bus 4.32 pH; Metal1 stubs 1.95 x 4.7 um, 20 in parallel 0.19; cuts 0.04; half the pin stub 0.21
RBP  WBP  B_P  0.25                 $ bus 0.088 x 9.72 / 6 = 0.143; stub 0.265 and 12 Via1 + 12 Via2 (9 ohm) 1.50 a unit, / 20 = 0.088; pin stub 0.022
LBN  DBN  WBN  {4.8p*lscale}
RBN  WBN  B_N  0.25
* collector bus, pin to the devices: TopMetal1, w 6 um, t 2 um
LCP  CO_P WCP  {4.6p*lscale}        $ bus 3.95 pH; Metal1 stubs 1.85 x 4.7 um 0.19; Metal1-TopMetal1 cut stacks 0.21; half the pin stub 0.21
RCP  WCP  C_P  0.25                 $ bus 0.018 x 9.72 / 6 = 0.029; stub 0.279 and 12 each of Via1-Via4 + 2 TopVia1 (2.2 ohm) 4.10 a unit, / 20 = 0.219
LCN  CO_N WCN  {4.6p*lscale}
RCN  WCN  C_N  0.25
* emitter strap a side: Metal2-Metal5 1.56 um, TopMetal1 and TopMetal2 4 um, |x| 12 to 124, pin on TopMetal2 at the centre
LSP  E_P  ESP  {2.8p*lscale}        $ the six layers in parallel at 30 GHz (each by the formula, their mutuals by Grover); one 4 x 12.2 um bar gives 2.6 pH
RSP  ESP  EG   0.13                 $ layers in parallel 0.015; cuts in series a unit, 8 Via1 1.13 + Via2-Via4 0.66 + TopVia1 0.16 + TopVia2 0.37, / 20 = 0.116
LSN  E_N  ESN  {2.8p*lscale}
RSN  ESN  EG   0.13
* bus-strap coupling a side: M = the same segment sum between bars at their geometric mean distance
KBEP LBP  LSP  -0.37                $ 1.36 pH: base current out along the bus, emitter current back along the strap
KCEP LCP  LSP  -0.42                $ 1.50 pH: collector current out, emitter current back
KBCP LBP  LCP  0.17                 $ 0.82 pH: both out; the other side's bars couple below 0.04 pH
KBEN LBN  LSN  -0.37
KCEN LCN  LSN  -0.42
KBCN LBN  LCN  0.17
* ground lead, seen by common mode only: shared bar to the ground plane, 30 um of wide TopMetal2 and a via field
LG   EG   EGR  {10p*lscale}
RG   EGR  GND  0.05
.ends pa_leads
