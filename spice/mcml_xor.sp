* ----------------------------------------------------------------------
* mcml_xor.sp  symmetric MCML exclusive-or
* ----------------------------------------------------------------------
* Two half-current gates share the loads. The left half takes a on its
* upper pairs and b on its lower pair, the right half the reverse, so
* each input drives the same gates and sees the same delay to y, as in
* Figure 5(b) of "Design of a Clock and Data Recovery Circuit Using the
* Multi-point Phase Detector", Section II.1.3.
* The gate runs at twice the unit current into R_L/2. Its output carries
* the wiring to both AND gates, which a unit load charged too slowly on
* the extracted detector.
.subckt mcml_xor a an b bn y yn vbn vdd vss

* loads
xrp  vdd yn vss rppd w=2u l=5.5u                          $ R_L/2 at two unit tails, swing vdd/4
xrn  vdd y  vss rppd w=2u l=5.5u                          $ as xrp

* left half, a over b
xla1 y   a  lh  vss sg13_lv_nmos w=8u l=0.13u             $ unit pair, half of the 0.4 mA gate
xla2 yn  an lh  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xla3 yn  a  ll  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xla4 y   an ll  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xlb1 lh  b  lt  vss sg13_lv_nmos w=10u l=0.13u            $ latch's lower pair, unit current
xlb2 ll  bn lt  vss sg13_lv_nmos w=10u l=0.13u            $ as xlb1
xlt  lt  vbn vss vss sg13_lv_nmos w=10u l=0.3u            $ unit tail

* right half, b over a
xrb1 y   b  rh  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xrb2 yn  bn rh  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xrb3 yn  b  rl  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xrb4 y   bn rl  vss sg13_lv_nmos w=8u l=0.13u             $ as xla1
xra1 rh  a  rt  vss sg13_lv_nmos w=10u l=0.13u            $ as xlb1
xra2 rl  an rt  vss sg13_lv_nmos w=10u l=0.13u            $ as xlb1
xrt  rt  vbn vss vss sg13_lv_nmos w=10u l=0.3u            $ unit tail

.ends mcml_xor
