* pump testbench: pulse current, leakage and delay over the vctrl window
* ----------------------------------------------------------------------
* pump.sp  charge pump over the window with the converter following
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param xv    = 0.5
.param eu    = 0
.param ed    = 0
.param te    = 0
.param pw    = 0.4n
.param per   = 1n
.param swing = {vdd / 4}

vdd   vdd    0  {vdd}
vtest test_s 0  {te * vdd}
rtest test_s test_en 50

* MCML pulse trains, 100 ps edges, 50 ohm sources and 5 fF of wire
vupp upp_s 0 pulse({vdd - swing} {vdd - swing * (1 - eu)} 1n 100p 100p {pw} {per})
vupn upn_s 0 pulse({vdd} {vdd - swing * eu} 1n 100p 100p {pw} {per})
vdnp dnp_s 0 pulse({vdd - swing} {vdd - swing * (1 - ed)} 1n 100p 100p {pw} {per})
vdnn dnn_s 0 pulse({vdd} {vdd - swing * ed} 1n 100p 100p {pw} {per})
rupp upp_s upp 50
rupn upn_s upn 50
rdnp dnp_s dnp 50
rdnn dnn_s dnn 50
xwup upp 0 cparasitic c=5f
xwun upn 0 cparasitic c=5f
xwdp dnp 0 cparasitic c=5f
xwdn dnn 0 cparasitic c=5f

* window point, which is also the converter input as in the loop
vm    vc_s   0  {0.3 + xv * (vdd - 0.6)}
rm    vc_s   vctrl 50

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xmb   ib_mcml ib_mcml 0 0 sg13_lv_nmos w=2u l=1u
xmr   ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u
vconv vdd vdd_conv 0
xconv vctrl ib_conv vtn vtp vcp vdd_conv 0 v2i
vpump vdd vdd_pump 0
xpump upp upn dnp dnn vtn vtp vcp vctrl test_en ib_pump vdd_pump 0 pump
xfilt vctrl 0 loop_filter
xwvc  vctrl 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
set num_threads=1
save vm#branch vconv#branch vpump#branch upp upn dnp dnn
set emax  = 0
set leak  = 0
set rup   = 0
set rdn   = 0
set upmid = 0
set dnmid = 0
set bad   = 0

* up, down, neither and test at each window point, mid-window first
foreach x 0.5 0 0.25 0.75 1
  foreach s 1 2 3 4
    alterparam eu = 0
    alterparam ed = 0
    alterparam te = 0
    if $s = 1
      alterparam eu = 1
    end
    if $s = 2
      alterparam ed = 1
    end
    if $s = 4
      alterparam eu = 1
      alterparam ed = 1
      alterparam te = 1
    end
    alterparam xv = $x
    reset
    tran 5p 14n

    * Charge over eight periods is read as a pulse of 0.5 ns, the width
    * between the input crossings. The converter supply current, two copies
    * of Iconv and its cascode bias of Iconv/10, normalises it.
    linearize vm#branch vconv#branch vpump#branch
    let iavg   = mean(vm#branch[1200,2799])
    let iconv  = mean(vconv#branch[1200,2799]) / 2.1
    let ipulse = abs(iavg) / 0.5
    let ratio  = ipulse / iconv

    if $x = 0.5
      if $s = 1
        set rup   = $&ratio
        set upmid = $&ipulse
        let isup  = mean(vpump#branch[1200,2799]) * 1e6
        echo "BENCH: pump supply $&isup uA with up pulses at mid-window"
      end
      if $s = 2
        set rdn   = $&ratio
        set dnmid = $&ipulse
      end
    end
    if $s = 1
      let err = abs(ratio / $rup - 1) * 100
      echo "BENCH: up   at $x of the window, $&ipulse A, Ip over Iconv $&ratio"
      if err gt $emax
        set emax = $&err
      end
    end
    if $s = 2
      let err = abs(ratio / $rdn - 1) * 100
      echo "BENCH: down at $x of the window, $&ipulse A, Ip over Iconv $&ratio"
      if err gt $emax
        set emax = $&err
      end
    end
    if $s gt 2
      let lk = abs(iavg) * 1e9
      echo "BENCH: state $s at $x of the window, $&lk nA into vctrl"
      if lk gt $leak
        set leak = $&lk
      end
    end
  end
end

* one long pulse each way, input crossing to half the settled current
set dmax = 0
foreach s 1 2
  alterparam xv  = 0.5
  alterparam te  = 0
  alterparam pw  = 2n
  alterparam per = 4n
  alterparam eu  = 0
  alterparam ed  = 0
  if $s = 1
    alterparam eu = 1
  end
  if $s = 2
    alterparam ed = 1
  end
  reset
  tran 5p 3.2n
  linearize vm#branch upp upn dnp dnn
  * The switch edges inject a short spike of the opposite sign, so the
  * current is compared with its settled value sign included.
  let iout = vm#branch - mean(vm#branch[100,190])
  let ifin = mean(iout[500,600])
  let iout = iout / ifin
  if $s = 1
    let din = v(upp) - v(upn)
  else
    let din = v(dnp) - v(dnn)
  end
  let tin  = 0
  let tout = 0
  let k = 190
  while k lt 600
    if tin = 0
      if din[k] gt 0
        let tin = k * 5e-12
      end
    end
    if tout = 0
      if iout[k] gt 0.5
        let tout = k * 5e-12
      end
    end
    let k = k + 1
  end
  if tin = 0
    set bad = 1
  end
  if tout = 0
    set bad = 1
  end
  let dly = (tout - tin) * 1e12
  let ifa = abs(ifin)
  echo "BENCH: edge $s delay $&dly ps, settled current $&ifa A"
  if dly gt $dmax
    set dmax = $&dly
  end
end

* figures, printed only when every crossing was found
if $bad = 0
  let ipv = ($upmid + $dnmid) / 2 * 1e6
  let mis = ($upmid - $dnmid) / (ipv * 1e-6) * 100
  let emx = $emax
  let lkx = $leak
  let dmx = $dmax
  echo "window_error_pct = $&emx"
  echo "leak_na = $&lkx"
  echo "ip_ua = $&ipv"
  echo "mismatch_pct = $&mis"
  echo "delay_ps = $&dmx"
end
.endc
.end
