* vco testbench: open-loop ring through the test path
* ----------------------------------------------------------------------
* vco.sp  ring range and supply response
* ----------------------------------------------------------------------
.include ../spice/vco.sp

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* sel 0 and 1 force the window ends, sel 2 the probe point, sel 6 the
* quadratic's lock estimate, sel 3 the lock point undisturbed, sel 4 the
* lock point 30 mV higher throughout and sel 5 a 40 mV supply step
.param sel   = 0
.param vlock = {0.45 * vdd}
.param vf    = {sel == 0 ? 0.3 : (sel == 1 ? vdd - 0.3 : (sel == 2 ? 0.45 * vdd : vlock))}
.param shift = {sel == 4 ? 0.03 : 0}
.param sup   = {sel == 5 ? 0.04 : 0}
.param tdist = 24n
.param vlo   = {vdd - 0.3}

vdd   vdd    0  pwl(0 {vdd + shift} {tdist} {vdd + shift} {tdist + 1n} {vdd + shift + sup})

* ring enable and test mode, CMOS
ven   en_s   0  pwl(0 0 5n 0 5.05n {vdd})
ren   en_s   en 50
vtest test_s 0  {vdd}
rtest test_s test_en 50

* forced control voltage
vfs   vf_s   0  {vf}
rfs   vf_s   vctrl_force 200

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
xrb   vctrl vtn vtp ib_ring vpl vcn vdd 0 vco_bias
xvco  vtn vcn vpl vbn en outp outn vdd 0 vco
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
save vdd outp outn xvco.xc1.tail xvco.xc2.tail xvco.xc3.tail xvco.xc4.tail
set tailmin = 10
set failed = 0
echo "# sel vctrl_v frequency_ghz" > vco_curve.txt
let td = 24e-9
let tstep = 5e-12

