* pa_leads: base damping, buses, straps, the neutralising junctions' paths and ground lead
* L, R and k from the drawing: make layout writes them (layout/pa_core.tcl, layout/leads.tcl)
.include build/layout/pa_core_leads.spice
.subckt pa_leads BO_P BO_N CO_P CO_N B_P B_N C_P C_N E_P E_N NB_P NB_N NC_P NC_N GND lscale=1
* a side: feeds at the inner spines' centres, four rows of five units; lscale scales every L
* L: Neumann's integral over the drawn segments' pairs, each weighted by its share of the current
* R: Rsq l / w x share^2 over the segments, the units' stubs and cuts / 20
* base damping at the pin, outside the drawn core
XRDP BO_P DBP  GND rppd w=20u l=1.2u  $ about 19 ohm: core-alone K at fast near its least at 60 GHz; 0.4 mV of base-current drop
XRDN BO_N DBN  GND rppd w=20u l=1.2u
* base spine and bars, feed to the units
LBP  DBP  WBP  {lb*lscale}
RBP  WBP  B_P  {rb}
LBN  DBN  WBN  {lb*lscale}
RBN  WBN  B_N  {rb}
* collector spine and bars, feed to the units
LCP  CO_P WCP  {lc*lscale}
RCP  WCP  C_P  {rc}
LCN  CO_N WCN  {lc*lscale}
RCN  WCN  C_N  {rc}
* emitter spine and straps, units to the pin
LSP  E_P  ESP  {le*lscale}
RSP  ESP  EG   {re}
LSN  E_N  ESN  {le*lscale}
RSN  ESN  EG   {re}
* bus-strap coupling a side: the same segment sums between the paths
KBEP LBP  LSP  {kbe}
KCEP LCP  LSP  {kce}
KBCP LBP  LCP  {kbc}
KBEN LBN  LSN  {kbe}
KCEN LCN  LSN  {kce}
KBCN LBN  LCN  {kbc}
* junctions' paths: each pin's pad to the feed of the spine it is drawn over, the top level's bridge included
XPATH NB_P NB_N NC_P NC_N DBP DBN CO_P CO_N pa_core_paths lscale={lscale}
* ground lead, seen by common mode only: shared bar to the ground plane, 30 um of wide TopMetal2 and a via field
LG   EG   EGR  {10p*lscale}
RG   EGR  GND  0.05
.ends pa_leads
