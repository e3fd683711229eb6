* pump testbench: pump current over the vctrl window
* ----------------------------------------------------------------------
* pump.sp  charge pump current and leakage over the window
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param xv = 0.5
.param eu = 0
.param ed = 0
.param te = 0
.param vlo = {vdd - 0.3}

vdd   vdd    0  {vdd}
vtest test_s 0  {te * vdd}
rtest test_s test_en 50

* MCML pulse trains, 0.5 ns wide every 1 ns, 30 ps edges
vupp upp_s 0 pulse({vlo} {vlo + 0.3 * eu} 1n 30p 30p 0.47n 1n)
vupn upn_s 0 pulse({vdd} {vdd - 0.3 * eu} 1n 30p 30p 0.47n 1n)
vdnp dnp_s 0 pulse({vlo} {vlo + 0.3 * ed} 1n 30p 30p 0.47n 1n)
vdnn dnn_s 0 pulse({vdd} {vdd - 0.3 * ed} 1n 30p 30p 0.47n 1n)
rupp upp_s upp 50
rupn upn_s upn 50
rdnp dnp_s dnp 50
rdnn dnn_s dnn 50

* window point and converter input
vm    vc_s   0  {0.3 + xv * (vdd - 0.6)}
rm    vc_s   vctrl 50
vconv vconv_s 0 0.5
rconv vconv_s vconv 1k

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xconv vconv ib_conv vtn vtp vdd 0 v2i
xpump upp upn dnp dnn vtn vtp vctrl test_en vdd 0 pump
xfilt vctrl 0 loop_filter

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
set num_threads=1
save vm#branch
set emax  = 0
set leak  = 0
set upmid = 0
set dnmid = 0

foreach x 0.5 0 0.25 0.75 1
  foreach s 1 2 3 4
    if $s = 1
      alterparam eu = 1
      alterparam ed = 0
      alterparam te = 0
    end
    if $s = 2
      alterparam eu = 0
      alterparam ed = 1
      alterparam te = 0
    end
    if $s = 3
      alterparam eu = 0
      alterparam ed = 0
      alterparam te = 0
    end
    if $s = 4
      alterparam eu = 1
      alterparam ed = 1
      alterparam te = 1
    end
    alterparam xv = $x
    reset
    tran 5p 22n

    * average over 15 periods, as a pulse current where a train runs
    linearize vm#branch
    let iavg = mean(vm#branch[1200,4199])
    let ipulse = iavg / 0.5

    * up and down at mid-window first, then the errors against them
    if $x = 0.5
      if $s = 1
        set upmid = $&ipulse
      end
      if $s = 2
        set dnmid = $&ipulse
      end
    end
    if $s = 1
      let err = abs(ipulse / $upmid - 1) * 100
      if err gt $emax
        set emax = $&err
      end
    end
    if $s = 2
      let err = abs(ipulse / $dnmid - 1) * 100
      if err gt $emax
        set emax = $&err
      end
    end
    if $s gt 2
      let lk = abs(iavg) * 1e9
      if lk gt $leak
        set leak = $&lk
      end
    end
  end
end

let ipv = (abs($upmid) + abs($dnmid)) / 2 * 1e6
let mis = (abs($upmid) - abs($dnmid)) / (ipv * 1e-6) * 100
let emx = $emax
let lkx = $leak
echo "window_error_pct = $&emx"
echo "leak_na = $&lkx"
echo "ip_ua = $&ipv"
echo "mismatch_pct = $&mis"
.endc
.end
