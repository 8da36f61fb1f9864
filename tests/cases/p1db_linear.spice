* p1db linear: a stand-in that never compresses
* Its law comes first, so the compressor's own is ignored.
.subckt p1db_law RFIN_P RFIN_N OP ON GND
BOP OP GND V = 3.162277660*(v(RFIN_P) - v(RFIN_N))
BON ON GND V = -3.162277660*(v(RFIN_P) - v(RFIN_N))
.ends p1db_law
.include p1db_compressor.spice
