noise bench: random jitter of the ring estimated from one cell's .noise
* ----------------------------------------------------------------------
* noise.sp  ring random jitter, estimated from one cell's .noise
* ----------------------------------------------------------------------
* Every figure here is an estimate. ngspice has no periodic noise
* analysis and its devices are silent in transient, so the noise of one
* delay cell held at its balanced point is taken from .noise, turned into
* time at the slew rate of the running ring, and added up over the
* ring's crossings as independent errors.
.include ../spice/vco.sp

* ----------------------------------------------------------------------
* Supply, bias and control
* ----------------------------------------------------------------------
vdd   vdd    0  {vdd}
xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias
xmb   ib_mcml vbn vdd 0 mcml_bias
xdp   ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u
xwvbn vbn 0 cparasitic c=30f

* control node held through 200 ohm, with the loop filter on it
vfs   vf_s   0  {0.45 * vdd}
rfs   vf_s   vctrl 200
xfilt vctrl 0 loop_filter
xconv vctrl ib_conv vtn vtp vcp vdd 0 v2i
xrb   vctrl vtn vtp ib_ring vpl vcn vdd 0 vco_bias

* ----------------------------------------------------------------------
* Running ring
* ----------------------------------------------------------------------
* en is low at the operating point, so the ring rests at a full steer
* during .noise and starts only in the transient.
ven   en_s   0  pwl(0 0 0.5n 0 0.55n {vdd})
ren   en_s   en 50
xvco  vtn vcn vpl vbn en outp outn vdd 0 vco
xl1   outp outn l1p l1n vbn vdd 0 mcml_buf
xl2   outp outn rclk vbn vdd 0 mcml2cmos
cl2   rclk 0 50f
xw1   outp 0 cparasitic c=10f
xw2   outn 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Cell at its balanced point
* ----------------------------------------------------------------------
* The replica's inputs sit on its own output, so both halves carry half
* the tail current and bal is the level where a ring cell crosses. The
* cell under test takes bal on both inputs and drives the next cell's
* inputs, as in the ring.
xrep  bal bal rpo bal vtn vcn vcn vpl vdd 0 vco_cell
vin   inp bal dc 0 ac 1
xcell inp bal cp cn vtn vcn vcn vpl vdd 0 vco_cell
xnext cp cn np nn vtn vcn vcn vpl vdd 0 vco_cell
xw3   cp  0 cparasitic c=3f
xw4   cn  0 cparasitic c=3f
xw5   np  0 cparasitic c=3f
xw6   nn  0 cparasitic c=3f
xw7   rpo 0 cparasitic c=3f

.control
set num_threads=1
set failed = 0

* A 20 ps step leaves 50 points in a period. Against 10 ps it moved every
* figure by under 1 % at every corner and halves the run time.
let tstep = 20e-12

