* ----------------------------------------------------------------------
* vco_cell.sp  low-swing ring delay cell with a cross-coupled pair
* ----------------------------------------------------------------------
.subckt vco_cell inp inn outp outn vtn vcn vcx vpl vdd vss size=2

* loads
* The rppd in parallel with each triode load keeps the load linear near
* the full drop at the bottom of the window, where the PMOS alone runs
* saturated and the node never settles to vref.
xml1 outn vpl  vdd  vdd sg13_lv_pmos w={1.33u*size} l=0.13u ng=2  $ vpl near 0.12 V at the window top, ss_hot
xml2 outp vpl  vdd  vdd sg13_lv_pmos w={1.33u*size} l=0.13u ng=2  $ as xml1
xrl1 vdd  outn vss  rppd w=0.5u l={158u/size}                     $ 88 kohm a slice, under 80 % of the floor current at ss_cold
xrl2 vdd  outp vss  rppd w=0.5u l={158u/size}                     $ as xrl1

* input pair
xmi1 outn inp  tail vss sg13_lv_nmos w=3.6u l=0.13u ng=2           $ not sliced, a wider pair slows the ring more than it steers
xmi2 outp inn  tail vss sg13_lv_nmos w=3.6u l=0.13u ng=2           $ as xmi1

* cross-coupled pair
* Its tail is 0.95 of the main tail. The pair lifts the gain at the
* crossing to 3 or more at the four corners and holds each transition until
* the input has passed it, which takes the nodes near full swing. At a ratio
* of 1 the main pair would no longer overpower a held state.
xmx1 outn outp xtail vss sg13_lv_nmos w={1.71u*size} l=0.13u ng=2  $ 0.95 of half the input pair a slice
xmx2 outp outn xtail vss sg13_lv_nmos w={1.71u*size} l=0.13u ng=2  $ as xmx1

* tails
* size counts slices of 1.2 Iconv/2 in the main tail.
* The cascodes hold the tails' drains while the pairs' sources follow vdd.
xmt  tb    vtn vss  vss sg13_lv_nmos w={3.22u*size} l=0.5u ng=2    $ 1.2 Iconv/2 a slice
xmtk tail  vcn tb   vss sg13_lv_nmos w={6u*size}    l=0.3u ng=2    $ tail cascode
xmxt xb    vtn vss  vss sg13_lv_nmos w={3.06u*size} l=0.5u ng=2    $ cross-coupled tail, 0.95 of xmt
xmxk xtail vcx xb   vss sg13_lv_nmos w={5.7u*size}  l=0.3u ng=2    $ its cascode, off while vcx is low

.ends vco_cell
