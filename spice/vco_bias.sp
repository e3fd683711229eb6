* ----------------------------------------------------------------------
* vco_bias.sp  replica loop setting the ring load gate
* ----------------------------------------------------------------------
* vtp is a port of the shared interface and is left unused here. The fast
* path is taken from vtn.
.subckt vco_bias vtn vtp ib vpl vdd vss

* input mirror
xmb   ib    ib    vss   vss sg13_lv_nmos w=2u    l=1u          $ 10 uA diode
xmr   vref  ib    vss   vss sg13_lv_nmos w=2u    l=1u          $ 10 uA through the swing resistor
xmta  otail ib    vss   vss sg13_lv_nmos w=1u    l=4u          $ about 1.5 uA, keeps the loop slow

* swing reference
xrs   vdd   vref  vss   rppd w=0.5u l=76.9u                    $ 40 kohm, 0.4 V below vdd at 10 uA

* replica half-cell
xmrl  rep   vpl   vdd   vdd sg13_lv_pmos w=1.5u  l=0.13u       $ ring load copy
xmrp  rep   vdd   rtail vss sg13_lv_nmos w=6u    l=0.13u ng=2  $ ring pair copy, fully on
xmrt  rtail vtn   vss   vss sg13_lv_nmos w=5.37u l=0.5u  ng=2  $ unit ring tail, Iconv

* amplifier
xma1  pa    rep   otail vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ low vth at L = 0.5 um, input near vdd - 0.4 V
xma2  pb    vref  otail vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ as xma1
xma3  pa    pa    vdd   vdd sg13_lv_pmos w=1u    l=0.5u        $ mirror, under 1 uA
xma4  pb    pb    vdd   vdd sg13_lv_pmos w=1u    l=0.5u        $ as xma3
xma5  vpl   pa    vdd   vdd sg13_lv_pmos w=1u    l=0.5u        $ sources the rep-side current
xma6  nb    pb    vdd   vdd sg13_lv_pmos w=1u    l=0.5u        $ copies the vref-side current
xma7  nb    nb    vss   vss sg13_lv_nmos w=1u    l=0.5u        $ mirror
xma8  vpl   nb    vss   vss sg13_lv_nmos w=1u    l=0.5u        $ sinks it, vpl swings near both rails

* fast path
* A half copy of Iconv through Rf moves vff with the current as the load
* gate must move, and Cff passes that step to vpl at once. The amplifier
* only sets the DC level, so Cff is also its compensation.
xmfn  vff   vtn   vss   vss sg13_lv_nmos w=2.69u l=0.5u        $ one tail finger, Iconv/2
xrf   vdd   vff   vss   rppd w=1u    l=23.5u                   $ Rf, 6.1 kohm, matches the load gate slope
xcf   vff   vpl   cap_cmim w=21.6u l=21.6u                     $ Cff, 0.7 pF, compensates the amplifier at ff_cold and 0.3 V

.ends vco_bias
