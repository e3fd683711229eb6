stab bench: loop gain of the bias replica loops
* ----------------------------------------------------------------------
* stab.sp  phase margin of the replica bias loops
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xdp   ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u

* ----------------------------------------------------------------------
* MCML bias loop
* ----------------------------------------------------------------------
* The loop is opened at the amplifier's differential input: a small
* current drives the reference input xmb.ref, and the loop gain is
* T = v(sense) / (v(ref) - v(sense)). The pair answers only to the
* difference of its inputs, so this is the return ratio at its gate.
xmb   ib_mcml vbn vdd 0 mcml_bias
iinj  0 xmb.ref dc 0 ac 1u

* vbn load, forty unit tails in their gates and the bias wire
vlo   inlo 0 {0.75*vdd}
xl1   vdd inlo y1a y1b vbn vdd 0 mcml_buf
xl2   vdd inlo y2a y2b vbn vdd 0 mcml_buf
xl3   vdd inlo y3a y3b vbn vdd 0 mcml_buf
xl4   vdd inlo y4a y4b vbn vdd 0 mcml_buf
xl5   vdd inlo y5a y5b vbn vdd 0 mcml_buf
xl6   vdd inlo y6a y6b vbn vdd 0 mcml_buf
xl7   vdd inlo y7a y7b vbn vdd 0 mcml_buf
xl8   vdd inlo y8a y8b vbn vdd 0 mcml_buf
xl9   vdd inlo y9a y9b vbn vdd 0 mcml_buf
xl10  vdd inlo y10a y10b vbn vdd 0 mcml_buf
xl11  vdd inlo y11a y11b vbn vdd 0 mcml_buf
xl12  vdd inlo y12a y12b vbn vdd 0 mcml_buf
xl13  vdd inlo y13a y13b vbn vdd 0 mcml_buf
xl14  vdd inlo y14a y14b vbn vdd 0 mcml_buf
xl15  vdd inlo y15a y15b vbn vdd 0 mcml_buf
xl16  vdd inlo y16a y16b vbn vdd 0 mcml_buf
xl17  vdd inlo y17a y17b vbn vdd 0 mcml_buf
xl18  vdd inlo y18a y18b vbn vdd 0 mcml_buf
xl19  vdd inlo y19a y19b vbn vdd 0 mcml_buf
xl20  vdd inlo y20a y20b vbn vdd 0 mcml_buf
xl21  vdd inlo y21a y21b vbn vdd 0 mcml_buf
xl22  vdd inlo y22a y22b vbn vdd 0 mcml_buf
xl23  vdd inlo y23a y23b vbn vdd 0 mcml_buf
xl24  vdd inlo y24a y24b vbn vdd 0 mcml_buf
xl25  vdd inlo y25a y25b vbn vdd 0 mcml_buf
xl26  vdd inlo y26a y26b vbn vdd 0 mcml_buf
xl27  vdd inlo y27a y27b vbn vdd 0 mcml_buf
xl28  vdd inlo y28a y28b vbn vdd 0 mcml_buf
xl29  vdd inlo y29a y29b vbn vdd 0 mcml_buf
xl30  vdd inlo y30a y30b vbn vdd 0 mcml_buf
xl31  vdd inlo y31a y31b vbn vdd 0 mcml_buf
xl32  vdd inlo y32a y32b vbn vdd 0 mcml_buf
xl33  vdd inlo y33a y33b vbn vdd 0 mcml_buf
xl34  vdd inlo y34a y34b vbn vdd 0 mcml_buf
xl35  vdd inlo y35a y35b vbn vdd 0 mcml_buf
xl36  vdd inlo y36a y36b vbn vdd 0 mcml_buf
xl37  vdd inlo y37a y37b vbn vdd 0 mcml_buf
xl38  vdd inlo y38a y38b vbn vdd 0 mcml_buf
xl39  vdd inlo y39a y39b vbn vdd 0 mcml_buf
xl40  vdd inlo y40a y40b vbn vdd 0 mcml_buf
xwb   vbn 0 cparasitic c=50f

* ----------------------------------------------------------------------
* Ring bias loop
* ----------------------------------------------------------------------
* Opened in the same way at the amplifier's reference input xrb.vref, with
* the converter at a forced control voltage and the ring's load gates (nine
* slices) and the feed-forward capacitor as the real load on vpl.
.param ringpos=0.5
vctl  rctl 0 {0.3 + ringpos * (vdd - 0.6)}
xconv rctl ib_conv vtn vtp vcp vdd 0 v2i
xrb   rctl vtn vtp ib_ring vpl vcn vdd 0 vco_bias
iring 0 xrb.vref dc 0 ac 0
vrin  rin 0 {vdd - 0.2}
xrc1  rin rin ro1 ro2 vtn vcn vcn vpl vdd 0 vco_cell
xrc2  rin rin ro3 ro4 vtn vcn vcn vpl vdd 0 vco_cell
xrc3  rin rin ro5 ro6 vtn vcn vcn vpl vdd 0 vco_cell
xrc4  rin rin ro7 ro8 vtn vcn vcn vpl vdd 0 vco_cell size=3
xwpl  vpl 0 cparasitic c=15f

.control
set num_threads=1
save v(xmb.sense) v(xmb.ref) v(vbn)
ac dec 40 1k 10g

* loop gain, its crossing of unity and the phase lag there
let tl   = v(xmb.sense) / (v(xmb.ref) - v(xmb.sense))
let gain = mag(tl)
let lag  = (cph(tl)[0] - cph(tl)) * 180 / pi
let npts = length(gain)
let above = mean(gain gt 1) * npts
set ok = 1
if real(tl[0]) le 0
  echo "stab: the MCML bias loop gain is not negative feedback at low frequency"
  set ok = 0
