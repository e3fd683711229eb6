* ----------------------------------------------------------------------
* vco.sp  four-stage differential ring with its clock buffer
* ----------------------------------------------------------------------
.subckt vco vtn vcn vpl vbn en outp outn vdd vss

* ring, crossed once at the last stage
* The last cell has three slices instead of two, because it also drives the
* buffer's input, about 17 fF a side. With two its nodes swung 0.1 of the
* reference less than the others.
xc1 r4n r4p r1p r1n vtn vcn vcx vpl vdd vss vco_cell
xc2 r1p r1n r2p r2n vtn vcn vcx vpl vdd vss vco_cell
xc3 r2p r2n r3p r3n vtn vcn vcx vpl vdd vss vco_cell
xc4 r3p r3n r4p r4n vtn vcn vcx vpl vdd vss vco_cell size=3

* hold
* While en is low r4p is pulled well below the swing, so every cell sits at
* a full steer and the release always starts the ring with the same polarity.
* The pull is a switch on a copy of 1.8 Iconv, not a switch to vss. A switch
* to vss also took r4n and the first cell's tail to 0 V through the pair,
* and the operating point then failed at ss_cold at vdd - 0.3 V.
* The cross-coupled pairs are off while en is low. With them on, the held
* latches snapped as the tails came up before the ring bias amplifier had
* turned the loads on, and the start bench stopped with a time step too
* small at tt and ff_cold.
xmei enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u              $ enable inverter
xmep enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u              $ enable inverter
xmh  r4p  enb  hs   vss sg13_lv_nmos w=1u   l=0.13u              $ hold switch, off leakage negligible
xmhs hs   vtn  vss  vss sg13_lv_nmos w=9.66u l=0.5u ng=2         $ 1.8 Iconv, three slices of the ring tail
xmxp vcx  en   vcn  vss sg13_lv_nmos w=1u   l=0.13u              $ passes vcn to the cross-coupled cascodes
xmxn vcx  enb  vcn  vdd sg13_lv_pmos w=2u   l=0.13u              $ as xmxp, for vcn above vdd - Vgs at ss_cold
xmxd vcx  enb  vss  vss sg13_lv_nmos w=0.5u l=0.13u              $ holds them off

* clock buffer to the clock users
xbuf r4p  r4n  outp outn vbn vdd vss vco_buf

* wiring
xw1 r1p vss cparasitic c=3f
xw2 r1n vss cparasitic c=3f
xw3 r2p vss cparasitic c=3f
xw4 r2n vss cparasitic c=3f
xw5 r3p vss cparasitic c=3f
xw6 r3n vss cparasitic c=3f
xw7 r4p vss cparasitic c=3f
xw8 r4n vss cparasitic c=3f

.ends vco
