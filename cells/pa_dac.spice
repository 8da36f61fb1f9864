* pa_dac: 5-bit binary-weighted bias current DAC of bight-relay (IHP SG13G2, 3.3 V devices)
*
* IB_P = IB_N = I0 + code * ILSB, code = T4..T0 (T4 the MSB), sourced from VDDB into the
* bias stacks (about 1.6 to 2 V). I0 = 50 units, bit k = 2^k units, so code 16 is 66 units:
* ILSB = 1/66 = 1.52 % of I16, code 0 = 0.758 x I16, code 31 = 1.227 x I16.
*
* Low side (NMOS, sums the code): IREF (10 uA into the pin) = 33 units, one unit = 0.303 uA.
* Each leg is a long-channel mirror device under an NMOS cascode. In the bit legs the
* cascode's gate is the bit itself: at 1.2 V it holds the mirror's drain at 0.36 to 0.52 V
* over the corners (above the mirror's VDSAT), at 0 V the leg carries nothing. No level
* shifter: the logic only steers. The I0 leg's cascode sits on the top of the reference stack (the IREF pin,
* 1.3 to 1.7 V), so its mirror sees the reference diode's VDS. All legs sum into NSUM:
* 20 uA at code 16. The bit legs' lower VDS is common to all bits: a gain term, no INL.
*
* High side (PMOS, no switching): a wide-swing cascoded mirror from NSUM, 1 : KOUT to each
* output, so VDDB reaches the outputs only through two cascodes.
*
* Units: separate instances for each bit and each output (one mismatch draw each); the
* kit scales a draw with m*w*l, so the units in one bit made with m= have the right sigma.
*
* Ports: IREF T4 T3 T2 T1 T0 IB_P IB_N VDDB GND

.subckt pa_dac IREF T4 T3 T2 T1 T0 IB_P IB_N VDDB GND
* KOUT: the one mirror ratio. I16 per output = KOUT x 20 uA (KOUT = 10: 200 uA).
.param kout = 10

* ---- NMOS reference stack: 33 units, NG = 0.63 to 0.82 V, IREF = 1.29 to 1.72 V ----
* mirror unit w=2u l=8u: 16 um2 a unit for matching (sigma about 2.6 % a unit, 0.15 LSB
* at the MSB step), moderate inversion at 0.3 uA, long l for a flat output.
XMNR   NG   NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=33
* cascode unit w=4u l=1u: weak inversion at 0.3 uA (VGS 0.65 to 0.9 V), short enough to
* leave the bit legs' mirrors 0.36 V of VDS at a 1.14 V logic high and -40 C.
XMNCR  IREF IREF NG   GND  sg13_hv_nmos w=4u l=1u ng=1 m=33

* ---- code-independent leg I0: 50 units ----
XMN0   D0   NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=50
XMNC0  NSUM IREF D0  GND  sg13_hv_nmos w=4u l=1u ng=1 m=50

* ---- bit legs: mirror under a cascode whose gate is the bit (1.2 V on, 0 V off) ----
XMB0   DB0  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=1
XSB0   NSUM T0   DB0  GND  sg13_hv_nmos w=4u l=1u ng=1 m=1
XMB1   DB1  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=2
XSB1   NSUM T1   DB1  GND  sg13_hv_nmos w=4u l=1u ng=1 m=2
XMB2   DB2  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=4
XSB2   NSUM T2   DB2  GND  sg13_hv_nmos w=4u l=1u ng=1 m=4
XMB3   DB3  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=8
XSB3   NSUM T3   DB3  GND  sg13_hv_nmos w=4u l=1u ng=1 m=8
XMB4   DB4  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=16
XSB4   NSUM T4   DB4  GND  sg13_hv_nmos w=4u l=1u ng=1 m=16

* ---- PMOS cascode bias VCP: 8-unit NMOS leg (2.4 uA) into a weak PMOS diode ----
XMNB   DBB  NG   GND  GND  sg13_hv_nmos w=2u l=8u ng=1 m=8
XMNBC  VCP  IREF DBB GND  sg13_hv_nmos w=4u l=1u ng=1 m=8
* w=1u l=3u: VSG about 0.4 V above the cascodes' VSG, so the mirror devices keep 0.35 V
* (ss, -40 C) to 0.56 V (tt) of VSD at code 31; VCP = 1.74 to 1.83 V lets the outputs
* rise to about 2.5 V.
XMPB   VCP  VCP  VDDB VDDB sg13_hv_pmos w=1u l=3u ng=1 m=1

* ---- PMOS output mirror, wide-swing cascode: 4 units in, 4*KOUT units to each output ----
* unit w=5u l=1u: VOV about 0.25 V at 5 uA a unit; one array of 4 + 2 x 4*KOUT units.
XMPD   PXD  NSUM VDDB VDDB sg13_hv_pmos w=5u l=1u ng=1 m=4
XMPCD  NSUM VCP  PXD  VDDB sg13_hv_pmos w=5u l=0.5u ng=1 m=4
XMPOP  PXP  NSUM VDDB VDDB sg13_hv_pmos w=5u l=1u ng=1 m={4*kout}
XMPCP  IB_P VCP  PXP  VDDB sg13_hv_pmos w=5u l=0.5u ng=1 m={4*kout}
XMPON  PXN  NSUM VDDB VDDB sg13_hv_pmos w=5u l=1u ng=1 m={4*kout}
XMPCN  IB_N VCP  PXN  VDDB sg13_hv_pmos w=5u l=0.5u ng=1 m={4*kout}
.ends pa_dac
