* ----------------------------------------------------------------------
* pump.sp  current-steering charge pump, Ip = Iconv/8
* ----------------------------------------------------------------------
.subckt pump upp upn dnp dnn vtn vtp vcp vctrl test_en ib vdd vss

* reference from ib
xnb  ib     ib     vss    vss sg13_lv_nmos w=2u   l=1u            $ 10 uA diode, as the other ib loads
xnp  pbias  ib     vss    vss sg13_lv_nmos w=2u   l=1u            $ 10 uA into the PMOS diode
xpb  pbias  pbias  vdd    vdd sg13_lv_pmos w=4u   l=1u            $ PMOS diode, about 0.5 V at ss_cold
xpc  casc   pbias  vdd    vdd sg13_lv_pmos w=4u   l=1u            $ 10 uA into the cascode bias
xnc  casc   casc   cshift vss sg13_lv_nmos w=8u   l=0.3u          $ as the down cascodes at 10 uA
xrc  cshift vss    vss    rppd w=0.5u l=35u                        $ 18 kohm, holds the down source drains near 0.18 V

* ----------------------------------------------------------------------
* Differential to CMOS
* ----------------------------------------------------------------------
* A mirror amplifier falls fast and rises about 80 ps later, so a single
* chain would stretch every pulse. Each side has two amplifiers with
* crossed inputs, one for its vctrl switch and one for its dummy switch,
* so that the switch turning on always does so on a fast edge. Both
* pairs make before they break and share the current while both
* conduct, so the pulse keeps its width.
xda1 damir  dnn    datail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ 75 uA at the crossing, near full steer on 0.27 V
xda2 daout  dnp    datail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1
xda3 damir  damir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ mirror diode, carries the whole tail at ss_hot
xda4 daout  damir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xdat datail ib     vss    vss sg13_lv_nmos w=30u  l=1u   ng=3     $ fifteen ib, 150 uA
xdb1 dbmir  dnp    dbtail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1, inputs crossed
xdb2 dbout  dnn    dbtail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1
xdb3 dbmir  dbmir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xdb4 dbout  dbmir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xdbt dbtail ib     vss    vss sg13_lv_nmos w=30u  l=1u   ng=3     $ as xdat
xua1 uamir  upn    uatail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1
xua2 uaout  upp    uatail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1
xua3 uamir  uamir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xua4 uaout  uamir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xuat uatail ib     vss    vss sg13_lv_nmos w=30u  l=1u   ng=3     $ as xdat
xub1 ubmir  upp    ubtail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1, inputs crossed
xub2 ubout  upn    ubtail vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ as xda1
xub3 ubmir  ubmir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xub4 ubout  ubmir  vdd    vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ as xda3
xubt ubtail ib     vss    vss sg13_lv_nmos w=30u  l=1u   ng=3     $ as xdat

* test gating
* A nor with test_en passes the first amplifier to the vctrl switch and a
* nand with test_b passes the second to the dummy switch, so that in test
* the vctrl switches are held off and the dummy switches on. The up side
* adds one inverter to each for its active-low PMOS switches.
xti1 test_b test_en vss   vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum inverter, static
xti2 test_b test_en vdd   vdd sg13_lv_pmos w=1u   l=0.13u         $ minimum inverter, static
xdn1 don    daout  vss    vss sg13_lv_nmos w=1u   l=0.13u         $ nor, trips low on the amplifier swing
xdn2 don    test_en vss   vss sg13_lv_nmos w=1u   l=0.13u         $ as xdn1
xdn3 dnor   test_en vdd   vdd sg13_lv_pmos w=4u   l=0.13u         $ series pull-up, doubled
xdn4 don    daout  dnor   vdd sg13_lv_pmos w=4u   l=0.13u         $ as xdn3
xdd1 doff   dbout  dnand  vss sg13_lv_nmos w=2u   l=0.13u         $ nand, series pull-down, doubled
xdd2 dnand  test_b vss    vss sg13_lv_nmos w=2u   l=0.13u         $ as xdd1
xdd3 doff   dbout  vdd    vdd sg13_lv_pmos w=2u   l=0.13u         $ nand pull-up
xdd4 doff   test_b vdd    vdd sg13_lv_pmos w=2u   l=0.13u         $ as xdd3
xun1 unb    uaout  vss    vss sg13_lv_nmos w=1u   l=0.13u         $ as xdn1
xun2 unb    test_en vss   vss sg13_lv_nmos w=1u   l=0.13u         $ as xdn1
xun3 unor   test_en vdd   vdd sg13_lv_pmos w=4u   l=0.13u         $ as xdn3
xun4 unb    uaout  unor   vdd sg13_lv_pmos w=4u   l=0.13u         $ as xdn3
xud1 ufb    ubout  unand  vss sg13_lv_nmos w=2u   l=0.13u         $ as xdd1
xud2 unand  test_b vss    vss sg13_lv_nmos w=2u   l=0.13u         $ as xdd1
xud3 ufb    ubout  vdd    vdd sg13_lv_pmos w=2u   l=0.13u         $ as xdd3
xud4 ufb    test_b vdd    vdd sg13_lv_pmos w=2u   l=0.13u         $ as xdd3
xui1 uon    unb    vss    vss sg13_lv_nmos w=1u   l=0.13u         $ active-low vctrl switch drive
xui2 uon    unb    vdd    vdd sg13_lv_pmos w=2u   l=0.13u         $ as xui1
xui3 uoff   ufb    vss    vss sg13_lv_nmos w=1u   l=0.13u         $ active-low dummy switch drive
xui4 uoff   ufb    vdd    vdd sg13_lv_pmos w=2u   l=0.13u         $ as xui3

