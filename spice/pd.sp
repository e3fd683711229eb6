* ----------------------------------------------------------------------
* pd.sp  multi-point phase detector, MCML
* ----------------------------------------------------------------------
.subckt pd dp dn ckp ckn upp upn dnp dnn rdp rdn vbn vdd vss

* data buffer
xbd    dp   dn   d    dbar vbn vdd vss mcml_buf

* clock buffer
* Five unit buffers in parallel drive the four clock pairs and the
* replica latch; with the latches at 1.5 unit currents three took 196 ps
* from 10 to 90 % of the clock swing at ss_hot, five take 147 ps. Their
* loads return through xrs, which lowers the clock by vdd/12 so that the
* lower pairs of the flip-flops switch nearer saturation and the off
* device stays below threshold while its latch holds. A larger shift
* costs the tails their 0.25 V at ss_cold.
xrs    vdd  vck  vss  rppd w=15u l=5.5u                 $ R_L/15 carrying five tails, vdd/12 shift
xbc1   ckp  ckn  c    cbar vbn vck vss mcml_buf
xbc2   ckp  ckn  c    cbar vbn vck vss mcml_buf
xbc3   ckp  ckn  c    cbar vbn vck vss mcml_buf
xbc4   ckp  ckn  c    cbar vbn vck vss mcml_buf
xbc5   ckp  ckn  c    cbar vbn vck vss mcml_buf

* samplers
xff1   d    dbar c    cbar s1   s1n  vbn vdd vss mcml_dff
xff2   d    dbar cbar c    s2   s2n  vbn vdd vss mcml_dff

* retimed data
* A unit buffer carries s2 to rdp and rdn, so that the two MCML-to-CMOS
* buffers and the wire to the divider do not load the exclusive-or input.
xbr    s2   s2n  rdp  rdn  vbn vdd vss mcml_buf

* transition detect
xxor   s1   s1n  s2   s2n  x    xn   vbn vdd vss mcml_xor

* gating clock
* The replica latch is held transparent and the replica exclusive-or has
* its other input held low, so clkg follows the buffered clock through
* the same cells and loads as s1 xor s2. The latch's data path is faster
* than a flip-flop's clock path. Without the buffer clkg led x by about
* 150 ps at ss_hot, which cut the up and down pulses in the loop to a
* fifth of a volt; with two it lagged x by 70 ps.
xrl    c    cbar vdd  vss  cl   cln  vbn vdd vss mcml_latch
xrb    cl   cln  cd   cdn  vbn vdd vss mcml_buf
xrx    cd   cdn  vss  vdd  clkg clkgn vbn vdd vss mcml_xor

* up and down gates
xup    x    xn   clkg clkgn ua   uan  vbn vdd vss mcml_and
xdown  x    xn   clkgn clkg da   dan  vbn vdd vss mcml_and

* pump drivers
* The symmetric gates swing only partly on at ss_hot when their inputs
* are short, so a unit buffer restores the full level before the pump.
xbu    ua   uan  upp  upn  vbn vdd vss mcml_buf
xbdn   da   dan  dnp  dnn  vbn vdd vss mcml_buf

.ends pd
