* ----------------------------------------------------------------------
* v2i.sp  control voltage to ring tail current converter
* ----------------------------------------------------------------------
.subckt v2i vctrl ib vtn vtp vdd vss

* floor current
xmb  ib   ib    vss  vss sg13_lv_nmos w=2u  l=1u               $ 10 uA diode
xmf  vtp  ib    vss  vss sg13_lv_nmos w=2u  l=1u               $ 10 uA floor, ring still runs at 0.3 V, ss_cold

* degenerated converter
xmc  vtp  vctrl src  vss sg13_lv_nmos w=20u l=0.3u ng=4         $ L = 0.3 um keeps it off at 0.3 V, ff_cold
xrd  src  vss   vss  rppd w=1u l=10.4u                         $ R_deg, 2.7 kohm

* mirrors
xmpd vtp  vtp   vdd  vdd sg13_lv_pmos w=20u l=0.3u ng=4        $ unit PMOS, carries Iconv, Vsg 0.6 V at 120 uA, ss_hot
xmpm vtn  vtp   vdd  vdd sg13_lv_pmos w=20u l=0.3u ng=4        $ as xmpd
xmnd vtn  vtn   vss  vss sg13_lv_nmos w=5.37u l=0.5u ng=2      $ unit ring tail, diode

.ends v2i
