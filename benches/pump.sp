pump bench: pulse charge through the detector's gates, leakage and dummy tracking
* ----------------------------------------------------------------------
* pump.sp  charge pump pulse charge and static currents over the window
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, bias and converter
* ----------------------------------------------------------------------
.param xv    = 0.5
.param eu    = 0
.param ed    = 0
.param vhi   = {vdd}
.param vlo   = {0.75 * vdd}
.param tedge = 60p

vdd   vdd 0 {vdd}
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xmb   ib_mcml vbn vdd 0 mcml_bias
xdr   ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u
xwvbn vbn 0 cparasitic c=30f

* Iconv is read from a unit copy of the converter's cascoded mirror whose
* drain erep holds at vtp, where the converter's own diode side sits.
xconv vctrl ib_conv vtn vtp vcp vdd 0 v2i
xrep1 rsrc vtp vdd  vdd  sg13_lv_pmos w=20u l=0.3u  ng=4
xrep2 rdrn vcp rsrc rsrc sg13_lv_pmos w=20u l=0.3u  ng=4
vrep  rdrn rhold 0
erep  rhold 0 vtp 0 1
xwvtn vtn 0 cparasitic c=15f
xwvtp vtp 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Clock and data, 50 ohm sources at MCML levels
* ----------------------------------------------------------------------
* The clock rises at whole nanoseconds. The up gate's data input is high
* from 2.75 ns to 3.75 ns, over the clock's high phase from 3 ns, and the
* down gate's from 3.25 ns to 4.25 ns, over its low phase from 3.5 ns, so
* each run gives exactly one half-period pulse or none.
vckp  ckps 0 pulse({vlo} {vhi} {1n - tedge / 2} {tedge} {tedge} {500p - tedge} 1n)
vckn  ckns 0 pulse({vhi} {vlo} {1n - tedge / 2} {tedge} {tedge} {500p - tedge} 1n)
rckp  ckps ckp 50
rckn  ckns ckn 50
vxup  xups 0 pulse({vlo} {vlo + eu * (vhi - vlo)} {2.75n - tedge / 2} {tedge} {tedge} {1n - tedge} 20n)
vxun  xuns 0 pulse({vhi} {vhi - eu * (vhi - vlo)} {2.75n - tedge / 2} {tedge} {tedge} {1n - tedge} 20n)
vxdp  xdps 0 pulse({vlo} {vlo + ed * (vhi - vlo)} {3.25n - tedge / 2} {tedge} {tedge} {1n - tedge} 20n)
vxdn  xdns 0 pulse({vhi} {vhi - ed * (vhi - vlo)} {3.25n - tedge / 2} {tedge} {tedge} {1n - tedge} 20n)
rxup  xups xup 50
rxun  xuns xun 50
rxdp  xdps xdp 50
rxdn  xdns xdn 50

* ----------------------------------------------------------------------
* Detector's up and down gates and pump drivers
* ----------------------------------------------------------------------
xup   xup xun ckp ckn ua  uan vbn vdd 0 mcml_and
xdown xdp xdn ckn ckp da  dan vbn vdd 0 mcml_and
xwua  ua  0 cparasitic c=2f
xwuan uan 0 cparasitic c=2f
xwda  da  0 cparasitic c=2f
xwdan dan 0 cparasitic c=2f
xbu   ua  uan upp upn vbn vdd 0 mcml_buf
xbdn  da  dan dnp dnn vbn vdd 0 mcml_buf
xwupp upp 0 cparasitic c=5f
xwupn upn 0 cparasitic c=5f
xwdnp dnp 0 cparasitic c=5f
xwdnn dnn 0 cparasitic c=5f

* ----------------------------------------------------------------------
* Pump into the loop filter
* ----------------------------------------------------------------------
* vsense carries the pump's current into vctrl. The window point is held
* through 1 kohm, which moves vctrl by under 1 mV for the pulse charge.
vtest test_en 0 0
vpump vdd vdd_pump 0
xpump upp upn dnp dnn vtn vtp vcp pout test_en ib_pump vdd_pump 0 pump
vsense pout vctrl 0
xfilt vctrl 0 loop_filter
xwvc  vctrl 0 cparasitic c=10f
vhold vhs 0 {0.3 + xv * (vdd - 0.6)}
rhold vhs vctrl 1k

.control
set num_threads=1
save vdd vsense#branch vrep#branch vpump#branch vctrl xpump.dummy upp upn dnp dnn
set kpump = 8
set bad   = 0

