* ----------------------------------------------------------------------
* v2i.sp  control voltage to ring tail current converter
* ----------------------------------------------------------------------
.subckt v2i vctrl ib vtn vtp vcp vdd vss

* floor current
* The bias current enters through a second diode, so its input node is
* also a vss-referred cascode gate that moves with neither vdd nor vctrl.
xmb2 ib   ib    ibd  vss sg13_lv_nmos w=4u  l=0.5u             $ stacked diode, xmk gate 0.8 to 0.9 V
xmb  ibd  ibd   vss  vss sg13_lv_nmos w=2u  l=1u               $ 10 uA diode
xmf  cd   ibd   vss  vss sg13_lv_nmos w=2u  l=1u               $ 10 uA floor, ring still runs at 0.3 V, ss_cold

* degenerated converter
xmc  cd   vctrl src  vss sg13_lv_nmos w=20u l=0.3u ng=4         $ L = 0.3 um keeps it off at 0.3 V, ff_cold
xrd  src  vss   vss  rppd w=1u l=10.4u                         $ R_deg, 2.7 kohm

* converter cascode
* A follower of vctrl reached vdd at ss_cold and passed vdd to the
* converter drain, so the gate is held from the floor input instead.
xmk  vcp  ib    cd   vss sg13_lv_nmos w=20u l=0.13u ng=4       $ low Vgs, xmc keeps 0.2 V at the lock point

* cascoded PMOS mirror
* The cascode gates sit one Rc drop below the mirror gates, so both mirror
* drains stay at the same voltage whatever vdd does. With Rc at 1 kohm and
* 0.13 um cascodes the mirror devices ran at 70 mV and the converter moved
* 1.2 % per 40 mV at ss_cold.
xrc  vtp  vcp   vss  rppd w=1u l=7.7u                          $ Rc, 2 kohm, about 0.1 V across xmpd at the lock point
xmpd pd   vtp   vdd  vdd sg13_lv_pmos w=20u l=0.3u ng=4        $ unit PMOS, carries Iconv, Vsg 0.6 V at 120 uA, ss_hot
xmcd vtp  vcp   pd   pd  sg13_lv_pmos w=20u l=0.3u  ng=4       $ cascode in its own well, L = 0.3 um for output resistance
xmpm pm   vtp   vdd  vdd sg13_lv_pmos w=20u l=0.3u ng=4        $ as xmpd
xmcm vtn  vcp   pm   pm  sg13_lv_pmos w=20u l=0.3u  ng=4       $ as xmcd

* tail reference
* A low-voltage cascode like the ring tails, so the unit tail here and in
* each ring cell sit at the same drain voltage, set by vcr.
xmnd nd   vtn   vss  vss sg13_lv_nmos w=5.37u l=0.5u ng=2      $ unit ring tail
xmnk vtn  vcr   nd   vss sg13_lv_nmos w=10u   l=0.3u ng=2      $ unit tail cascode
xmvp vcr  vtp   vdd  vdd sg13_lv_pmos w=20u   l=0.3u ng=4      $ Iconv, uncascoded like its copy in vco_bias
xmvn vcr  vcr   vss  vss sg13_lv_nmos w=4u    l=2u             $ tail drain near 0.15 V over the window
xcvr vcr  vss   cap_cmim w=18.3u l=18.3u                       $ 0.5 pF, settles with vcn in vco_bias

* tail feed-forward
* src follows vctrl through xmc, and Cx passes part of each vctrl step to
* vtn at once, so the ring tails start to follow the fast path's load step
* within the pulse instead of 2 to 4 ns after it. The ring's rate falls
* steeply with its tail current at a fixed load gate, so a late tail step
* takes back what the fast path gave. Without Cx the ring gave back 85 %
* of a pulse's step at ff_cold (pulse bench) and the loop bench gave 48.2
* and 70.3 ps of jitter at ss_cold and ff_cold, with it 21.1 and 30.2 ps.
* A full step on vtn, with Cvt removed, also met the pulse rows, but
* raised the ring's supply-step phase and the ripple jitter past their
* limits (design notes, section 3).
xcx  src  vtn   cap_cmim w=19.2u l=19.2u                       $ Cx, 0.55 pF, about a quarter of Cvt

.ends v2i