end
if above lt 1 or above ge npts
  echo "stab: the MCML bias loop gain does not cross unity"
  set ok = 0
end
if $ok > 0
  let k = above - 1
  if gain[k] le 1 or gain[k+1] gt 1
    echo "stab: the MCML bias loop gain crosses unity more than once"
    set ok = 0
  end
end
if $ok > 0
  let g1 = db(gain[k])
  let g2 = db(gain[k+1])
  let frac = g1 / (g1 - g2)
  let lagu = lag[k] + frac * (lag[k+1] - lag[k])
  let pm = 180 - lagu
  echo "mcml_pm_deg = $&pm"
end

* ----------------------------------------------------------------------
* Ring bias loop
* ----------------------------------------------------------------------
* worst margin over five points from the low end to the high end of the window
set worst = 1000
set nbad = 0
foreach position 0 0.1 0.2 0.5 1
  alterparam ringpos = $position
  reset
  alter iinj acmag=0
  alter iring acmag=1u
  ac dec 40 1k 10g
  let tr     = v(xrb.rep) / (v(xrb.vref) - v(xrb.rep))
  let rgain  = mag(tr)
  let rlag   = (cph(tr)[0] - cph(tr)) * 180 / pi
  let rn     = length(rgain)
  let rabove = mean(rgain gt 1) * rn
  if real(tr[0]) le 0 or rabove lt 1 or rabove ge rn
    echo "stab: the ring bias loop gain has no single unity crossing at window position $position"
    set nbad = 1
  else
    let rk = rabove - 1
    if rgain[rk] le 1 or rgain[rk+1] gt 1
      echo "stab: the ring bias loop gain crosses unity more than once at window position $position"
      set nbad = 1
    else
      let rg1 = db(rgain[rk])
      let rg2 = db(rgain[rk+1])
      let rpm = 180 - (rlag[rk] + rg1 / (rg1 - rg2) * (rlag[rk+1] - rlag[rk]))
      echo "stab: ring bias margin $&rpm degrees at window position $position"
      let lower = rpm lt $worst
      if lower
        set worst = "$&rpm"
      end
    end
  end
end
if $nbad eq 0
  echo "ring_pm_deg = $worst"
end

.endc
* ----------------------------------------------------------------------
* Pump dummy buffer
* ----------------------------------------------------------------------
* The buffer holds the dummy node at vctrl as a unity follower, so its
* loop gain is T = H / (1 - H) with H = v(dummy) / v(vctrl) and vctrl
* driven. At 0.3 V the starved NMOS pair passes some common mode and the
* follower's gain reaches 1.004 to 1.009, which flips the sign of T below the
* dominant pole; H is therefore taken relative to its value at 10 Hz,
* which changes T only where it is far above one.
* The converter takes the same control voltage from a separate source, so
* the small signal does not move the pump currents into the dummy node.
* The pump has its own bias and static MCML levels with neither pulse
* asserted.
.param pumppos=0.5
vpsup  psup   0 {vdd}
xpbias psup 0 pb_mcml pb_ring pb_conv pb_pump bias
xpdm   pb_mcml pb_mcml 0 0 sg13_lv_nmos w=2u l=1u
xpdr   pb_ring pb_ring 0 0 sg13_lv_nmos w=2u l=1u
vpctl  pctl 0 dc {0.3 + pumppos * (vdd - 0.6)} ac 0
vpcnv  pcnv 0 dc {0.3 + pumppos * (vdd - 0.6)}
xpconv pcnv pb_conv pvtn pvtp pvcp psup 0 v2i
vphi   phi 0 {vdd}
vplo   plo 0 {0.75 * vdd}
vpte   pte 0 0
xpump  plo phi plo phi pvtn pvtp pvcp pctl pte pb_pump psup 0 pump
xpfilt pctl 0 loop_filter

.control
set num_threads=1
alter iinj acmag=0
alter iring acmag=0
set pworst = 1000
set pbad = 0
foreach position 0 0.5 1
  alterparam pumppos = $position
  reset
  alter iinj acmag=0
  alter iring acmag=0
  alter vpctl acmag=1
  ac lin 1 10 10
  let h0 = real(v(xpump.dummy) / v(pctl))
  set h0 = "$&h0"
  ac dec 40 1k 10g
  let hn     = v(xpump.dummy) / v(pctl) / $h0
  let tp     = hn / (1 - hn)
  let pgain  = mag(tp)
  let pn     = length(pgain)
  let pabove = mean(pgain gt 1) * pn
  if pabove lt 1 or pabove ge pn
    echo "stab: the pump buffer loop gain has no unity crossing at window position $position"
    set pbad = 1
  else
    let pk = pabove - 1
    if pgain[pk] le 1 or pgain[pk+1] gt 1
      echo "stab: the pump buffer loop gain crosses unity more than once at window position $position"
      set pbad = 1
    else
      let pph = cph(tp) * 180 / pi
      let pg1 = db(pgain[pk])
      let pg2 = db(pgain[pk+1])
      let ppm = 180 + pph[pk] + pg1 / (pg1 - pg2) * (pph[pk+1] - pph[pk])
      let pfu = frequency[pk] / 1e6
      echo "stab: pump buffer margin $&ppm degrees at $&pfu MHz, follower gain $h0 at window position $position"
      let plower = ppm lt $pworst
      if plower
        set pworst = "$&ppm"
      end
    end
  end
end
if $pbad eq 0
  echo "pump_pm_deg = $pworst"
end
* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