* Runs in a fixed order: each run and its linearized copy make two plots,
* so the disturbed runs read the undisturbed crossing times from tran10.
foreach s 0 1 2 6 3 4 5
  alterparam sel = $s
  if $s gt 2
    alterparam vlock = $vlock
  end
  reset
  * At 0.3 V and ss_cold the ring runs near 0.13 GHz and starts about
  * 8 ns after en, so the low end runs 60 ns for enough rising crossings.
  if $s = 0
    tran 5p 60e-9
  end
  if $s = 1
    tran 5p 25e-9
  end
  if $s = 2
    tran 5p 22e-9
  end
  if $s = 6
    tran 5p 22e-9
  end
  if $s gt 2
    if $s lt 6
      tran 5p 35.5e-9
    end
  end
  linearize vdd outp outn xvco.xc1.tail xvco.xc2.tail xvco.xc3.tail xvco.xc4.tail

  * crossings of outp - outn either way, interpolated
  let vd   = v(outp) - v(outn)
  let n    = length(vd)
  let v0   = vd[0,n-2]
  let v1   = vd[1,n-1]
  let t0   = time[0,n-2]
  let rise = (v0 lt 0) * (v1 ge 0)
  let fall = (v0 ge 0) * (v1 lt 0)
  let any  = rise + fall
  let tcr  = t0 + tstep * v0 / (v0 - v1 + 1e-30 * (1 - any))

  * lowest tail after the ring has started
  let late = time gt 10e-9
  let tl   = minimum(v(xvco.xc1.tail) + 10 * (1 - late))
  let tl2  = minimum(v(xvco.xc2.tail) + 10 * (1 - late))
  let tl3  = minimum(v(xvco.xc3.tail) + 10 * (1 - late))
  let tl4  = minimum(v(xvco.xc4.tail) + 10 * (1 - late))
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

  * mean frequency from rising crossings in a window
  let ta = 12e-9
  let tb = 25e-9
  if $s = 0
    let tb = 60e-9
  end
  if $s = 2
    let tb = 22e-9
  end
  if $s = 3
    let ta = 14e-9
    let tb = 35e-9
  end
  if $s = 4
    let ta = 14e-9
    let tb = 35e-9
  end
  let sel1 = rise * (t0 gt ta) * (t0 lt tb)
  let cnt  = mean(sel1) * length(sel1)
  let last = maximum(tcr * sel1)
  let frst = minimum(tcr * sel1 + (1 - sel1))
  let f1   = (cnt - 1) / (last - frst) / 1e9
  if cnt lt 4
    let f1 = -1
    set failed = 1
  end
  if $s = 0
    set fmin = $&f1
  end
  if $s = 1
    set fmax = $&f1
  end

  * frequency curve point, kept for the datasheet
  if $s lt 4
    let cvdd = v(vdd)
    let cvf  = 0.3
    if $s = 1
      let cvf = cvdd[0] - 0.3
    end
    if $s = 2
      let cvf = 0.45 * cvdd[0]
    end
    if $s = 3
      let cvf = $vlock
    end
    echo "$s $&cvf $&f1" >> vco_curve.txt
  end

  * lock point, quadratic through the window ends and the probe
  if $s = 2
    let fminv = $fmin
    let fmaxv = $fmax
    let xa = 0.3
    let vsup = v(vdd)
    let xb = 0.45 * vsup[0]
    let xc = vsup[0] - 0.3
    let sab = (f1 - fminv) / (xb - xa)
    let sbc = (fmaxv - f1) / (xc - xb)
    let qa  = (sbc - sab) / (xc - xa)
    let qb  = sab - qa * (xa + xb)
    let qc  = fminv - qa * xa * xa - qb * xa
    let disc = qb * qb - 4 * qa * (qc - 1)
    if abs(qa) lt 1e-6
      let vlockv = (1 - qc) / qb
    else
      if disc lt 0
        let disc = 0
        set failed = 1
      end
      let vlockv = (sqrt(disc) - qb) / (2 * qa)
    end
    if vlockv lt xa or vlockv gt xc
      set failed = 1
      let vlockv = xb
    end
    let kvcov = 2 * qa * vlockv + qb
    set vlock = $&vlockv
    set kvco = $&kvcov
    set fprobe = $&f1
    set xbv = $&xb
    set xcv = $&xc
  end

  * lock point, secant from the estimate to the nearest point across 1 GHz
  * The curve bends both ways over the window (the converter saturates at
  * the top, the ring slows sharply at the bottom at ss_cold), so the
  * quadratic alone missed 1 GHz by 17 % there.
  if $s = 6
    let v6 = $vlock
    let xb = $xbv
    let fp = $fprobe
    let vn = 0.3
    let fn = $fmin
    if f1 gt 1
      if fp lt 1 and xb lt v6
        let vn = xb
        let fn = fp
      end
    else
      let vn = $xcv
      let fn = $fmax
      if fp gt 1 and xb gt v6
        let vn = xb
        let fn = fp
      end
    end
    if f1 lt 0 or abs(fn - f1) lt 1e-3
      set failed = 1
    else
      let vlockv = v6 + (1 - f1) * (vn - v6) / (fn - f1)
      let kvcov = (fn - f1) / (vn - v6)
      set vlock = $&vlockv
      set kvco = $&kvcov
    end
  end

  * crossing list from 3 ns before the disturbance
  let sela = any * (t0 gt td - 3e-9)
  let prev = td - 3e-9
  let clist = vector(30)
  let k = 0
  while k lt 30
    let selk = sela * (tcr gt prev + 1e-13)
    let next = minimum(tcr * selk + (1 - selk))
    let clist[k] = next
    let prev = next
    let k = k + 1
  end
  if $s = 3
    let fref = f1
    let rc = clist
  end

  * static supply response against the undisturbed run
  if $s = 4
    let dsup = abs(f1 / tran10.fref - 1) * 100
    set supply = $&dsup
    if f1 lt 0 or tran10.fref lt 0
      set failed = 1
    end
  end

  * phase gained over the undisturbed run, positive when faster
  if $s = 5
    let phi  = tran10.rc - clist
    let after = (tran10.rc gt td) * (tran10.rc lt td + 10e-9)
    if clist[29] lt td + 10e-9
      set failed = 1
    end
  end

  * supply step: worst phase in 10 ns and fastest 2 ns stretch
  if $s = 5
    let stepph = maximum(abs(phi) * after) * 1e12
    let half = 0.5 / tran10.fref / 1e9
    let m = floor(2e-9 / half + 0.5)
    let peak = 0
    let k = 0
    while k + m lt 30
      let tk = tran10.rc[k]
      if tk ge td and tran10.rc[k+m] le td + 10e-9
        let rate = abs((phi[k+m] - phi[k]) / (tran10.rc[k+m] - tk)) * 100
        if rate gt peak
          let peak = rate
        end
      end
      let k = k + 1
    end
    set stepphase = $&stepph
    set steppeak = $&peak
  end
end

if $failed = 0
  echo "fmin_ghz = $fmin"
  echo "fmax_ghz = $fmax"
  echo "vlock_v = $vlock"
  echo "kvco_ghz_per_v = $kvco"
  echo "supply_pct_per_30mv = $supply"
  echo "step_phase_ps = $stepphase"
  echo "step_peak_pct = $steppeak"
  echo "tail_v = $tailmin"
else
  echo "vco: a window, crossing list or fit did not complete, no figures"
end
* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
