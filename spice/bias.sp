* ----------------------------------------------------------------------
* bias.sp  constant-gm current reference with start-up
* ----------------------------------------------------------------------
.subckt bias vdd vss ib_mcml ib_ring ib_conv ib_pump

* reference pair
xmn1 ngate   ngate vss  vss  sg13_lv_nmos w=3.11u  l=1u   ng=1  $ 10 uA at gm/ID 12
xmn2 pgate   ngate nsrc vss  sg13_lv_nmos w=12.44u l=1u   ng=4  $ four times xmn1
xr1  nsrc    vss   vss  rppd w=1u         l=35.3u               $ sets gm of xmn1

* PMOS mirror
xmp1 ngate   pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ 10 uA at gm/ID 10
xmp2 pgate   pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ matches xmp1

* outputs
xmp3 ib_mcml pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmp4 ib_ring pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmp5 ib_conv pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA
xmp6 ib_pump pgate vdd  vdd  sg13_lv_pmos w=6.88u  l=1u   ng=2  $ unit copy, 10 uA

* start-up
* kick is held high by the weak load until the core runs, then xms2 pulls it
* down and xms1 turns off for good.
xms1 pgate   kick  vss  vss  sg13_lv_nmos w=0.5u   l=0.5u       $ pulls the PMOS gates down
xms2 kick    ngate vss  vss  sg13_lv_nmos w=3.11u  l=1u         $ core copy, 10 uA
xms3 kick    vss   vdd  vdd  sg13_lv_pmos w=0.15u  l=20u        $ about 1 uA, well below xms2

.ends bias
