* p1db unsettled: emitter currents that lag the drive by 50 ns
* Its DC block comes first, so the compressor's own is ignored.
.subckt p1db_dc VCC C_P C_N E_P E_N T4 T3 T2 T1 T0 GND
BH h GND I = -10m*(v(C_P) - v(VCC))*(v(C_P) - v(VCC))   $ h about 4 V at the P1dB drive: 2 mA more a side
RH h GND 1k
CH h GND 50p                                              $ 50 ns, past any dwell
BIEP VCC E_P I = 10m + 0.5m*v(h)
BIEN VCC E_N I = 10m + 0.5m*v(h)
.ends p1db_dc
.include p1db_compressor.spice
