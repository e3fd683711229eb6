* ----------------------------------------------------------------------
* vco_buf.sp  tapered limiting clock buffer from the ring
* ----------------------------------------------------------------------
.subckt vco_buf a an y yn vbn vdd vss

* ----------------------------------------------------------------------
* Stage 1, light load on the ring
* ----------------------------------------------------------------------
xr1p vdd b1n vss rppd w=1u l=5.5u                          $ unit load R_L, 1.5 kohm at tt
xr1n vdd b1p vss rppd w=1u l=5.5u                          $ unit load R_L
xm11 b1n a   t1  vss sg13_lv_nmos w=8u  l=0.13u ng=2      $ gm/ID 12 at balance, light load on r4p and r4n
xm12 b1p an  t1  vss sg13_lv_nmos w=8u  l=0.13u ng=2      $ as xm11
xm1t t1  vbn vss vss sg13_lv_nmos w=10u l=0.3u  ng=2      $ unit tail
xw1p b1p vss cparasitic c=2f
xw1n b1n vss cparasitic c=2f

* ----------------------------------------------------------------------
* Stage 2, gain
* ----------------------------------------------------------------------
xr2p vdd b2n vss rppd w=1u l=5.5u                          $ unit load R_L
xr2n vdd b2p vss rppd w=1u l=5.5u                          $ unit load R_L
xm21 b2n b1p t2  vss sg13_lv_nmos w=16u l=0.13u ng=4      $ gm/ID 14, gain near 2 into stage 3
xm22 b2p b1n t2  vss sg13_lv_nmos w=16u l=0.13u ng=4      $ as xm21
xm2t t2  vbn vss vss sg13_lv_nmos w=10u l=0.3u  ng=2      $ unit tail
xw2p b2p vss cparasitic c=2f
xw2n b2n vss cparasitic c=2f

* ----------------------------------------------------------------------
* Stage 3, two unit currents
* ----------------------------------------------------------------------
xr3p vdd b3n vss rppd w=2u l=5.5u                          $ R_L/2
xr3n vdd b3p vss rppd w=2u l=5.5u                          $ R_L/2
xm31 b3n b2p t3  vss sg13_lv_nmos w=24u l=0.13u ng=6      $ gm/ID 13, taper of two
xm32 b3p b2n t3  vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xm31
xm3t t3  vbn vss vss sg13_lv_nmos w=20u l=0.3u  ng=4      $ two unit tails
xw3p b3p vss cparasitic c=2f
xw3n b3n vss cparasitic c=2f

* ----------------------------------------------------------------------
* Stage 4, drives every clock user
* ----------------------------------------------------------------------
* About 100 fF a side hangs on y and yn (five detector clock buffers,
* the divider's clock pairs, the rclk buffer and the wire), so this stage
* carries four unit currents into R_L/4. Three gave 0.49 V and five no
* sharper edges at ss_hot.
xr4p vdd yn  vss rppd w=4u l=5.5u                          $ R_L/4
xr4n vdd y   vss rppd w=4u l=5.5u                          $ R_L/4
xm41 yn  b3p t4  vss sg13_lv_nmos w=48u l=0.13u ng=12     $ gm/ID 13
xm42 y   b3n t4  vss sg13_lv_nmos w=48u l=0.13u ng=12     $ as xm41
xm4t t4  vbn vss vss sg13_lv_nmos w=40u l=0.3u  ng=8      $ four unit tails

.ends vco_buf
