* ----------------------------------------------------------------------
* vco_bias.sp  replica loop setting the ring load gate
* ----------------------------------------------------------------------
.subckt vco_bias vctrl vtn vtp ib vpl vcn vdd vss

* input mirror
* The diode and the swing copy are cascoded alike at vcn, so both drains
* sit at the same voltage. With only the copy cascoded, xmr ran in triode
* when vcn fell at the bottom of the window, and the swing reference moved
* from 187 to 227 mV over the window at ss_cold.
xmbk  ib    vcn   nb    vss sg13_lv_nmos w=8u    l=0.3u        $ as xmrk
xmb   nb    ib    vss   vss sg13_lv_nmos w=2u    l=1u          $ 10 uA diode
xmr   nr    ib    vss   vss sg13_lv_nmos w=2u    l=1u          $ 10 uA into the swing reference
xmrk  vref  vcn   nr    vss sg13_lv_nmos w=8u    l=0.3u        $ wide, low Vgs at the window bottom
xmta  otail ib    vss   vss sg13_lv_nmos w=2u    l=4u          $ about 3 uA; 1.5 uA left 61 to 103 ps of supply-step phase at ss_hot, 4.5 uA 49 degrees at ff_cold

* swing reference
* At cold the resistor sets the drop, because the diode's threshold is
* high there; at hot the diode takes most of the bias current. The drop is
* 0.37 to 0.47 V over the corners and crossings, lowest at ff, and no
* lower at cold than at hot, where a bias current through a resistor alone
* gave 0.19 V at ss_cold and 0.43 V at ss_hot.
* Ccs keeps vref a fixed drop below vdd through a supply edge; without it
* the drop grew by 19 mV during a 1 ns, 40 mV step at tt.
xrs   vdd   vref  vss   rppd w=0.5u l=150u                     $ 83 kohm
xmcl  vref  vref  vdd   vdd sg13_lv_pmos w=12u l=2u ng=4       $ long diode, low and steady threshold
xccs  vdd   vref  cap_cmim w=12.9u l=12.9u                     $ Ccs, 0.25 pF, ten times the node's load to vss

* tail cascode gate
* vcn is a diode at Iconv, copied from the converter mirror, so the tails
* keep about 0.15 V across over the whole window. When en rises it also
* charges the cross-coupled pairs' cascode gates; a diode at Iconv/4 took
* 30 ns to recover the 50 mV it lost, and the ring sped up by 2.4 % over
* the 80 ns after en at ss_cold. At Iconv it recovers within about 10 ns.
xmvp  vcn   vtp   vdd   vdd sg13_lv_pmos w=20u   l=0.3u  ng=4  $ Iconv
xmvn  vcn   vcn   vss   vss sg13_lv_nmos w=4u    l=2u          $ as xmvn in the converter
xcvn  vcn   vss   cap_cmim w=18.3u l=18.3u                     $ 0.5 pF, holds vcn against the tail edges

* replica half-cell
* One slice of a ring cell, each device one finger of its ring copy, with
* both pairs fully on. A copy scaled in width instead set the ring's full
* drop 1.22 to 1.29 times the reference.
xmrl  rep   vpl   vdd   vdd sg13_lv_pmos w=1.33u l=0.13u       $ triode load
xrrl  vdd   rep   vss   rppd w=0.5u l=158u                     $ linear load
xmrp  rep   vdd   rtail vss sg13_lv_nmos w=1.8u  l=0.13u       $ input pair
xmrc  rtail vcn   rtb   vss sg13_lv_nmos w=6u    l=0.3u        $ tail cascode
xmrt  rtb   vtn   vss   vss sg13_lv_nmos w=3.22u l=0.5u        $ main tail
xmrx  rep   vdd   rxt   vss sg13_lv_nmos w=1.71u l=0.13u       $ cross-coupled pair
xmrxk rxt   vcn   rxb   vss sg13_lv_nmos w=5.7u  l=0.3u        $ its cascode
xmrxt rxb   vtn   vss   vss sg13_lv_nmos w=3.06u l=0.5u        $ its tail

* amplifier
xma1  pa    rep   otail vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ low vth at L = 0.5 um, input near vdd - 0.45 V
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
