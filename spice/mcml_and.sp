* ----------------------------------------------------------------------
* mcml_and.sp  symmetric MCML and gate
* ----------------------------------------------------------------------
* Two half-current gates share the loads. The left half passes a while b
* is high and pulls y low while b is low, the right half does the same
* with a and b exchanged, so both inputs see equal load and delay, as in
* Figure 5(c) of "Design of a Clock and Data Recovery Circuit Using the
* Multi-point Phase Detector", Section II.1.3.
.subckt mcml_and a an b bn y yn vbn vdd vss

* loads
xrp  vdd yn vss rppd w=1u l=5.5u                          $ unit load R_L, 1.5 kohm at tt
xrn  vdd y  vss rppd w=1u l=5.5u                          $ unit load R_L

* left half, a over b
xla1 yn  a  lh  vss sg13_lv_nmos w=4u l=0.13u             $ half of the unit pair, 0.1 mA
xla2 y   an lh  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xlb1 lh  b  lt  vss sg13_lv_nmos w=5u l=0.13u             $ half of the latch's lower pair
xlb2 y   bn lt  vss sg13_lv_nmos w=5u l=0.13u             $ as xlb1
xlt  lt  vbn vss vss sg13_lv_nmos w=5u l=0.3u             $ half unit tail

* right half, b over a
xrb1 yn  b  rh  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xrb2 y   bn rh  vss sg13_lv_nmos w=4u l=0.13u             $ as xla1
xra1 rh  a  rt  vss sg13_lv_nmos w=5u l=0.13u             $ as xlb1
xra2 y   an rt  vss sg13_lv_nmos w=5u l=0.13u             $ as xlb1
xrt  rt  vbn vss vss sg13_lv_nmos w=5u l=0.3u             $ half unit tail

.ends mcml_and
