* ----------------------------------------------------------------------
* mcml2cmos.sp  MCML to CMOS buffer
* ----------------------------------------------------------------------
* One inverter follows the amplifier. Each CMOS stage adds about 3.5 %
* of its delay for a 30 mV supply step, so the amplifier is made strong
* enough to drive the output inverter directly. The inputs are crossed
* to keep out in phase with inp.
.subckt mcml2cmos inp inn out vbn vdd vss

* input pair
xm1 mirror inn tail vss sg13_lv_nmos w=12u l=0.13u ng=2  $ 0.4 mA each at the crossing, gm/ID 8.3
xm2 amp    inp tail vss sg13_lv_nmos w=12u l=0.13u ng=2  $ as xm1

* mirror load
xm3 mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ 0.4 mA at the crossing, gm/ID 6.3
xm4 amp    mirror vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ as xm3

* tail
xm5 tail vbn vss vss sg13_lv_nmos w=40u l=0.3u ng=8  $ four unit MCML tails, 0.8 mA

* output inverter
xm8 out amp vss vss sg13_lv_nmos w=5u  l=0.13u ng=2  $ 50 fF in about 40 ps, duty 48 to 54 %
xm9 out amp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  $ as xm8

.ends mcml2cmos