* ----------------------------------------------------------------------
* Up source
* ----------------------------------------------------------------------
xus  usrc   vtp    vdd    vdd   sg13_lv_pmos w=2.5u l=0.3u        $ converter PMOS over 8, d near 2 % at tt
xuc  ucom   vcp    usrc   usrc  sg13_lv_pmos w=2.5u l=0.3u        $ converter cascode over 8, own well
xsuo vctrl  uon    ucom   vdd   sg13_lv_pmos w=2u   l=0.13u       $ rail drive, 30 mV drop keeps the source saturated at the top
xsud dummy  uoff   ucom   vdd   sg13_lv_pmos w=2u   l=0.13u       $ as xsuo
xsuc vctrl  uoff   vctrl  vdd   sg13_lv_pmos w=1u   l=0.13u       $ opposite gate, cancels the switch's edge charge

* ----------------------------------------------------------------------
* Down source
* ----------------------------------------------------------------------
* A second converter copy feeds a low-voltage cascoded reference, whose
* lower device sits at the down source's own drain voltage.
xrs  rsrc   vtp    vdd    vdd   sg13_lv_pmos w=2.5u l=0.3u        $ as xus
xrk  rlevel vcp    rsrc   rsrc  sg13_lv_pmos w=2.5u l=0.3u        $ as xuc
xrl  rlevel rlevel rgate  vss   sg13_lv_nmos w=4u   l=1u          $ lifts the copy's drain near the up copy's, 0.6 to 0.8 V
xrn  rdrain rgate  vss    vss   sg13_lv_nmos w=12.8u   l=0.5u ng=2   $ weak inversion, saturated at 0.18 V
xrnk rgate  casc   rdrain vss   sg13_lv_nmos w=12.8u   l=0.3u        $ cascode, sets rdrain from casc, low DIBL
xds  ddrain rgate  vss    vss   sg13_lv_nmos w=12.8u   l=0.5u ng=2   $ as xrn
xdk  dcom   casc   ddrain vss   sg13_lv_nmos w=12.8u   l=0.3u        $ as xrnk
xsdo vctrl  don    dcom   vss   sg13_lv_nmos w=0.5u l=0.13u       $ rail drive, small for little gate charge
xsdd dummy  doff   dcom   vss   sg13_lv_nmos w=0.5u l=0.13u       $ as xsdo
xsdc vctrl  doff   vctrl  vss   sg13_lv_nmos w=0.5u l=0.13u       $ opposite gate, cancels the switch's edge charge

* ----------------------------------------------------------------------
* Dummy buffer
* ----------------------------------------------------------------------
* The NMOS pair drives a PMOS common-source stage through xout, with a
* Miller capacitor, and holds the window from mid-supply up. The PMOS pair
* drives the hold capacitor directly and takes over at the low end, where
* the NMOS pair starves. The output device runs at the mirror's current
* density, so both mirror halves see the same drain voltage. A
* single-stage pair of this kind had a gain near 25 (the sg13_lv NMOS
* gm/gds is 20 to 35) and missed by up to 24 mV at the window ends.
xbn1 bnmir  dummy  bntail vss sg13_lv_nmos w=8u   l=1u            $ weak inversion, conducts down to 0.35 V
xbn2 xout   vctrl  bntail vss sg13_lv_nmos w=8u   l=1u            $ as xbn1, small gate load on vctrl
xbn3 bnmir  bnmir  vdd    vdd sg13_lv_pmos w=4u   l=1u            $ 0.6 uA/um, low Vsg keeps the pair saturated
xbn4 xout   bnmir  vdd    vdd sg13_lv_pmos w=4u   l=1u            $ as xbn3
xbnt bntail ib     vss    vss sg13_lv_nmos w=1u   l=1u            $ ib/2, 5 uA, sets the first stage's gm
xbp1 bpmir  vctrl  bptail vdd sg13_lv_pmos w=16u  l=1u            $ weak inversion, covers the low end
xbp2 dummy  dummy  bptail vdd sg13_lv_pmos w=16u  l=1u            $ as xbp1
xbp3 bpmir  bpmir  vss    vss sg13_lv_nmos w=1u   l=2u            $ long for output resistance
xbp4 dummy  bpmir  vss    vss sg13_lv_nmos w=1u   l=2u            $ as xbp3
xbpt bptail pbias  vdd    vdd sg13_lv_pmos w=2u   l=1u            $ ib/2, 5 uA
xbo  dummy  xout   vdd    vdd sg13_lv_pmos w=64u  l=1u   ng=8     $ 40 uA at the mirror's density, gm near 1 mS
xbs  dummy  ib     vss    vss sg13_lv_nmos w=8u   l=1u   ng=2     $ four ib, sinks Ip with margin
xbr  xout   bcomp  vss    rppd w=1u l=3.85u                        $ 1 kohm, moves the Miller zero out
xbc  bcomp  dummy  cap_cmim w=20u l=20u                            $ 0.6 pF Miller capacitance, 60 degrees or more at ff_cold
xch  dummy  vss    cap_cmim w=18u l=18u                            $ 0.49 pF hold capacitance

.ends pump
