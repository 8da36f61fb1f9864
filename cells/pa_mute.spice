* pa_mute: mute level shift and wake delay
.subckt pa_mute EN ENB IBG VDDB GND
* ratioed stage: EN at 1.2 V pulls ENB low against a weak load; unpowered or reset EN leaves ENB at VDDB
XMLD ENB GND VDDB VDDB sg13_hv_pmos w=1u l=8u ng=1     $ long channel: 10 to 25 uA from VDDB with EN high, counted in IDDB
XMEN ENB EN  GND  GND  sg13_hv_nmos w=12u l=0.45u ng=2  $ wide: ENB under 0.1 V with EN at 1.14 V, ss, -40 C
* wake delay: the IB clamp's gate follows ENB through an RC
XRD1 ENB IBA GND rppd w=0.5u l=100u   $ five bars of 52 kohm in series, 260 kohm
XRD2 IBA IBB GND rppd w=0.5u l=100u
XRD3 IBB IBC GND rppd w=0.5u l=100u
XRD4 IBC IBD GND rppd w=0.5u l=100u
XRD5 IBD IBG GND rppd w=0.5u l=100u
XCD  GND IBG GND GND sg13_hv_nmos w=80u l=10u ng=8   $ gate capacitor, about 3.5 pF (L at the model's 10 um bound): tau 0.9 us, the clamp lets IB go 1.1 us after EN, when VCP has settled
.ends pa_mute
