* ----------------------------------------------------------------------
* vco.sp  four-stage differential ring with its clock buffer
* ----------------------------------------------------------------------
.subckt vco vtn vcn vpl vbn en outp outn vdd vss

* ring, crossed once at the last stage
xc1 r4n r4p r1p r1n vtn vcn vpl vdd vss vco_cell
xc2 r1p r1n r2p r2n vtn vcn vpl vdd vss vco_cell
xc3 r2p r2n r3p r3n vtn vcn vpl vdd vss vco_cell
xc4 r3p r3n r4p r4n vtn vcn vpl vdd vss vco_cell

* hold
* While en is low r4p is pulled well below the swing, so every cell sits at
* a full steer and the release always starts the ring with the same polarity.
xmei enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u              $ enable inverter
xmep enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u              $ enable inverter
xmh  r4p  enb  vss vss sg13_lv_nmos w=1u   l=0.13u              $ overpowers one load, off leakage negligible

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
