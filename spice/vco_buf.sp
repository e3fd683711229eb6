* ----------------------------------------------------------------------
* vco_buf.sp  high-gain MCML buffer for the ring output
* ----------------------------------------------------------------------
.subckt vco_buf a an y yn vbn vdd vss

* loads
xrp vdd yn vss rppd w=1u l=5.5u                           $ unit load R_L, 1.5 kohm at tt
xrn vdd y  vss rppd w=1u l=5.5u                           $ unit load R_L

* pair
* The first buffer gives only about 0.22 V peak to peak from the ring's
* low swing, so this pair runs at three times the unit width for a gain
* near 2 and restores the full MCML swing for the clock users.
xm1 yn a  tail vss sg13_lv_nmos w=24u l=0.13u ng=4        $ gm/ID near 14, three unit pairs
xm2 y  an tail vss sg13_lv_nmos w=24u l=0.13u ng=4        $ as xm1

* tail
xmt tail vbn vss vss sg13_lv_nmos w=10u l=0.3u ng=2       $ unit tail

.ends vco_buf
