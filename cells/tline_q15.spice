* tline_q15: Q = 15 line, four pi sections
.subckt tline_q15 A B GND z0=50 td=0 len=100u eeff=3.6
* td from len when not given; eeff 3.6 for TopMetal2 over Metal1
.param tdx = {td > 0 ? td : len*sqrt(eeff)/2.99792458e8}
.param ls = {z0*tdx/4}       $ a quarter of the line's inductance per section
.param cs = {tdx/z0/4}       $ a quarter of the line's capacitance per section
c0 A GND {cs/2}
x1 A n1 ind_q15 L={ls}       $ conductor loss: the line's Q is the inductor's
c1 n1 GND {cs}
x2 n1 n2 ind_q15 L={ls}
c2 n2 GND {cs}
x3 n2 n3 ind_q15 L={ls}
c3 n3 GND {cs}
x4 n3 B ind_q15 L={ls}
c4 B GND {cs/2}
.ends tline_q15
