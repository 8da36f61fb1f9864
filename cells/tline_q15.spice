* tline_q15: lumped transmission line for the bight-relay matching networks.
* Four symmetric pi sections, C/2 - L - C/2, with L from ind_q15 (Q = 15 at 30 GHz)
* and ideal C: a TopMetal2 microstrip over Metal1 on SiO2 loses in its conductor,
* not its dielectric, so the line's Q, beta/(2 alpha) = wL/R, is the inductor's Q.
*
* Totals: Lt = z0 td, Ct = td/z0, split in four. A section's cutoff is
* 1/(pi sqrt(Ls Cs)) = 4/(pi td): 153 GHz at a 30 GHz quarter wave (td = 8.3 ps),
* and the phase of four sections stays within 2 degrees of the line's up to 60 GHz
* there. Lines longer than about 8 ps need more sections (or two instances in series)
* to hold to 60 GHz.
*
* Parameters: z0 (ohm); td (s), or len (m) with eeff when td = 0
* (eeff 3.6: microstrip on the SG13G2 back-end oxide, er about 4.1).
* GND is the line's return (the ground plane under it).
.subckt tline_q15 A B GND z0=50 td=0 len=100u eeff=3.6
.param tdx = {td > 0 ? td : len*sqrt(eeff)/2.99792458e8}
.param ls = {z0*tdx/4}       $ a quarter of the line's inductance per section
.param cs = {tdx/z0/4}       $ a quarter of the line's capacitance per section
c0 A GND {cs/2}
x1 A n1 ind_q15 L={ls}
c1 n1 GND {cs}
x2 n1 n2 ind_q15 L={ls}
c2 n2 GND {cs}
x3 n2 n3 ind_q15 L={ls}
c3 n3 GND {cs}
x4 n3 B ind_q15 L={ls}
c4 B GND {cs/2}
.ends tline_q15
