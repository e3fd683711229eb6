pd bench: decision point and 10 ps resolution of the phase detector
* ----------------------------------------------------------------------
* pd.sp  phase detector decision point and resolution
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
.param vhi  = {vdd}
.param vlo  = {0.75*vdd}
.param tdel = 0
.param tedge = 60p

vdd   vdd  0 {vdd}
xbias vdd  0 ib_mcml ib_ring ib_conv ib_pump bias
xmb   ib_mcml vbn vdd 0 mcml_bias

* other bias outputs into their consumers' diodes
xdr   ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u

* ----------------------------------------------------------------------
* Clock, 1 GHz, rising crossings at whole nanoseconds
* ----------------------------------------------------------------------
* benches/pd.py writes ring_clock.sp into the run folder: the ring's last
* stage at the corner, replayed at exactly 1 GHz into vco_buf, which
* drives ckp and ckn, phased so that ckp - ckn rises at whole nanoseconds.
.include ring_clock.sp

* the other clock users of the macro, and the clock wires
xqrate ckp ckn rdp rdn clk_q data_q vbn vdd 0 qrate
cclkq  clk_q  0 10f
cdataq data_q 0 10f
xrclk  ckp ckn rclk vbn vdd 0 mcml2cmos
crclk  rclk   0 50f
xwckp  ckp    0 cparasitic c=20f
xwckn  ckn    0 cparasitic c=20f

* The MCML divider would start metastable from the operating point.
.ic v(xqrate.half)={vdd} v(xqrate.halfn)={0.75*vdd}

* ----------------------------------------------------------------------
* Data, edges tdel after the clock's rising crossings at 2, 4, 6, 8 ns
* ----------------------------------------------------------------------
.param t2 = {2n+tdel-tedge/2}
.param t4 = {4n+tdel-tedge/2}
.param t6 = {6n+tdel-tedge/2}
.param t8 = {8n+tdel-tedge/2}
vdp   dps  0 pwl(0 {vlo} {t2} {vlo} {t2+tedge} {vhi} {t4} {vhi} {t4+tedge} {vlo}
+                {t6} {vlo} {t6+tedge} {vhi} {t8} {vhi} {t8+tedge} {vlo})
vdn   dns  0 pwl(0 {vhi} {t2} {vhi} {t2+tedge} {vlo} {t4} {vlo} {t4+tedge} {vhi}
+                {t6} {vhi} {t6+tedge} {vlo} {t8} {vlo} {t8+tedge} {vhi})
rdp   dps  dp 50
rdn   dns  dn 50

* ----------------------------------------------------------------------
* Detector and its loads
* ----------------------------------------------------------------------
xpd   dp dn ckp ckn upp upn dnp dnn rdp rdn vbn vdd 0 pd

* pump, its converter bias and the filter, held at mid-window
xpump upp upn dnp dnn vtn vtp vcp vctrl ten ib_pump vdd 0 pump
xv2i  vctrl ib_conv vtn vtp vcp vdd 0 v2i
xfilt vctrl 0 loop_filter
rhold vctrl vmid 1k
vmid  vmid 0 {vdd/2}
vten  ten  0 0
xwu1  upp 0 cparasitic c=5f
xwu2  upn 0 cparasitic c=5f
xwd1  dnp 0 cparasitic c=5f
xwd2  dnn 0 cparasitic c=5f

* retimed data to the rdata buffer; the quarter-rate interface is above
xrc1  rdp rdn rdo1 vbn vdd 0 mcml2cmos
xco1  rdo1 0 cparasitic c=10f
xwr1  rdp 0 cparasitic c=10f
xwr2  rdn 0 cparasitic c=10f

.control
set num_threads=1
save v(ckp) v(ckn) v(dp) v(dn) v(upp) v(upn) v(dnp) v(dnn) v(xpd.x) v(xpd.xn)

* decision of one transition at 2 ns, the sign of its net up minus down
* on-time
set lo = -80e-12
set hi = 80e-12
set fail = 0
set undecided = 0

* endpoints, up for early data and down for late data
* A detector that does not decide there has no decision point, so the
* checks below run at the clock crossing and count its errors.
foreach tend $lo $hi
  alterparam tdel = $tend
  reset
  tran 5p 3.6n
  let tstop = time[length(time)-1]
  if tstop < 3.59e-9
    set fail = 1
  end
  linearize v(upp) v(upn) v(dnp) v(dnn)
  let win = (time ge 2e-9) * (time lt 3.6e-9)
  let net = mean(win * ((v(upp) gt v(upn)) - (v(dnp) gt v(dnn)))) * length(time) * 5e-12
  set net = $&net
  if $tend < 0
    if $net < 0.2e-9
      set undecided = 1
    end
  else
    if $net > -0.2e-9
      set undecided = 1
    end
  end
  destroy all
end

* bisection, 8 steps of 160 ps down to 0.6 ps
set step = 0
if $undecided > 0
  set step = 8
  set lo = 0
  set hi = 0
  echo "pd bench: an endpoint did not decide, checks at the clock crossing"
