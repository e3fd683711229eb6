* ----------------------------------------------------------------------
* pump.sp  current-steering charge pump, Ip = Iconv/12
* ----------------------------------------------------------------------
.subckt pump upp upn dnp dnn vtn vtp vcp vctrl test_en ib vdd vss

* level shifters
* Followers move the MCML pulses one Vgs down, so the on PMOS switch gets
* enough overdrive while its source stays near vdd - 0.3 V. The shift
* follows vdd, which is wrong for the NMOS pair: at ss_cold the down switch
* source falls near vss and the down current collapses, and at ff_cold the
* off down switch conducts with vctrl at 0.3 V. The down drive must be
* referred to vss before the corners can close.
xfu1 vdd  upp  su_p  vss sg13_lv_nmos w=2.5u l=0.13u           $ follower, about 0.55 V shift
xfu2 vdd  upn  su_n  vss sg13_lv_nmos w=2.5u l=0.13u           $ as xfu1
xfd1 vdd  dnp  sd_p  vss sg13_lv_nmos w=2.5u l=0.13u           $ as xfu1
xfd2 vdd  dnn  sd_n  vss sg13_lv_nmos w=2.5u l=0.13u           $ as xfu1
xru1 su_p vss  vss   rppd w=0.5u l=38.5u                       $ 20 kohm follower load
xru2 su_n vss  vss   rppd w=0.5u l=38.5u                       $ as xru1
xrd1 sd_p vss  vss   rppd w=0.5u l=38.5u                       $ as xru1
xrd2 sd_n vss  vss   rppd w=0.5u l=38.5u                       $ as xru1

* test enable inverter
xti1 test_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum inverter
xti2 test_b test_en vdd vdd sg13_lv_pmos w=1u   l=0.13u        $ minimum inverter

* dummy bias, vdd/2
xrm1 vdd  vmid vss   rppd w=1u l=23.1u                         $ 6 kohm, dummy current moves vmid under 15 mV
xrm2 vmid vss  vss   rppd w=1u l=23.1u                         $ as xrm1
xcm  vmid vss  cap_cmim w=20u l=20u                            $ 0.6 pF, holds vmid over a pulse

* down current
xmdn nsrc vtn  vss   vss sg13_lv_nmos w=0.67u l=0.5u           $ unit ring tail over 12, narrow-width corrected
xsdo vctrl sd_p nsrc vss  sg13_lv_nmos w=2u   l=0.13u           $ to vctrl while dnp is high
xsdd vmid sd_n nsrc vss  sg13_lv_nmos w=2u   l=0.13u           $ as xsdo, to the dummy
xsdt vmid test_en nsrc vss sg13_lv_nmos w=2u l=0.13u           $ full-vdd gate takes the current in test

* up current
xmup psrc vtp  vdd   vdd sg13_lv_pmos w=1.67u l=0.3u           $ unit converter PMOS over 12
xsuo vctrl su_n psrc vdd  sg13_lv_pmos w=2u   l=0.13u           $ to vctrl while upp is high, light follower load
xsud vmid su_p psrc vdd  sg13_lv_pmos w=2u   l=0.13u           $ as xsuo, to the dummy
xsut vmid test_b psrc vdd sg13_lv_pmos w=2u  l=0.13u           $ grounded gate takes the current in test
xsuf su_n test_b vdd  vdd sg13_lv_pmos w=1u  l=0.13u           $ holds the vctrl switch off in test

* reference input
* The followers need no reference current, so the spare bias output ends
* in a diode that keeps its mirror in saturation.
xib  ib   ib   vss   vss sg13_lv_nmos w=2u l=1u                  $ 10 uA diode

.ends pump
