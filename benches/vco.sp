* vco testbench: open-loop ring through the test path
* ----------------------------------------------------------------------
* vco.sp  ring range, supply step and proportional step response
* ----------------------------------------------------------------------
.include ../spice/vco.sp

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* sel 0 and 1 force the window ends, sel 2 a supply step near lock and
* sel 3 a current step into vctrl near lock
.param sel  = 0
.param vf   = {sel == 0 ? 0.3 : (sel == 1 ? vdd - 0.3 : 0.45 * vdd)}
.param sup  = {sel == 2 ? 0.03 : 0}
.param inj  = {sel == 3 ? 1 : 0}
.param vlo  = {vdd - 0.3}

vdd   vdd    0  pwl(0 {vdd} 30n {vdd} 30.5n {vdd + sup})

* ring enable and test mode, CMOS
ven   en_s   0  pwl(0 0 5n 0 5.05n {vdd})
ren   en_s   en 50
vtest test_s 0  {vdd}
rtest test_s test_en 50

* forced control voltage
vfs   vf_s   0  {vf}
rfs   vf_s   vctrl_force 200

* 25 uA step into vctrl, about 20 mV across R1 and the switch; the source
* starts at vf so that it draws no current from the forced node
vinj  inj_s  0  pwl(0 {vf} 22n {vf} 22.03n {vf + inj})
rinj  inj_s  vctrl 40k

* idle pump inputs at MCML levels
vupp  upp    0  {vlo}
vupn  upn    0  {vdd}
vdnp  dnp    0  {vlo}
vdnn  dnn    0  {vdd}

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xmb   ib_mcml vbn vdd 0 mcml_bias
xconv vctrl ib_conv vtn vtp vcp vdd 0 v2i
xrb   vtn vtp ib_ring vpl vdd 0 vco_bias
xvco  vtn vpl vbn en outp outn vdd 0 vco
xpump upp upn dnp dnn vtn vtp vcp vctrl test_en ib_pump vdd 0 pump
xfilt vctrl 0 loop_filter
xforce vctrl_force vctrl test_en vdd 0 force_switch

* next stages: detector clock buffer, quarter-rate divider, rclk buffer
xl1   outp outn l1p l1n vbn vdd 0 mcml_buf
xl2   outp outn l2p l2n vbn vdd 0 mcml_buf
xl3   outp outn l3p l3n vbn vdd 0 mcml_buf
xl4   outp outn l4p l4n vbn vdd 0 mcml_buf
xl5   dqn dq outp outn dq dqn vbn vdd 0 mcml_dff
xl6   outp outn rclk vbn vdd 0 mcml2cmos
cl6   rclk 0 50f
xw1   outp 0 cparasitic c=10f
xw2   outn 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
set num_threads=1
save outp outn vctrl xvco.xc1.tail xvco.xc2.tail xvco.xc3.tail xvco.xc4.tail
set tailmin = 10
set fmin = -1
set fmax = -1
set fa = -1
set resp = -1
set lag = -1

foreach s 0 1 2 3
  alterparam sel = $s
  reset
  if $s = 0
    tran 5p 40e-9
  end
  if $s = 1
    tran 5p 25e-9
  end
  if $s gt 1
    tran 5p 44e-9
  end
  linearize outp outn xvco.xc1.tail xvco.xc2.tail xvco.xc3.tail xvco.xc4.tail

  * rising crossings of outp - outn, interpolated
  let tstep = 5e-12
  let vd   = v(outp) - v(outn)
  let n    = length(vd)
  let v0   = vd[0,n-2]
  let v1   = vd[1,n-1]
  let t0   = time[0,n-2]
  let rise = (v0 lt 0) * (v1 ge 0)
  let tcr  = t0 + tstep * v0 / (v0 - v1 + 1e-30 * (1 - rise))

  * lowest tail after the ring has started
  let late = time gt 10e-9
  let tl1  = minimum(v(xvco.xc1.tail) + 10 * (1 - late))
  let tl2  = minimum(v(xvco.xc2.tail) + 10 * (1 - late))
  let tl3  = minimum(v(xvco.xc3.tail) + 10 * (1 - late))
  let tl4  = minimum(v(xvco.xc4.tail) + 10 * (1 - late))
  let tl   = tl1
  if tl2 lt tl
    let tl = tl2
  end
  if tl3 lt tl
    let tl = tl3
  end
  if tl4 lt tl
    let tl = tl4
  end
  if tl lt $tailmin
    set tailmin = $&tl
  end

  * mean frequency over three windows
  let ta = 12e-9
  let tb = 25e-9
  if $s = 0
    let tb = 40e-9
  end
  if $s = 2
    let ta = 20e-9
    let tb = 30e-9
  end
  if $s = 3
    let ta = 14e-9
    let tb = 22e-9
  end
  let sel1 = rise * (t0 gt ta) * (t0 lt tb)
  let cnt  = mean(sel1) * length(sel1)
  let last = maximum(tcr * sel1)
  let frst = minimum(tcr * sel1 + (1 - sel1))
  let f1   = (cnt - 1) / (last - frst) / 1e9
  if cnt lt 4
    let f1 = -1
  end
  if $s = 0
    set fmin = $&f1
  end
  if $s = 1
    set fmax = $&f1
  end

  * supply step, window after it
  if $s = 2
    let sel2 = rise * (t0 gt 34e-9) * (t0 lt 44e-9)
    let cnt2 = mean(sel2) * length(sel2)
    let last = maximum(tcr * sel2)
    let frst = minimum(tcr * sel2 + (1 - sel2))
    let f2   = (cnt2 - 1) / (last - frst) / 1e9
    let dsup = abs(f2 / f1 - 1) * 100
    if cnt2 lt 4
      let dsup = 1000
    end
    set fa = $&dsup
  end

  * step response, period by period against the settled change
  * C1 keeps charging after the step and the periods keep shortening, so
  * the settled change is a line fitted to periods 4 to 8 and taken back
  * to each of the first periods.
  if $s = 3
    let pref = 1e-9 / f1
    let sela = rise * (t0 gt 22e-9)
    let prev = minimum(tcr * sela + (1 - sela))
    let plist = vector(8)
    let k = 0
    while k lt 8
      let selk = sela * (tcr gt prev + 1e-12)
      let next = minimum(tcr * selk + (1 - selk))
      let plist[k] = next - prev
      let prev = next
      let k = k + 1
    end
    let slope = (mean(plist[5,7]) - mean(plist[3,4])) / 2.5
    let dset = mean(plist[3,7]) - pref + slope * (vector(8) - 5)
    let frac = (plist - pref) / dset
    let rsum = (frac[0] + frac[1]) * 50
    let lps  = mean((1 - frac) * plist) * 8e12
    if abs(dset[0]) lt 1e-13
      let rsum = -1000
    end
    set resp = $&rsum
    set lag  = $&lps
  end
end

let fminv = $fmin
let fmaxv = $fmax
let supv  = $fa
let tailv = $tailmin
let respv = $resp
let lagv  = $lag
echo "fmin_ghz = $&fminv"
echo "fmax_ghz = $&fmaxv"
echo "supply_pct_per_30mv = $&supv"
echo "tail_v = $&tailv"
echo "pulse_response_pct = $&respv"
echo "pulse_lag_ps = $&lagv"
.endc
.end