* ----------------------------------------------------------------------
* Static currents and dummy tracking over the window
* ----------------------------------------------------------------------
op
let top = v(vdd) - 0.3
set top = "$&top"
dc vhold 0.3 $top 0.01
let ipstat = vrep#branch / $kpump
let leak   = abs(vsense#branch) / ipstat * 100
let offset = abs(v(xpump.dummy) - v(vctrl)) * 1000
let npts   = length(leak)
let half   = floor(npts / 2)
if npts lt 40
  echo "pump: the window sweep stopped after $&npts points"
  set bad = 1
  let half = 0
end
let leakmax = vecmax(leak)
let offmax  = vecmax(offset)
let isup    = vpump#branch[half] * 1e6
set leakmax = "$&leakmax"
set offmax  = "$&offmax"
wrdata pump_window.txt v(vctrl) ipstat
echo "BENCH: pump supply $&isup uA in the neither state at mid-window"

* ----------------------------------------------------------------------
* Pulse charge at three window points
* ----------------------------------------------------------------------
* Each run integrates the current into vctrl over 3 ns around the pulse,
* from sample 1040 to 2240 of 2.5 ps. The neither run's integral is taken
* off both pulse runs, and the same run's Iconv/8 gives Ip.
set emax = 0
set mmax = 0
set dmax = 0
echo "# vctrl_v q_up_fc q_down_fc q_expected_fc" > pump_pulses.txt
foreach x 0 0.5 1
  foreach s 0 1 2
    alterparam xv = $x
    alterparam eu = 0
    alterparam ed = 0
    if $s = 1
      alterparam eu = 1
    end
    if $s = 2
      alterparam ed = 1
    end
    reset
    tran 2.5p 6n
    linearize vsense#branch vrep#branch upp upn dnp dnn
    if length(vsense#branch) lt 2241
      echo "pump: transient stopped early at window point $x, state $s"
      set bad = 1
    else
      let q = mean(vsense#branch[1040,2240]) * 1200 * 2.5e-12
      if $s = 0
        let ip = mean(vrep#branch[1040,2240]) / $kpump
        let ineither = mean(vsense#branch[1040,2240])
        set qn = "$&q"
        set ip = "$&ip"
        set ineither = "$&ineither"
      end
      if $s = 1
        set qu = "$&q"
      end
      if $s = 2
        let qup   = $qu - $qn
        let qdown = $qn - q
        let qexp  = $ip * 0.5e-9
        let mis   = abs(qup - qdown) / ((qup + qdown) / 2) * 100
        let eup   = abs(qup - qexp) / qexp * 100
        let edown = abs(qdown - qexp) / qexp * 100
        let qufc  = qup * 1e15
        let qdfc  = qdown * 1e15
        let qefc  = qexp * 1e15
        echo "BENCH: point $x up $&qufc fC, down $&qdfc fC, Ip x 0.5 ns $&qefc fC"
        let vpoint = 0.3 + $x * ($top - 0.3)
        echo "$&vpoint $&qufc $&qdfc $&qefc" >> pump_pulses.txt
        if qup le 0 or qdown le 0
          echo "pump: a pulse charge has the wrong sign at window point $x"
          set bad = 1
        end
        if mis gt $mmax
          set mmax = "$&mis"
        end
        if eup gt $emax
          set emax = "$&eup"
        end
        if edown gt $emax
          set emax = "$&edown"
        end
        if $x = 0.5
          set qumid = "$&qufc"
          set qdmid = "$&qdfc"
          let ipua  = $ip * 1e6
          set ipmid = "$&ipua"
        end
      end

      * input crossing to half the pulse current, mid-window only
      if $x = 0.5 and $s > 0
        if $s = 1
          let din  = v(upp) - v(upn)
          let iout = (vsense#branch - $ineither) / $ip
        else
          let din  = v(dnp) - v(dnn)
          let iout = ($ineither - vsense#branch) / $ip
        end
        let tin  = 0
        let tout = 0
        let k = 1040
        while k lt 2240
          if tin = 0 and din[k] gt 0
            let tin = k * 2.5e-12
          end
          if tin gt 0 and iout[k] gt 0.5
            let tout = k * 2.5e-12
            break
          end
          let k = k + 1
        end
        if tin = 0 or tout = 0
          echo "pump: no pulse edge found in state $s"
          set bad = 1
        else
          let dly = (tout - tin) * 1e12
          echo "BENCH: state $s delay $&dly ps"
          if dly gt $dmax
            set dmax = "$&dly"
          end
        end
      end
    end
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $bad = 0
  echo "charge_mismatch_pct = $mmax"
  echo "charge_error_pct = $emax"
  echo "leak_pct = $leakmax"
  echo "buffer_offset_mv = $offmax"
  echo "q_up_fc = $qumid"
  echo "q_down_fc = $qdmid"
  echo "ip_ua = $ipmid"
  echo "delay_ps = $dmax"
end
* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
