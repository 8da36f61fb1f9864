* p1db unsettled: a junction rise that lags the drive by 50 ns
* Its pair device comes first, so the compressor's own is ignored.
.subckt p1db_dev C E GND
BT t GND I = -10m*(v(C) - 1.2)*(v(C) - 1.2)   $ about 4 K at the P1dB drive
RT t GND 1k
CT t GND 50p                                  $ 50 ns, past any dwell
.ends p1db_dev
.include p1db_compressor.spice
