* pa_mute: mute level shift and wake delay
.subckt pa_mute EN ENB IBG VDDB GND
* ratioed stage: EN at 1.2 V pulls ENB low against a weak load; unpowered or reset EN leaves ENB at VDDB
XMLD ENB GND VDDB VDDB sg13_hv_pmos w=1u l=8u ng=1     $ long channel: a weak load, its current with EN high counted in IDDB (trim's iddb)
XMEN ENB EN  GND  GND  sg13_hv_nmos w=12u l=0.45u ng=2  $ wide: ENB 4.7 mV or less with EN high, 1.14 V at the slow corners (row mute_enb)
* wake delay: in mute a follower holds IBG up; awake, the DAC's timer leg (XMNI in pa_dac) discharges it
XMPU VDDB ENB IBG GND sg13_hv_nmos w=2u l=1u ng=1      $ IBG at ENB less a threshold in mute, off once ENB falls
XCD  GND IBG GND GND sg13_hv_nmos w=40u l=10u ng=4     $ gate capacitor: with the timer's 36 units the wake is 1.48 to 1.53 us at every corner
.ends pa_mute
