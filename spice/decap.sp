* ----------------------------------------------------------------------
* decap.sp  damped supply decoupling, 100 pF cap_cmim
* ----------------------------------------------------------------------
.subckt decap vdd vss

* undamped share
xc0 vdd  vss      cap_cmim w=81.6u  l=81.6u   $ 10 pF, local charge for CMOS edges

* damped segments
* Each segment has its own rppd so that the three together give 8.2 ohm,
* which damps the 1 nH bond wire better than sqrt(L/C) with 10 pF left bare.
xr1 vdd  seg1 vss rppd     w=20u    l=1.62u   $ 24.6 ohm, a third of 8.2 ohm
xc1 seg1 vss      cap_cmim w=141.4u l=141.4u  $ 30 pF
xr2 vdd  seg2 vss rppd     w=20u    l=1.62u   $ 24.6 ohm, a third of 8.2 ohm
xc2 seg2 vss      cap_cmim w=141.4u l=141.4u  $ 30 pF
xr3 vdd  seg3 vss rppd     w=20u    l=1.62u   $ 24.6 ohm, a third of 8.2 ohm
xc3 seg3 vss      cap_cmim w=141.4u l=141.4u  $ 30 pF

.ends decap
