* ----------------------------------------------------------------------
* vco_buf.sp  clock buffer from the ring to the clock users
* ----------------------------------------------------------------------
.subckt vco_buf a an y yn vbn vdd vss

* first stage, light load on the ring
xr1p vdd b1n vss rppd w=1u l=5.5u                          $ unit load R_L, 1.5 kohm at tt
xr1n vdd b1p vss rppd w=1u l=5.5u                          $ unit load R_L
xm11 b1n a  t1 vss sg13_lv_nmos w=8u l=0.13u ng=2         $ gm/ID 9 at tt, steers the tail fully
xm12 b1p an t1 vss sg13_lv_nmos w=8u l=0.13u ng=2         $ as xm11
xm1t t1 vbn vss vss sg13_lv_nmos w=10u l=0.3u ng=2        $ unit tail
xw1p b1p vss cparasitic c=2f
xw1n b1n vss cparasitic c=2f

* output stage
* The first stage gives only about 0.22 V peak to peak from the ring's
* low swing, so this pair runs at three times the unit width for a gain
* near 2 and restores the full MCML swing for the clock users.
xr2p vdd yn vss rppd w=1u l=5.5u                           $ unit load R_L
xr2n vdd y  vss rppd w=1u l=5.5u                           $ unit load R_L
xm21 yn b1p t2 vss sg13_lv_nmos w=24u l=0.13u ng=4        $ gm/ID near 14, three unit pairs
xm22 y  b1n t2 vss sg13_lv_nmos w=24u l=0.13u ng=4        $ as xm21
xm2t t2 vbn vss vss sg13_lv_nmos w=10u l=0.3u ng=2        $ unit tail

.ends vco_buf
