* ----------------------------------------------------------------------
* mcml_bias.sp  replica loop setting the MCML tail bias
* ----------------------------------------------------------------------
* vbn drives the unit MCML tail, sg13_lv_nmos w=10u l=0.3u ng=2, which
* carries 0.2 mA at tt so that I x R_L = vdd/4 with the unit load R_L
* (rppd w=1u l=5.5u, 1.5 kohm at tt).
.subckt mcml_bias ib vbn vdd vss

* replica half-gate
xrl  vdd   rep   vss   rppd w=1u l=5.5u                      $ unit load R_L
xmp  rep   vdd   rtail vss sg13_lv_nmos w=8u l=0.13u ng=2    $ as a gate's pair device, fully on
xmt  rtail vbn   vss   vss sg13_lv_nmos w=10u l=0.3u ng=2    $ unit tail

* replica output divided by 3
* The amplifier compares rep/3 with vdd/4 so that a PMOS pair fits at
* ss_cold. The 3 uA this divider draws through R_L would lower the swing
* by 1.5 %, so the bottom reference segment is shortened to match.
xrs1 rep   sen2  vss   rppd w=0.5u l=190u                    $ 100 kohm, small load on rep
xrs2 sen2  sense vss   rppd w=0.5u l=190u                    $ as xrs1
xrs3 sense vss   vss   rppd w=0.5u l=190u                    $ as xrs1

* reference vdd/4
xrd1 vdd   ref3  vss   rppd w=0.5u l=40u                     $ 20 kohm segments, 15 uA at tt
xrd2 ref3  ref2  vss   rppd w=0.5u l=40u                     $ as xrd1
xrd3 ref2  ref   vss   rppd w=0.5u l=40u                     $ as xrd1
xrd4 ref   vss   vss   rppd w=0.5u l=39.73u                  $ vdd/4 less the replica divider's drop

* bias from ib
xmd  ib    ib    vss   vss sg13_lv_nmos w=2u l=1u            $ 10 uA diode, gm/ID 11
xmm  pbias ib    vss   vss sg13_lv_nmos w=2u l=1u            $ 10 uA to the PMOS diode
xpd  pbias pbias vdd   vdd sg13_lv_pmos w=8u l=1u ng=2       $ PMOS diode, gm/ID 11
xpt  atail pbias vdd   vdd sg13_lv_pmos w=16u l=1u ng=4      $ 20 uA amplifier tail

* amplifier
xm1  amir  sense atail vdd sg13_lv_pmos w=8u l=1u ng=2       $ gm/ID 12.5 at ss_cold, fits 0.27 V inputs
xm2  vbn   ref   atail vdd sg13_lv_pmos w=8u l=1u ng=2       $ as xm1
xm3  amir  amir  vss   vss sg13_lv_nmos w=0.7u l=0.42u       $ tail's current density, so amir sits at vbn
xm4  vbn   amir  vss   vss sg13_lv_nmos w=0.7u l=0.42u       $ as xm3

* compensation
xcc  vbn   vss   cap_cmim w=40u l=40u                        $ 2.4 pF, dominant pole at vbn, 3.5 MHz unity gain

.ends mcml_bias
