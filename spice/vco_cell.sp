* ----------------------------------------------------------------------
* vco_cell.sp  low-swing ring delay cell with triode loads
* ----------------------------------------------------------------------
.subckt vco_cell inp inn outp outn vtn vcn vpl vdd vss

* triode loads
xml1 outn vpl  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u           $ 80 uA at 0.4 V drop with vpl at 0.15 V, ss_cold
xml2 outp vpl  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u           $ as xml1

* timing capacitors
xcl1 vdd  outn cap_cmim w=3.2u l=3.2u                          $ 15 fF, sets the frequency per unit current
xcl2 vdd  outp cap_cmim w=3.2u l=3.2u                          $ as xcl1

* input pair
xmi1 outn inp  tail vss sg13_lv_nmos w=6u   l=0.13u ng=2       $ gm/ID 16 at half Iconv, tail 0.15 V at ss_cold
xmi2 outp inn  tail vss sg13_lv_nmos w=6u   l=0.13u ng=2       $ as xmi1

* tail
* The cascode holds the tail's drain while the pair's sources follow vdd.
xmt  tb   vtn  vss  vss sg13_lv_nmos w=5.37u l=0.5u ng=2      $ unit ring tail, Iconv at gm/ID 10
xmtk tail vcn  tb   vss sg13_lv_nmos w=10u   l=0.3u ng=2      $ unit tail cascode, 0.1 V across at ss_cold

.ends vco_cell
