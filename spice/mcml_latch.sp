* ----------------------------------------------------------------------
* mcml_latch.sp  MCML D latch with rppd loads
* ----------------------------------------------------------------------
.subckt mcml_latch d dn ck ckn q qn vbn vdd vss

* loads
xrp  vdd qn vss rppd w=1.5u l=5.5u                       $ R_L/1.5 at 1.5 unit tails, swing vdd/4
xrn  vdd q  vss rppd w=1.5u l=5.5u                       $ as xrp

* sense pair
xms1 qn d  sense vss sg13_lv_nmos w=12u l=0.13u ng=2    $ gm/ID 9 at tt, steers the tail fully
xms2 q  dn sense vss sg13_lv_nmos w=12u l=0.13u ng=2    $ as xms1

* hold pair
xmh1 qn q  hold  vss sg13_lv_nmos w=21u l=0.13u ng=2   $ regeneration gain 1.5 at ss_hot
xmh2 q  qn hold  vss sg13_lv_nmos w=21u l=0.13u ng=2   $ as xmh1

* clock pair
xmc1 sense ck  tail vss sg13_lv_nmos w=15u l=0.13u ng=2 $ gm/ID 10 at tt, short for high vth
xmc2 hold  ckn tail vss sg13_lv_nmos w=15u l=0.13u ng=2 $ as xmc1

* tail
xmt  tail vbn vss vss sg13_lv_nmos w=15u l=0.3u ng=2    $ 1.5 unit tails, gm/ID 10 at ss_cold

.ends mcml_latch
