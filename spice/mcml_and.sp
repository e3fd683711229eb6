* ----------------------------------------------------------------------
* mcml_and.sp  symmetric MCML and gate
* ----------------------------------------------------------------------
* Two half-current gates share the loads. The left half passes a while b
* is high and pulls y low while b is low, the right half does the same
* with a and b exchanged, so both inputs see equal load and delay, as in
* Figure 5(c) of "Design of a Clock and Data Recovery Circuit Using the
* Multi-point Phase Detector", Section II.1.3.
* The gate runs at half the unit current into twice R_L. It drives only
* the pump, and its inputs then load the exclusive-or and the gating
* clock half as much.
.subckt mcml_and a an b bn y yn vbn vdd vss

* loads
xrp  vdd yn vss rppd w=0.5u l=5.5u                        $ 2 R_L, 3 kohm at tt
xrn  vdd y  vss rppd w=0.5u l=5.5u                        $ 2 R_L

* left half, a over b
xla1 yn  a  lh  vss sg13_lv_nmos w=2u l=0.13u             $ quarter of the unit pair, 50 uA
xla2 y   an lh  vss sg13_lv_nmos w=2u l=0.13u             $ as xla1
xlb1 lh  b  lt  vss sg13_lv_nmos w=2.5u l=0.13u           $ quarter of the latch's lower pair
xlb2 y   bn lt  vss sg13_lv_nmos w=2.5u l=0.13u           $ as xlb1
xlt  lt  vbn vss vss sg13_lv_nmos w=2.5u l=0.3u           $ quarter unit tail

* right half, b over a
xrb1 yn  b  rh  vss sg13_lv_nmos w=2u l=0.13u             $ as xla1
xrb2 y   bn rh  vss sg13_lv_nmos w=2u l=0.13u             $ as xla1
xra1 rh  a  rt  vss sg13_lv_nmos w=2.5u l=0.13u           $ as xlb1
xra2 y   an rt  vss sg13_lv_nmos w=2.5u l=0.13u           $ as xlb1
xrt  rt  vbn vss vss sg13_lv_nmos w=2.5u l=0.3u           $ quarter unit tail

.ends mcml_and
