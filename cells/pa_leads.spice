* pa_leads: emitter straps and ground lead of the power pair
.subckt pa_leads E_P E_N GND lscale=1
* hand estimates from the planned geometry; lscale sweeps them
* emitter strap a side: Metal1..TopMetal2, 20 um x 10 um
LSP  E_P  ESP  {5p*lscale}          $ 0.5 pH/um x 10 um
RSP  ESP  EG   0.05                 $ 2 sq x 0.01 ohm, doubled for vias
LSN  E_N  ESN  {5p*lscale}
RSN  ESN  EG   0.05
* ground lead, seen by common mode only: shared bar to the ground plane, 30 um of wide TopMetal2 and a via field
LG   EG   EGR  {10p*lscale}
RG   EGR  GND  0.05
.ends pa_leads