* ----------------------------------------------------------------------
* Lock point
* ----------------------------------------------------------------------
* Runs 0 to 2 give the frequency at 0.45 vdd, 60 mV towards 1 GHz and
* then at the secant's estimate of 1 GHz, and run 3 is the final one at
* the secant's next estimate. The control node is moved with alter, so
* the deck is read only once. At ff_cold the ring's swing still grows
* until about 20 ns, so run 3 lasts 32 ns and takes its slew rate from
* the last 12 ns.
save xvco.r1p xvco.r1n vdd bal vctrl
let va = @vfs[dc]
set vnow = "$&va"
foreach k 0 1 2 3
  if $k gt 0
    alter vfs dc = $vnow
  end
  if $k lt 3
    tran 20p 12n
  else
    tran 20p 32n
  end

  * crossings of r1p - r1n either way, once the ring has settled
  linearize xvco.r1p xvco.r1n vdd
  let vd   = v(xvco.r1p) - v(xvco.r1n)
  let m    = length(vd)
  let v0   = vd[0,m-2]
  let v1   = vd[1,m-1]
  let t0   = time[0,m-2]
  let late = t0 gt 6e-9
  if $k = 3
    let late = t0 gt 20e-9
  end
  let rise = (v0 lt 0) * (v1 ge 0) * late
  let fall = (v0 ge 0) * (v1 lt 0) * late
  let any  = rise + fall
  let ncross = mean(any) * (m - 1)
  let nrise  = mean(rise) * (m - 1)
  if nrise lt 3
    echo "noise: the ring gave $&nrise rising crossings in run $k"
    set failed = 1
    let nrise = 3
    let ncross = 6
  end
  let tcr   = t0 + tstep * v0 / (v0 - v1 + 1e-30 * (1 - any))
  let last  = maximum(tcr * rise)
  let frst  = minimum(tcr * rise + (1 - rise))
  let fring = (nrise - 1) / (last - frst)
  let slope = any * abs(v1 - v0) / tstep

  let ghz = fring / 1e9
  echo "BENCH: run $k at vctrl $vnow V, ring at $&ghz GHz"

  * secant towards 1 GHz inside the window
  if $k lt 3
    let vsup  = v(vdd)
    let vnext = $vnow - 0.06
    if fring lt 1e9
      let vnext = $vnow + 0.06
    end
    if $k gt 0
      let kv = (fring - $fprev) / ($vnow - $vprev)
      if kv le 0
        echo "noise: the ring frequency does not rise with vctrl in run $k"
        set failed = 1
        let kv = 1e10
      end
      let vnext = $vnow + (1e9 - fring) / kv
    end
    if vnext lt 0.3
      let vnext = 0.3
    end
    if vnext gt vsup[0] - 0.3
      let vnext = vsup[0] - 0.3
    end
    set vprev = "$vnow"
    set fprev = "$&fring"
    set vnow  = "$&vnext"
  end

  * slew rate at the crossings, the same in both halves of the window
  if $k = 3
    let early = t0 lt 26e-9
    let nearly = mean(any * early) * (m - 1)
    let nlate  = mean(any * (1 - early)) * (m - 1)
    let slew   = mean(slope) * (m - 1) / ncross
    let slewa  = mean(slope * early) * (m - 1) / (nearly + 1e-9)
    let slewb  = mean(slope * (1 - early)) * (m - 1) / (nlate + 1e-9)
    if abs(slewb / slewa - 1) gt 0.03
      echo "noise: the ring's slew rate still moves from $&slewa to $&slewb V/s"
      set failed = 1
    end
    set fring = "$&fring"
    set slew  = "$&slew"
  end
end

* balanced level and control voltage of the final point
op
let vbal  = v(bal)
let vhold = v(vctrl)
set vbal  = "$&vbal"
set vhold = "$&vhold"

* ----------------------------------------------------------------------
* Output noise of the cell
* ----------------------------------------------------------------------
* The band starts at 100 MHz, a tenth of the ring frequency, because
* slower noise moves the frequency over many periods, which the loop
* tracks. By 100 GHz the cell's own load has cut the noise power density
* by three decades, so the integral has converged. The save list is
* dropped first, because .noise writes no vectors while one stands.
delete all
noise v(cp,cn) vin dec 20 1e6 1e11
setplot previous
let f    = frequency
let s2   = onoise_spectrum * onoise_spectrum
let n    = length(f)
let band = f[1,n-1] gt 1e8
let area = mean(band * (s2[0,n-2] + s2[1,n-1]) / 2 * (f[1,n-1] - f[0,n-2])) * (n - 1)
if area le 0
  echo "noise: the cell's output noise integrates to $&area V^2"
  set failed = 1
  let area = 1e-12
end
let vnoise = sqrt(area)

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* Eight crossings make one period of the four-stage ring. The loop
* corrects the ring at every data transition, and PRBS7's longest run
* leaves it alone for 7 to 8 UI, so the long-term figure inside the loop
* bandwidth adds up eight periods.
let cross  = vnoise / $slew
let period = cross * sqrt(8)
let long   = period * sqrt(8)

let uv     = vnoise * 1e6
let slewv  = $slew / 1e9
let ghz    = $fring / 1e9
let crfs   = cross * 1e15
let pefs   = period * 1e15
let lofs   = long * 1e15
if $failed = 0
  echo "vctrl_v = $vhold"
  echo "ring_ghz = $&ghz"
  echo "balanced_v = $vbal"
  echo "cell_noise_uv = $&uv"
  echo "slew_v_per_ns = $&slewv"
  echo "crossing_jitter_fs = $&crfs"
  echo "ring_period_jitter_fs = $&pefs"
  echo "longterm_jitter_fs = $&lofs"
else
  echo "noise: a run or the noise integral did not complete, no figures"
end
* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
