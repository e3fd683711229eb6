qrate bench: data_q against the falling edge of clk_q
* ----------------------------------------------------------------------
* qrate.sp  quarter-rate interface testbench
* ----------------------------------------------------------------------
vdd vdd 0 {vdd}

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xmcml ib_mcml vbn vdd 0 mcml_bias
xring ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u
xconv ib_conv ib_conv 0 0 sg13_lv_nmos w=2u l=1u
xpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u

* ----------------------------------------------------------------------
* Ring clock, 1 GHz, rising crossings at whole nanoseconds
* ----------------------------------------------------------------------
* benches/qrate.py writes ring_clock.sp into the run folder: the ring's
* last stage at the corner, replayed at exactly 1 GHz into vco_buf, which
* drives ckp and ckn, phased so that ckp - ckn rises at whole nanoseconds.
.include ring_clock.sp

* the other clock users of the macro, and the clock wires
xrclk ckp ckn rclk vbn vdd 0 mcml2cmos
crclk rclk 0 50f
xwckp ckp  0 cparasitic c=20f
xwckn ckn  0 cparasitic c=20f

* ----------------------------------------------------------------------
* Retimed data
* ----------------------------------------------------------------------
* PRBS7 bits change on the rising clock edges, starting at 1 ns, and are
* retimed on the falling edge by the detector's own flip-flop S2.
vdp dp_source 0 pwl(
+ 0 {vdd}  8n {vdd}  8.03n {0.75*vdd}  14n {0.75*vdd}  14.03n {vdd}  15n {vdd}
+ 15.03n {0.75*vdd}  20n {0.75*vdd}  20.03n {vdd}  22n {vdd}  22.03n {0.75*vdd}  26n {0.75*vdd}
+ 26.03n {vdd}  27n {vdd}  27.03n {0.75*vdd}  28n {0.75*vdd}  28.03n {vdd}  29n {vdd}
+ 29.03n {0.75*vdd}  32n {0.75*vdd}  32.03n {vdd}  36n {vdd}  36.03n {0.75*vdd}  38n {0.75*vdd}
+ 38.03n {vdd}  39n {vdd}  39.03n {0.75*vdd}  42n {0.75*vdd}  42.03n {vdd}  43n {vdd}
+ 43.03n {0.75*vdd}  44n {0.75*vdd}  44.03n {vdd}  46n {vdd}  46.03n {0.75*vdd}  48n {0.75*vdd}
+ 48.03n {vdd}  51n {vdd}  51.03n {0.75*vdd}  52n {0.75*vdd}  52.03n {vdd}  53n {vdd}
+ 53.03n {0.75*vdd}  54n {0.75*vdd}  54.03n {vdd}  55n {vdd}  55.03n {0.75*vdd}  57n {0.75*vdd}
+ 57.03n {vdd}  62n {vdd}  62.03n {0.75*vdd}  63n {0.75*vdd}  63.03n {vdd}  64n {vdd}
+ 64.03n {0.75*vdd}  68n {0.75*vdd}  68.03n {vdd}  71n {vdd}  71.03n {0.75*vdd}  74n {0.75*vdd}
+ 74.03n {vdd}  75n {vdd}  75.03n {0.75*vdd}  77n {0.75*vdd}  77.03n {vdd}  78n {vdd}
+ 78.03n {0.75*vdd}  80n {0.75*vdd}  80.03n {vdd}  82n {vdd}  82.03n {0.75*vdd}  83n {0.75*vdd}
+ 83.03n {vdd}  85n {vdd}  85.03n {0.75*vdd}  86n {0.75*vdd}  86.03n {vdd}  87n {vdd}
+ 87.03n {0.75*vdd}  88n {0.75*vdd}  88.03n {vdd}  90n {vdd}  90.03n {0.75*vdd}  91n {0.75*vdd}
+ 91.03n {vdd}  95n {vdd}  95.03n {0.75*vdd}  96n {0.75*vdd}  96.03n {vdd}  98n {vdd}
+ 98.03n {0.75*vdd}  101n {0.75*vdd}  101.03n {vdd}  103n {vdd}  103.03n {0.75*vdd}  104n {0.75*vdd}
+ 104.03n {vdd}  105n {vdd}  105.03n {0.75*vdd}  107n {0.75*vdd}  107.03n {vdd}  108n {vdd}
+ 108.03n {0.75*vdd}  109n {0.75*vdd}  109.03n {vdd}  112n {vdd}  112.03n {0.75*vdd}  113n {0.75*vdd}
+ 113.03n {vdd}  116n {vdd}  116.03n {0.75*vdd}  118n {0.75*vdd}  118.03n {vdd}  120n {vdd}
+ 120.03n {0.75*vdd}  122n {0.75*vdd}  122.03n {vdd}  123n {vdd}  123.03n {0.75*vdd}  124n {0.75*vdd}
+ 124.03n {vdd}  125n {vdd}  125.03n {0.75*vdd}  126n {0.75*vdd}  126.03n {vdd}  127n {vdd}
+ 127.03n {0.75*vdd}  128n {0.75*vdd}  128.03n {vdd}  135n {vdd}  135.03n {0.75*vdd}  141n {0.75*vdd}
+ 141.03n {vdd}  142n {vdd}  142.03n {0.75*vdd}  147n {0.75*vdd}  147.03n {vdd}  149n {vdd}
+ 149.03n {0.75*vdd}  153n {0.75*vdd}  153.03n {vdd}  154n {vdd}  154.03n {0.75*vdd}  155n {0.75*vdd}
+ 155.03n {vdd}  156n {vdd}  156.03n {0.75*vdd}  159n {0.75*vdd}  159.03n {vdd})
vdn dn_source 0 pwl(
+ 0 {0.75*vdd}  8n {0.75*vdd}  8.03n {vdd}  14n {vdd}  14.03n {0.75*vdd}  15n {0.75*vdd}
+ 15.03n {vdd}  20n {vdd}  20.03n {0.75*vdd}  22n {0.75*vdd}  22.03n {vdd}  26n {vdd}
+ 26.03n {0.75*vdd}  27n {0.75*vdd}  27.03n {vdd}  28n {vdd}  28.03n {0.75*vdd}  29n {0.75*vdd}
+ 29.03n {vdd}  32n {vdd}  32.03n {0.75*vdd}  36n {0.75*vdd}  36.03n {vdd}  38n {vdd}
+ 38.03n {0.75*vdd}  39n {0.75*vdd}  39.03n {vdd}  42n {vdd}  42.03n {0.75*vdd}  43n {0.75*vdd}
+ 43.03n {vdd}  44n {vdd}  44.03n {0.75*vdd}  46n {0.75*vdd}  46.03n {vdd}  48n {vdd}
+ 48.03n {0.75*vdd}  51n {0.75*vdd}  51.03n {vdd}  52n {vdd}  52.03n {0.75*vdd}  53n {0.75*vdd}
+ 53.03n {vdd}  54n {vdd}  54.03n {0.75*vdd}  55n {0.75*vdd}  55.03n {vdd}  57n {vdd}
+ 57.03n {0.75*vdd}  62n {0.75*vdd}  62.03n {vdd}  63n {vdd}  63.03n {0.75*vdd}  64n {0.75*vdd}
+ 64.03n {vdd}  68n {vdd}  68.03n {0.75*vdd}  71n {0.75*vdd}  71.03n {vdd}  74n {vdd}
+ 74.03n {0.75*vdd}  75n {0.75*vdd}  75.03n {vdd}  77n {vdd}  77.03n {0.75*vdd}  78n {0.75*vdd}
+ 78.03n {vdd}  80n {vdd}  80.03n {0.75*vdd}  82n {0.75*vdd}  82.03n {vdd}  83n {vdd}
+ 83.03n {0.75*vdd}  85n {0.75*vdd}  85.03n {vdd}  86n {vdd}  86.03n {0.75*vdd}  87n {0.75*vdd}
+ 87.03n {vdd}  88n {vdd}  88.03n {0.75*vdd}  90n {0.75*vdd}  90.03n {vdd}  91n {vdd}
+ 91.03n {0.75*vdd}  95n {0.75*vdd}  95.03n {vdd}  96n {vdd}  96.03n {0.75*vdd}  98n {0.75*vdd}
+ 98.03n {vdd}  101n {vdd}  101.03n {0.75*vdd}  103n {0.75*vdd}  103.03n {vdd}  104n {vdd}
+ 104.03n {0.75*vdd}  105n {0.75*vdd}  105.03n {vdd}  107n {vdd}  107.03n {0.75*vdd}  108n {0.75*vdd}
+ 108.03n {vdd}  109n {vdd}  109.03n {0.75*vdd}  112n {0.75*vdd}  112.03n {vdd}  113n {vdd}
+ 113.03n {0.75*vdd}  116n {0.75*vdd}  116.03n {vdd}  118n {vdd}  118.03n {0.75*vdd}  120n {0.75*vdd}
+ 120.03n {vdd}  122n {vdd}  122.03n {0.75*vdd}  123n {0.75*vdd}  123.03n {vdd}  124n {vdd}
+ 124.03n {0.75*vdd}  125n {0.75*vdd}  125.03n {vdd}  126n {vdd}  126.03n {0.75*vdd}  127n {0.75*vdd}
+ 127.03n {vdd}  128n {vdd}  128.03n {0.75*vdd}  135n {0.75*vdd}  135.03n {vdd}  141n {vdd}
+ 141.03n {0.75*vdd}  142n {0.75*vdd}  142.03n {vdd}  147n {vdd}  147.03n {0.75*vdd}  149n {0.75*vdd}
+ 149.03n {vdd}  153n {vdd}  153.03n {0.75*vdd}  154n {0.75*vdd}  154.03n {vdd}  155n {vdd}
+ 155.03n {0.75*vdd}  156n {0.75*vdd}  156.03n {vdd}  159n {vdd}  159.03n {0.75*vdd})
rdp dp_source dp 50
rdn dn_source dn 50
xwdp dp 0 cparasitic c=10f
xwdn dn 0 cparasitic c=10f

