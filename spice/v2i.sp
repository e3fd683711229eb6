* ----------------------------------------------------------------------
* v2i.sp  control voltage to ring tail current converter
* ----------------------------------------------------------------------
.subckt v2i vctrl ib vtn vtp vcp vdd vss

* floor current
xmb  ib   ib    vss  vss sg13_lv_nmos w=2u  l=1u               $ 10 uA diode
xmf  cd   ib    vss  vss sg13_lv_nmos w=2u  l=1u               $ 10 uA floor, ring still runs at 0.3 V, ss_cold

* degenerated converter
xmc  cd   vctrl src  vss sg13_lv_nmos w=20u l=0.3u ng=4         $ L = 0.3 um keeps it off at 0.3 V, ff_cold
xrd  src  vss   vss  rppd w=1u l=10.4u                         $ R_deg, 2.7 kohm

* converter cascode
* The cascode gate is a PMOS follower of vctrl, so the converter drain sits
* near vctrl instead of following vdd.
xmk  vcp  vcg   cd   vss sg13_lv_nmos w=20u l=0.13u ng=4       $ low Vgs, keeps xmc saturated
xmg  vss  vctrl vcg  vdd sg13_lv_pmos w=2u  l=0.13u            $ follower, vcg one Vsg above vctrl
xmgb vcg  vtp   vdd  vdd sg13_lv_pmos w=2u  l=0.3u             $ follower bias, Iconv/10

* cascoded PMOS mirror
* The cascode gates sit one Rc drop below the mirror gates, so both mirror
* drains stay at the same voltage whatever vdd does.
xrc  vtp  vcp   vss  rppd w=1u l=3.85u                         $ Rc, 1 kohm, keeps headroom at ss_hot
xmpd pd   vtp   vdd  vdd sg13_lv_pmos w=20u l=0.3u ng=4        $ unit PMOS, carries Iconv, Vsg 0.6 V at 120 uA, ss_hot
xmcd vtp  vcp   pd   pd  sg13_lv_pmos w=20u l=0.13u ng=4       $ cascode in its own well, low Vsg
xmpm pm   vtp   vdd  vdd sg13_lv_pmos w=20u l=0.3u ng=4        $ as xmpd
xmcm vtn  vcp   pm   pm  sg13_lv_pmos w=20u l=0.13u ng=4       $ as xmcd
xmnd vtn  vtn   vss  vss sg13_lv_nmos w=5.37u l=0.5u ng=2      $ unit ring tail, diode

.ends v2i
