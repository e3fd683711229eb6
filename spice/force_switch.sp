* ----------------------------------------------------------------------
* force_switch.sp  test-mode transmission gate onto vctrl
* ----------------------------------------------------------------------
.subckt force_switch vctrl_force vctrl test_en vdd vss

* enable inverter
xmi1 test_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum inverter
xmi2 test_b test_en vdd vdd sg13_lv_pmos w=1u   l=0.13u        $ minimum inverter

* transmission gate
* Near mid-supply at ss_cold (about 0.41 to 0.65 V) both devices are barely
* on, so a forced point there settles in 20 to 150 us. Test must wait for it.
xmn  vctrl  test_en vctrl_force vss sg13_lv_nmos w=1u l=0.2u   $ 0.3 nA off at 105 C, longer L leaks more (lower vth)
xmp  vctrl  test_b  vctrl_force vdd sg13_lv_pmos w=1u l=0.2u   $ as xmn

.ends force_switch