* The pump is left out, since its inputs load only the detector's output
* buffers and not the clock.
xpd  dp dn ckp ckn upp upn dnp dnn rdp rdn vbn vdd 0 pd
xwu1 upp 0 cparasitic c=5f
xwu2 upn 0 cparasitic c=5f
xwd1 dnp 0 cparasitic c=5f
xwd2 dnn 0 cparasitic c=5f

* retimed data to the rdata buffer and the divider's capture flop
xrdata rdp rdn rdata vbn vdd 0 mcml2cmos
crdata rdata 0 50f
xwrp rdp 0 cparasitic c=10f
xwrn rdn 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------
xdut ckp ckn rdp rdn clk_q data_q vbn vdd 0 qrate

* The MCML divider is symmetric and would start metastable from the
* operating point, so one of its start states is picked here.
.ic v(xdut.half)={vdd} v(xdut.halfn)={0.75*vdd}
xlcn clk_load  clk_q  0   0   sg13_lv_nmos w=1u l=0.13u
xlcp clk_load  clk_q  vdd vdd sg13_lv_pmos w=2u l=0.13u
xwc  clk_q 0 cparasitic c=7f
xldn data_load data_q 0   0   sg13_lv_nmos w=1u l=0.13u
xldp data_load data_q vdd vdd sg13_lv_pmos w=2u l=0.13u
xwd  data_q 0 cparasitic c=7f

