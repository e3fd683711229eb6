* ----------------------------------------------------------------------
* mcml_buf.sp  MCML buffer with rppd loads
* ----------------------------------------------------------------------
.subckt mcml_buf a an y yn vbn vdd vss

* loads
xrp vdd yn vss rppd w=1u l=5.5u                           $ unit load R_L, 1.5 kohm at tt
xrn vdd y  vss rppd w=1u l=5.5u                           $ unit load R_L

* pair
xm1 yn a  tail vss sg13_lv_nmos w=8u l=0.13u ng=2         $ gm/ID 9 at tt, steers the tail fully
xm2 y  an tail vss sg13_lv_nmos w=8u l=0.13u ng=2         $ as xm1

* tail
xmt tail vbn vss vss sg13_lv_nmos w=10u l=0.3u ng=2       $ unit tail, gm/ID 10 at ss_cold

.ends mcml_buf
