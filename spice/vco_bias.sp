* ----------------------------------------------------------------------
* vco_bias.sp  replica loop setting the ring load gate
* ----------------------------------------------------------------------
.subckt vco_bias vctrl vtn vtp ib vpl vcn vdd vss

* input mirror
* The swing current is cascoded at vcn, because the drain of xmr follows
* vdd.
xmb   ib    ib    vss   vss sg13_lv_nmos w=2u    l=1u          $ 10 uA diode
xmr   nr    ib    vss   vss sg13_lv_nmos w=2u    l=1u          $ 10 uA through the swing resistor
xmrk  vref  vcn   nr    vss sg13_lv_nmos w=8u    l=0.3u        $ wide, xmr keeps 0.14 V at the window bottom
xmta  otail ib    vss   vss sg13_lv_nmos w=1u    l=4u          $ about 1.5 uA, keeps the loop slow

* swing reference
* Ccs keeps vref a fixed drop below vdd through a supply edge; without it
* the drop grew by 19 mV during a 1 ns, 40 mV step at tt.
xrs   vdd   vref  vss   rppd w=0.5u l=76.9u                    $ 40 kohm, 0.4 V below vdd at 10 uA
xccs  vdd   vref  cap_cmim w=12.9u l=12.9u                     $ Ccs, 0.25 pF, ten times the node's load to vss

* tail cascode gate
* vcn is a diode at a quarter of Iconv, copied from the converter mirror,
* so the tails keep about 0.15 V across over the whole window.
xmvp  vcn   vtp   vdd   vdd sg13_lv_pmos w=5u    l=0.3u        $ Iconv/4
xmvn  vcn   vcn   vss   vss sg13_lv_nmos w=1u    l=2u          $ as xmvn in the converter
xcvn  vcn   vss   cap_cmim w=18.3u l=18.3u                     $ 0.5 pF, holds vcn against the tail edges

* replica half-cell
xmrl  rep   vpl   vdd   vdd sg13_lv_pmos w=1.5u  l=0.13u       $ ring load copy
xmrp  rep   vdd   rtail vss sg13_lv_nmos w=6u    l=0.13u ng=2  $ ring pair copy, fully on
xmrc  rtail vcn   rtb   vss sg13_lv_nmos w=10u   l=0.3u  ng=2  $ unit tail cascode
xmrt  rtb   vtn   vss   vss sg13_lv_nmos w=5.37u l=0.5u  ng=2  $ unit ring tail, Iconv

* amplifier
xma1  pa    rep   otail vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ low vth at L = 0.5 um, input near vdd - 0.4 V
xma2  pb    vref  otail vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ as xma1
xma3  pa    pa    vdd   vdd sg13_lv_pmos w=2u    l=1u          $ mirror, under 1 uA; L = 1 um, vdd moves only the drains of xma6 and xma8
xma4  pb    pb    vdd   vdd sg13_lv_pmos w=2u    l=1u          $ as xma3
xma5  vpl   pa    vdd   vdd sg13_lv_pmos w=2u    l=1u          $ sources the rep-side current
xma6  nb2   pb    vdd   vdd sg13_lv_pmos w=2u    l=1u          $ copies the vref-side current
xma7  nb2   nb2   vss   vss sg13_lv_nmos w=1u    l=1u          $ mirror
xma8  vpl   nb2   vss   vss sg13_lv_nmos w=1u    l=1u          $ sinks it, vpl swings near both rails

* fast path
* A half copy of the converter current, driven by vctrl itself, moves vff
* through Rf as the load gate must move, and Cff passes that step to vpl
* at once. The amplifier only sets the DC level, so Cff is also its
* compensation. The copy is taken from vctrl rather than vtn, because vtn
* takes charge from the converter mirror's drains on a supply edge; vtn is
* held by Cvt instead.
xmfc  vff   vctrl vfd   vss sg13_lv_nmos w=4u    l=0.3u        $ half the converter current, 2.5 times its density, small drain load on vff
xrfd  vfd   vss   vss   rppd w=1u    l=20.8u                   $ 2 R_deg, 5.4 kohm
xrf   vdd   vff   vss   rppd w=1u    l=18.8u                   $ Rf, 4.9 kohm, matches the load gate slope
xcf   vff   vpl   cap_cmim w=21.6u l=21.6u                     $ Cff, 0.7 pF, compensates the amplifier at ff_cold and 0.3 V
xcvt  vtn   vss   cap_cmim w=36.5u l=36.5u                     $ Cvt, 2 pF, holds the tails through supply edges

.ends vco_bias