end
while $step < 8
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam tdel = $mid
  reset
  tran 5p 3.6n
  let tstop = time[length(time)-1]
  if tstop < 3.59e-9
    set fail = 1
  end
  linearize v(upp) v(upn) v(dnp) v(dnn)
  let win = (time ge 2e-9) * (time lt 3.6e-9)
  let net = mean(win * ((v(upp) gt v(upn)) - (v(dnp) gt v(dnn)))) * length(time) * 5e-12
  if net > 0
    set lo = $mid
  else
    set hi = $mid
  end
  let next = $step + 1
  set step = $&next
  destroy all
end
let point = ($lo + $hi) / 2
set point = $&point

* ----------------------------------------------------------------------
* Clock edge to up and down
* ----------------------------------------------------------------------
* Data 0.1 UI before the decision point gives an up pulse after the
* rising clock at 2 ns, and 0.1 UI after it a down pulse after the falling
* clock at 2.5 ns. Crossings are interpolated from the vectors because
* meas would print its own figures.
set delays = ( -100e-12 100e-12 )
set clock_to_up = -1
set clock_to_down = -1
foreach side $delays
  let tside = $point + $side
  set tside = $&tside
  alterparam tdel = $tside
  reset
  tran 5p 3.6n
  let tstop = time[length(time)-1]
  if tstop < 3.59e-9
    set fail = 1
  end
  linearize v(ckp) v(ckn) v(upp) v(upn) v(dnp) v(dnn)
  let ckd = v(ckp) - v(ckn)
  if $side < 0
    let ckd = 0 - ckd
    let outd = v(upp) - v(upn)
    let k = 380
  else
    let outd = v(dnp) - v(dnn)
    let k = 480
  end

  * clock crossing at the pins
  let kend = k + 40
  while (k lt kend) & ((ckd[k] lt 0) | (ckd[k+1] gt 0))
    let k = k + 1
  end
  let tclock = time[k] + 5e-12 * ckd[k] / (ckd[k] - ckd[k+1])

  * first rising crossing of the pulse within 0.8 ns
  let j = k
  let jend = k + 160
  while (j lt jend) & ((outd[j] ge 0) | (outd[j+1] lt 0))
    let j = j + 1
  end
  let tpulse = time[j] + 5e-12 * outd[j] / (outd[j] - outd[j+1])
  let delay = (tpulse - tclock) * 1e12
  if k ge kend
    set fail = 1
  end
  if (j ge jend) & ($undecided < 1)
    set fail = 1
  end
  if $side < 0
    set clock_to_up = $&delay
  else
    set clock_to_down = $&delay
  end
  destroy all
end

* ten picoseconds either side, four transitions each
* A data edge before the decision point means the clock is late and must
* give up only, an edge after it must give down only. A decision is
* missing when its pulse is on for less than 0.1 ns, a fifth of the half
* period, and wrong when the opposite pulse is on for 50 ps or more.
set errors = 0
set offset = 0
foreach side -1 1
  let tside = $point + $side * 10e-12
  set tside = $&tside
  alterparam tdel = $tside
  reset
  tran 5p 10n
  let tstop = time[length(time)-1]
  if tstop < 9.99e-9
    set fail = 1
  end
  if $side > 0
    wrdata pd_clock.txt v(ckp) v(ckn)
  end

  * decision point against the clock crossing at the pins, from the
  * area under each normalised edge over 1.8 to 2.2 ns
  linearize v(ckp) v(ckn) v(dp) v(dn) v(upp) v(upn) v(dnp) v(dnn) v(xpd.x) v(xpd.xn)
  let ckd = v(ckp) - v(ckn)
  let dd  = v(dp) - v(dn)
  let win = (time ge 1.8e-9) * (time lt 2.2e-9)
  let fc  = (ckd - ckd[360]) / (ckd[440] - ckd[360])
  let fd  = (dd - dd[360]) / (dd[440] - dd[360])
  let off = $offset + (mean(win * (fc - fd)) * length(time) * 5e-12 - $side * 10e-12) * 0.5e12
  set offset = $&off

  * static swing of the exclusive-or at 1.9 ns, once both flip-flops
  * hold the same bit
  if $side > 0
    let sw = v(xpd.xn)[380] - v(xpd.x)[380]
    set swing = $&sw
  end

  let upon = v(upp) gt v(upn)
  let dnon = v(dnp) gt v(dnn)
  foreach tk 2e-9 4e-9 6e-9 8e-9
    let win = (time ge $tk) * (time lt $tk + 1.9e-9)
    let tup = mean(win * upon) * length(time) * 5e-12
    let tdn = mean(win * dnon) * length(time) * 5e-12
    if $side < 0
      let bad = (tup lt 0.1e-9) + (tdn ge 0.05e-9)
    else
      let bad = (tdn lt 0.1e-9) + (tup ge 0.05e-9)
    end
    let upps = tup * 1e12
    let dnps = tdn * 1e12
    echo "pd decision: side $side edge $tk up on $&upps ps, down on $&dnps ps"
    let cnt = $errors + bad
    set errors = $&cnt
  end
  destroy all
end

if $fail > 0
  echo "pd bench: a run failed or a clock crossing was not found, no figures"
else
  let e = $errors
  let o = $offset
  let s = $swing
  echo "errors_10ps = $&e"
  echo "offset_ps = $&o"
  echo "swing_v = $&s"
  if $undecided < 1
    echo "clock_to_up_ps = $clock_to_up"
    echo "clock_to_down_ps = $clock_to_down"
  end
end
.endc
.end
