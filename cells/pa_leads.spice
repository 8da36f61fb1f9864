* pa_leads: emitter straps and the ground lead of the power pair (outside LVS and extraction).
* First estimates by hand, before the layout exists (architecture R6; replaced from the drawn
* geometry in issue 2 of the plan, then swept x0.5 and x2).
*   Emitter strap a side: Metal1..TopMetal2 strap joining the side's emitters to the
*   ground bar, about 20 um long and 10 um wide; about 0.5 pH/um for a wide strap over the
*   substrate gives 5 pH (the plan's limit), sheet resistance of the stack about 0.01 ohm/sq
*   over two squares: 0.02 ohm, doubled for vias: 0.05 ohm.
*   Ground lead: the shared bar to the macro's ground plane, about 30 um of wide TopMetal2
*   with a via field: 10 pH, 0.05 ohm. Differential mode sees only the straps (the lead's
*   node is a virtual ground); common mode sees twice the lead as degeneration.
* Ports: E_P E_N GND
.subckt pa_leads E_P E_N GND lscale=1
LSP  E_P  ESP  {5p*lscale}
RSP  ESP  EG   0.05
LSN  E_N  ESN  {5p*lscale}
RSN  ESN  EG   0.05
LG   EG   EGR  {10p*lscale}
RG   EGR  GND  0.05
.ends pa_leads
