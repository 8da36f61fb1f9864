* p1db syntax: a compressor with a broken output expression
.subckt p1db_law RFIN_P RFIN_N OP ON GND
BOP OP GND V = 3.162277660*(v(RFIN_P) - v(RFIN_N)
BON ON GND V = -3.162277660*(v(RFIN_P) - v(RFIN_N))
.ends p1db_law
.include p1db_compressor.spice