* ----------------------------------------------------------------------
* MCML-to-CMOS buffer at vdd and 40 mV above
* ----------------------------------------------------------------------
* Each copy has its own bias chain and MCML source on its own supply, so
* that the step moves the input levels and vbn as it would on the die.
.param vstep = {vdd + 0.04}
vstep vddx 0 {vstep}
xbiasx vddx 0 ibx_mcml ibx_ring ibx_conv ibx_pump bias
xmcmlx ibx_mcml vbnx vddx 0 mcml_bias
xringx ibx_ring ibx_ring 0 0 sg13_lv_nmos w=2u l=1u
xconvx ibx_conv ibx_conv 0 0 sg13_lv_nmos w=2u l=1u
xpumpx ibx_pump ibx_pump 0 0 sg13_lv_nmos w=2u l=1u

vmp  mp_source  0 pulse({0.75*vdd}   {vdd}        1n 30p 30p 470p 1n)
vmn  mn_source  0 pulse({vdd}        {0.75*vdd}   1n 30p 30p 470p 1n)
vmpx mpx_source 0 pulse({0.75*vstep} {vstep}      1n 30p 30p 470p 1n)
vmnx mnx_source 0 pulse({vstep}      {0.75*vstep} 1n 30p 30p 470p 1n)
rmp  mp_source  mp  50
rmn  mn_source  mn  50
rmpx mpx_source mpx 50
rmnx mnx_source mnx 50

xdrv  mp  mn  mip  min  vbn  vdd  0 mcml_buf
xdrvx mpx mnx mipx minx vbnx vddx 0 mcml_buf
xm2c  mip  min  mout  vbn  vdd  0 mcml2cmos
xm2cx mipx minx moutx vbnx vddx 0 mcml2cmos
xcm   mout  0 cap_cmim w=5.8u l=5.8u
xcmx  moutx 0 cap_cmim w=5.8u l=5.8u

.control
set num_threads=1
save v(vdd) v(vddx) v(clk_q) v(data_q) v(mip) v(min) v(mout) v(mipx) v(minx) v(moutx) v(ckp) v(ckn) v(r4p) v(r4n)
tran 5p 130n
wrdata qrate_clock.txt v(r4p) v(r4n) v(ckp) v(ckn) v(clk_q)

