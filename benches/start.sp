start bench: bias settling after a supply ramp
* ----------------------------------------------------------------------
* start.sp  start-up from slow and fast supply ramps
* ----------------------------------------------------------------------
.include ../spice/vco.sp

.param ramp=10n

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
xdecap  vdd 0 decap

* ----------------------------------------------------------------------
* Bias and its consumers
* ----------------------------------------------------------------------
* Each output reaches its consumer through an ammeter.
xbias vdd 0 ib_mcml_out ib_ring_out ib_conv_out ib_pump_out bias
vmcml ib_mcml_out ib_mcml 0
vring ib_ring_out ib_ring 0
vconv ib_conv_out ib_conv 0
vpump ib_pump_out ib_pump 0

xmcml  ib_mcml vbn vdd 0 mcml_bias
xv2i   vctrl ib_conv vtn vtp vcp vdd 0 v2i
xringb vctrl vtn vtp ib_ring vpl vcn vdd 0 vco_bias
* pump idle, driven by an MCML gate held at up and down low
xr3    vdd inlo 0 rppd w=0.5u l=10u
xr4    inlo 0   0 rppd w=0.5u l=30u
xdrive inlo vdd mlo mhi vbn vdd 0 mcml_buf
xpump  mlo mhi mlo mhi vtn vtp vcp vctrl tlo ib_pump vdd 0 pump
vtlo   tlo 0 0

* control node held mid-window by a divider
xr1 vdd vctrl 0 rppd w=0.5u l=20u
xr2 vctrl 0   0 rppd w=0.5u l=20u

* ring held still
ven en 0 0
xvco vtn vcn vpl vbn en ckp ckn vdd 0 vco

.control
set num_threads=1
save vbn vpl vtn vtp xbias.ngate vmcml#branch vring#branch vconv#branch vpump#branch

* ----------------------------------------------------------------------
* Two ramps
* ----------------------------------------------------------------------
* A line has settled at the last time it sits more than 2 % away from
* its value at the end of the run.
let settle = vector(2)
let reference = vector(2)
let run = 0
foreach ramp_end 10e-9 100e-6
  alterparam ramp=$ramp_end
  reset
  * With a 2 ns step limit the fast ramp stopped with a time step too
  * small at ff_cold (with vcn's diode at Iconv); 1 ns runs at every corner.
  if run eq 0
    tran 0.5n 5.01u 0 1n
  else
    tran 10n 105u 0 20n
  end
  let worst = 0
  foreach line vbn vpl vtn vtp xbias.ngate vmcml#branch vring#branch vconv#branch vpump#branch
    let trace = $line
    let final = trace[length(trace)-1]
    let outside = abs(trace - final) gt 0.02*abs(final)
    let last = vecmax(time*outside) - $ramp_end
    if last gt worst
      let worst = last
    end
  end
  let settle[run] = worst
  let reference[run] = abs(vmcml#branch[length(time)-1])
  let run = run + 1
end

* ----------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------
let settle_us = vecmax(settle)*1e6
if (vecmin(reference) gt 3e-6) & (vecmax(reference) lt 30e-6)
  echo "settle_us = $&settle_us"
else
  echo "start: reference current out of range in one run"
end
* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
