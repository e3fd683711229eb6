* ----------------------------------------------------------------------
* bias.sp  constant-gm current reference with start-up
* ----------------------------------------------------------------------
.subckt bias vdd vss ib_mcml ib_ring ib_conv ib_pump

* reference pair
xmn1 n1d     ngate vss  vss  sg13_lv_nmos w=3.11u  l=1u   ng=1  $ 10 uA at gm/ID 12
xmn2 n2d     ngate nsrc vss  sg13_lv_nmos w=12.44u l=1u   ng=4  $ four times xmn1
xr1  nsrc    vss   vss  rppd w=1u         l=35.3u               $ sets gm of xmn1

* PMOS mirror
xmp1 p1d     pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ 10 uA at gm/ID 10
xmp2 p2d     pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ matches xmp1

* core cascodes
* Both mirrors are low-voltage cascodes, so each pair of devices sees equal
* drain voltages whatever vdd does. Uncascoded, the drains of xmn2 and xmp1
* followed vdd and the core moved 1.4 to 2.2 % per 30 mV.
xmk1 ngate   vcpb  p1d  vdd  sg13_lv_pmos w=6.88u  l=0.5u ng=2  $ low Vsg, xmp1 keeps 0.15 V or more
xmk2 pgate   vcpb  p2d  vdd  sg13_lv_pmos w=6.88u  l=0.5u ng=2  $ as xmk1
xmk3 ngate   vcnb  n1d  vss  sg13_lv_nmos w=3.11u  l=0.5u ng=1  $ low Vgs, xmn1 keeps 0.1 V or more
xmk4 pgate   vcnb  n2d  vss  sg13_lv_nmos w=12.44u l=0.5u ng=4  $ four times xmk3

* cascode gates
* Each gate is a diode fed by a core copy, so it holds still when vdd moves.
* xmgk pulls vcpb down with the start-up, because the cascodes block the
* core until vcpb has current.
xmgp vcpb    vcpb  vdd  vdd  sg13_lv_pmos w=1u     l=1u         $ about 0.25 V more Vsg than xmk1
xmgs vcpb    ngate vss  vss  sg13_lv_nmos w=3.11u  l=1u         $ core copy, 10 uA
xmgk vcpb    kick  vss  vss  sg13_lv_nmos w=0.5u   l=0.5u       $ as xms1
xmgn vcnb    vcnb  vss  vss  sg13_lv_nmos w=1u     l=2u         $ about 0.15 V more Vgs than xmk3
xmgt vcnb    pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ core copy, 10 uA

* gate holding
* Each gate line is held to the rail its devices are referred to. Without
* these the output current rose by about 1 % after a 40 mV, 1 ns supply step
* and took tens of nanoseconds to return.
xcpg pgate   vdd   cap_cmim w=25.8u l=25.8u                     $ 1 pF, PMOS gates to vdd
xccp vcpb    vdd   cap_cmim w=25.8u l=25.8u                     $ 1 pF, PMOS cascode gates to vdd
xcng ngate   vss   cap_cmim w=25.8u l=25.8u                     $ 1 pF, NMOS gates to vss
xccn vcnb    vss   cap_cmim w=25.8u l=25.8u                     $ 1 pF, NMOS cascode gates to vss

* outputs
xmp3 p3d     pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmp4 p4d     pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmp5 p5d     pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmp6 p6d     pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmq3 ib_mcml vcpb  p3d  vdd  sg13_lv_pmos w=6.88u  l=0.5u ng=2  $ output cascode, as xmk1
xmq4 ib_ring vcpb  p4d  vdd  sg13_lv_pmos w=6.88u  l=0.5u ng=2  $ output cascode, as xmk1
xmq5 ib_conv vcpb  p5d  vdd  sg13_lv_pmos w=6.88u  l=0.5u ng=2  $ output cascode, as xmk1
xmq6 ib_pump vcpb  p6d  vdd  sg13_lv_pmos w=6.88u  l=0.5u ng=2  $ output cascode, as xmk1

* start-up
* kick is held high by the weak load until the core runs, then xms2 pulls it
* down and xms1 turns off for good.
xms1 pgate   kick  vss  vss  sg13_lv_nmos w=0.5u   l=0.5u       $ pulls the PMOS gates down
xms2 kick    ngate vss  vss  sg13_lv_nmos w=3.11u  l=1u         $ core copy, 10 uA
xms3 kick    vss   vdd  vdd  sg13_lv_pmos w=0.15u  l=20u        $ about 1 uA, well below xms2

.ends bias
