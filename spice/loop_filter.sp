* ----------------------------------------------------------------------
* loop_filter.sp  proportional-integral loop filter
* ----------------------------------------------------------------------
.subckt loop_filter vctrl vss

xr1 vctrl mid   vss rppd w=2u l=9.2u              $ R1, 1.2 kohm, sets the proportional step
xc1a mid  vss   cap_cmim w=129u l=129u            $ C1 fifth, C1 = 125 pF keeps R1 x C1 over 120 UI with bcs passives
xc1b mid  vss   cap_cmim w=129u l=129u            $ C1 fifth
xc1c mid  vss   cap_cmim w=129u l=129u            $ C1 fifth
xc1d mid  vss   cap_cmim w=129u l=129u            $ C1 fifth
xc1e mid  vss   cap_cmim w=129u l=129u            $ C1 fifth
xc2 vctrl vss   cap_cmim w=4.5u l=4.5u            $ C2, 0.03 pF; the converter, pump and wiring add about 0.13 pF

.ends loop_filter
