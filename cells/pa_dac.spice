* pa_dac: 5-bit bias current DAC
.subckt pa_dac IREF T4 T3 T2 T1 T0 IB_P IB_N VDDB ENB IBG GND
* IB_P = IB_N = (38.5 + code) LSB; code 16 = 54.5 LSB = 0.54 mA an output
* NMOS unit a finger of w=2u l=8u at 0.303 uA; an LSB is two units (32 um2) for INL
* mirror legs drawn as 2 or 3 devices of equal fingers, interleaved; cascodes one device each
* reference: IREF 10 uA into 33 units
XMNR1  NG   NG   GND  GND  sg13_hv_nmos w=22u l=8u ng=11   $ 11 units: 16 um2 a unit, moderate inversion
XMNR2  NG   NG   GND  GND  sg13_hv_nmos w=22u l=8u ng=11
XMNR3  NG   NG   GND  GND  sg13_hv_nmos w=22u l=8u ng=11
XMNCR  IREF IREF NG   GND  sg13_hv_nmos w=132u l=1u ng=11  $ weak inversion: leaves the bit mirrors 0.36 V at a 1.14 V high
* mute: the reference gate clamped, IREF sunk
XMNG   NG   ENB  GND  GND  sg13_hv_nmos w=2u l=1u ng=1    $ takes IREF's 10 uA: every leg and the output mirror off
* wake timer: a leg of the reference discharges the IB clamp's gate, so the release follows the DAC's own settling
XMNI   IBG  NG   GND  GND  sg13_hv_nmos w=72u l=8u ng=18  $ 36 units, 10.9 uA: the wake 1.48 to 1.53 us at every corner and crossing, the rest the DAC's own settling
* offset leg I0: 38.5 LSB
XMN0A  D0   NG   GND  GND  sg13_hv_nmos w=76u l=8u ng=38   $ 77 units in all: with the output mirror, codes 0 and 31 either side of the trim split
XMN0B  D0   NG   GND  GND  sg13_hv_nmos w=78u l=8u ng=39
XMNC0  NSUM IREF D0   GND  sg13_hv_nmos w=320u l=1u ng=16  $ mirror sees the reference diode's VDS
* bit legs: the bit is the cascode's gate (1.2 V on, 0 V off)
XMB0A  DB0  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1
XMB0B  DB0  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1
XSB0   NSUM T0   DB0  GND  sg13_hv_nmos w=8u l=1u ng=1
XMB1A  DB1  NG   GND  GND  sg13_hv_nmos w=4u l=8u ng=2
XMB1B  DB1  NG   GND  GND  sg13_hv_nmos w=4u l=8u ng=2
XSB1   NSUM T1   DB1  GND  sg13_hv_nmos w=16u l=1u ng=2
XMB2A  DB2  NG   GND  GND  sg13_hv_nmos w=8u l=8u ng=4
XMB2B  DB2  NG   GND  GND  sg13_hv_nmos w=8u l=8u ng=4
XSB2   NSUM T2   DB2  GND  sg13_hv_nmos w=32u l=1u ng=4
XMB3A  DB3  NG   GND  GND  sg13_hv_nmos w=16u l=8u ng=8
XMB3B  DB3  NG   GND  GND  sg13_hv_nmos w=16u l=8u ng=8
XSB3   NSUM T3   DB3  GND  sg13_hv_nmos w=64u l=1u ng=8
XMB4A  DB4  NG   GND  GND  sg13_hv_nmos w=32u l=8u ng=16
XMB4B  DB4  NG   GND  GND  sg13_hv_nmos w=32u l=8u ng=16
XSB4   NSUM T4   DB4  GND  sg13_hv_nmos w=128u l=1u ng=16
* PMOS cascode bias VCP: 32 units (9.7 uA) into a weak PMOS diode
XMNB   DBB  NG   GND  GND  sg13_hv_nmos w=64u l=8u ng=32   $ 32 units: VCP slews down onto the output cascodes' gates within the power-up ramp
XMNBC  VCP  IREF DBB  GND  sg13_hv_nmos w=128u l=1u ng=16  $ 8 um a unit, as the other cascodes
XMPB   VCP  VCP  VDDB VDDB sg13_hv_pmos w=4u l=4u ng=4     $ 1u x 4u a unit at 2.4 uA: at code 31 and slow the mirrors keep 0.32 V and the cascodes 0.36 V over VDSAT
* PMOS output mirror, wide-swing cascode: 4 units in, 66 to each output (16.5: with the 38.5 LSB offset, IDD about 15.0 and 26.7 mA at codes 0 and 31, typ, with the drawn emitter straps)
XMPD   PXD  NSUM VDDB VDDB sg13_hv_pmos w=80u l=1u ng=4    $ units of w=20u, one a finger
XMPCD  NSUM VCP  PXD  VDDB sg13_hv_pmos w=80u l=0.5u ng=4
XMPOP  PXP  NSUM VDDB VDDB sg13_hv_pmos w=1320u l=1u ng=66 $ w=20u a finger: VDSAT about 0.2 V at 8.5 uA a unit
XMPCP  IB_P VCP  PXP  VDDB sg13_hv_pmos w=1320u l=0.5u ng=66
XMPON  PXN  NSUM VDDB VDDB sg13_hv_pmos w=1320u l=1u ng=66
XMPCN  IB_N VCP  PXN  VDDB sg13_hv_pmos w=1320u l=0.5u ng=66
.ends pa_dac
