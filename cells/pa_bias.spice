* pa_bias: shared replica bias of the power pair
.subckt pa_bias IB VB_P VB_N VDDB EN IBG GND
.param wn = 500u lg = 2u   $ diode and followers alike: 1000 um2, L 2 um keeps the follower flat above 0.5 V of VDS
* replica: six single-emitter units at the pair's density (3.2 mA at code 16: 3 x IB)
XQR1 X RB GND GND npn13G2 Nx=1   $ six draws: 4.1 % of the 10 % area spread
XQR2 X RB GND GND npn13G2 Nx=1
XQR3 X RB GND GND npn13G2 Nx=1
XQR4 X RB GND GND npn13G2 Nx=1
XQR5 X RB GND GND npn13G2 Nx=1
XQR6 X RB GND GND npn13G2 Nx=1
XRRB X RB GND rppd w=4u l=16.2u  $ 1067 ohm: 20/6 x a side's 296 ohm + VT (1 + 40/6) / 3 mA for the base current the pair takes from X
* diode NMOS (IB from the DAC) and one follower a side, gates joined, sources on the replica
XMD  IB IB X GND sg13_hv_nmos w={wn} l={lg} ng=25 m=1   $ VGS about 1.25 V at code 31, ss, -40 C
XMFP DP IB X GND sg13_hv_nmos w={wn} l={lg} ng=25 m=1   $ same W/L and VGS as the diode: IB a follower, 0.74 mA at code 0 (slow)
XMFN DN IB X GND sg13_hv_nmos w={wn} l={lg} ng=25 m=1
* follower drains cascoded to VDDB
XMCP VDDB VC DP GND sg13_hv_nmos w=1000u l=0.5u ng=50 m=1   $ wide: VGS about 1.1 V, the follower keeps 0.6 V or more of VDS
XMCN VDDB VC DN GND sg13_hv_nmos w=1000u l=0.5u ng=50 m=1
* cascode gate: two NMOS diodes from VDDB, about 2.65 V
XRC  VDDB VC GND rppd w=1u l=100u   $ 26 kohm, about 25 uA
XMR1 VC VC VR GND sg13_hv_nmos w=6u l=4u ng=1 m=1
XMR2 VR VR VF GND sg13_hv_nmos w=6u l=4u ng=1 m=1
* mute: the divider opened at its foot, IB clamped
XMRS VF EN GND GND sg13_hv_nmos w=4u l=0.45u ng=1 m=1   $ gated by EN directly: a 1.2 V EN cannot drive an inverter on VDDB; carries the divider's 25 uA
XMIB IB IBG GND GND sg13_hv_nmos w=40u l=0.5u ng=4 m=1  $ wide: holds IB under the followers' threshold against the DAC's full output until IBG falls to about 0.9 V
* feed a side: DC path only, the input network's inductor takes it to the base
XRP  X VB_P GND rppd w=4u l=4.3u   $ 296 ohm: the side's base current in it degenerates the common heating (loop gain 0.148 at fast)
XRN  X VB_N GND rppd w=4u l=4.3u
* operating-point hints: the self-heated stack does not start from zero
.nodeset v(X)=0.9 v(IB)=2.1 v(VC)=2.6
.ends pa_bias