* ----------------------------------------------------------------------
* Edge by edge
* ----------------------------------------------------------------------
* The bit captured at a falling edge of clk_q is the one that sat on
* rdp 0.35 ns before it, which is source bit floor(t - 1.95 ns).
* Crossings are found on a 5 ps grid from the vectors because meas would
* print its own figures.
linearize v(vdd) v(vddx) v(clk_q) v(data_q) v(mip) v(min) v(mout) v(mipx) v(minx) v(moutx)
let half = v(vdd)[0]/2
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let clk = v(clk_q) - half
let dq = v(data_q) - half
let checked = 0
let errors = 0
let rises = 0
let falls = 0
let dq_min = 1
let dq_max = -1
let i = 2000
while i lt 25200
  if (clk[i] ge 0) & (clk[i+1] lt 0)
    let tf = time[i] + 5e-12 * clk[i] / (clk[i] - clk[i+1])
    let index = floor((tf - 1.95e-9)/1e-9)
    let expected = prbs[index]
    let captured = dq[i+400] gt 0
    if captured ne expected
      let errors = errors + 1
    end
    let checked = checked + 1

    * first data_q crossing within 2 ns of the edge
    if captured ne (dq[i] gt 0)
      let j = i
      while (j lt i + 400) & ((dq[j] gt 0) eq (dq[j+1] gt 0))
        let j = j + 1
      end
      if j lt i + 400
        let tq = time[j] + 5e-12 * dq[j] / (dq[j] - dq[j+1])
        let delay = tq - tf
        if captured
          let rises = rises + 1
        else
          let falls = falls + 1
        end
        if delay lt dq_min
          let dq_min = delay
        end
        if delay gt dq_max
          let dq_max = delay
        end
      end
    end
  end
  let i = i + 1
end

* ----------------------------------------------------------------------
* MCML-to-CMOS buffer
* ----------------------------------------------------------------------
* One rising input crossing near 100 ns and one falling near 100.5 ns,
* each window holding exactly one crossing of input and output. The
* crossing index is the window start plus the count of grid points
* before it, then the time is interpolated.
let rise = (time ge 99.9e-9) & (time lt 100.45e-9)
let fall = (time ge 100.4e-9) & (time lt 100.95e-9)
let krise = 19980 - 1
let kfall = 20080 - 1

let in = v(mip) - v(min)
let out = v(mout) - v(vdd)[0]/2
let k = krise + floor(mean(rise * (in lt 0)) * length(in) + 0.5)
let tin_r = time[k] + 5e-12 * in[k] / (in[k] - in[k+1])
let k = krise + floor(mean(rise * (out lt 0)) * length(out) + 0.5)
let tout_r = time[k] + 5e-12 * out[k] / (out[k] - out[k+1])
let k = kfall + floor(mean(fall * (in gt 0)) * length(in) + 0.5)
let tin_f = time[k] + 5e-12 * in[k] / (in[k] - in[k+1])
let k = kfall + floor(mean(fall * (out gt 0)) * length(out) + 0.5)
let tout_f = time[k] + 5e-12 * out[k] / (out[k] - out[k+1])

let in = v(mipx) - v(minx)
let out = v(moutx) - v(vddx)[0]/2
let k = krise + floor(mean(rise * (in lt 0)) * length(in) + 0.5)
let tinx_r = time[k] + 5e-12 * in[k] / (in[k] - in[k+1])
let k = krise + floor(mean(rise * (out lt 0)) * length(out) + 0.5)
let toutx_r = time[k] + 5e-12 * out[k] / (out[k] - out[k+1])
let k = kfall + floor(mean(fall * (in gt 0)) * length(in) + 0.5)
let tinx_f = time[k] + 5e-12 * in[k] / (in[k] - in[k+1])
let k = kfall + floor(mean(fall * (out gt 0)) * length(out) + 0.5)
let toutx_f = time[k] + 5e-12 * out[k] / (out[k] - out[k+1])

let delay_r = tout_r - tin_r
let delay_f = tout_f - tin_f
let shift_r = abs(toutx_r - tinx_r - delay_r) * 1e12
let shift_f = abs(toutx_f - tinx_f - delay_f) * 1e12
let m2c_supply = shift_r
if shift_f gt shift_r
  let m2c_supply = shift_f
end
let m2c_duty = (tout_f - tout_r) / 1e-9 * 100
let m2c_ok = (delay_r gt 0) & (delay_r lt 0.45e-9) & (delay_f gt 0) & (delay_f lt 0.45e-9)
let dr_ps = delay_r * 1e12
let df_ps = delay_f * 1e12
echo "BENCH: mcml2cmos delay $&dr_ps ps rising, $&df_ps ps falling"

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if (checked ge 25) & (rises gt 0) & (falls gt 0)
  let dq_min_ns = dq_min*1e9
  let dq_max_ns = dq_max*1e9
  let pattern_errors = errors
  echo "dq_min_ns = $&dq_min_ns"
  echo "dq_max_ns = $&dq_max_ns"
  echo "pattern_errors = $&pattern_errors"
else
  echo "qrate: $&checked edges checked, $&rises rising and $&falls falling changes"
end
if m2c_ok
  echo "m2c_duty_pct = $&m2c_duty"
  echo "m2c_supply_ps = $&m2c_supply"
else
  echo "BENCH: mcml2cmos delay outside its window, no figures"
end
.endc
.end
