* ----------------------------------------------------------------------
* mcml_xor.sp  symmetric MCML exclusive-or
* ----------------------------------------------------------------------
* Two half-current gates share the loads. The left half takes a on its
* upper pairs and b on its lower pair, the right half the reverse, so
* each input drives the same gates and sees the same delay to y, as in
* Figure 5(b) of "Design of a Clock and Data Recovery Circuit Using the
* Multi-point Phase Detector", Section II.1.3.
.subckt mcml_xor a an b bn y yn vbn vdd vss

* loads
xrp  vdd yn vss rppd w=1u l=5.5u                          $ unit load R_L, 1.5 kohm at tt
xrn  vdd y  vss rppd w=1u l=5.5u                          $ unit load R_L

* left half, a over b
xla1 y   a  lh  vss sg13_lv_nmos w=4u l=0.13u             $ half of the unit pair, 0.1 mA
xla2 yn  an lh  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xla3 yn  a  ll  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xla4 y   an ll  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xlb1 lh  b  lt  vss sg13_lv_nmos w=5u l=0.13u             $ half of the latch's lower pair
xlb2 ll  bn lt  vss sg13_lv_nmos w=5u l=0.13u             $ as xlb1
xlt  lt  vbn vss vss sg13_lv_nmos w=5u l=0.3u             $ half unit tail

* right half, b over a
xrb1 y   b  rh  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xrb2 yn  bn rh  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xrb3 yn  b  rl  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xrb4 y   bn rl  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xra1 rh  a  rt  vss sg13_lv_nmos w=5u l=0.13u             $ as xlb1
xra2 rl  an rt  vss sg13_lv_nmos w=5u l=0.13u             $ as xlb1
xrt  rt  vbn vss vss sg13_lv_nmos w=5u l=0.3u             $ half unit tail

.ends mcml_xor
