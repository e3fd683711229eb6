* ----------------------------------------------------------------------
* mcml2cmos.sp  MCML to CMOS buffer
* ----------------------------------------------------------------------
.subckt mcml2cmos inp inn out vbn vdd vss

* input pair
xm1 mirror inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2  $ 0.2 mA each at the crossing, gm/ID 9
xm2 amp    inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2  $ as xm1

* mirror load
xm3 mirror mirror vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  $ 0.2 mA at the crossing, gm/ID 7
xm4 amp    mirror vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  $ as xm3

* tail
xm5 tail vbn vss vss sg13_lv_nmos w=20u l=0.3u ng=4  $ two unit MCML tails, 0.4 mA

* inverters
xm6 mid amp vss vss sg13_lv_nmos w=2.5u l=0.13u       $ threshold near mid-swing of amp
xm7 mid amp vdd vdd sg13_lv_pmos w=8u   l=0.13u       $ as xm6
xm8 out mid vss vss sg13_lv_nmos w=8u   l=0.13u ng=4  $ fan-out 2 into 50 fF
xm9 out mid vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4  $ as xm8

.ends mcml2cmos
