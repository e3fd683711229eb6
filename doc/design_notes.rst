.. ----------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ----------------------------------------------------------------------

===================
wavcdr design notes
===================

Each failure met while designing wavcdr is kept here with its cause and fix,
grouped by block. Figures name the bench and corner that showed them.

1. MCML gates and bias
======================

The failures met in the MCML family and its replica bias are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The replica amplifier could not pull vbn down to about 0.5 V.
     - An NMOS pair comparing the replica output with 0.75 vdd has no
       headroom for that output range.
     - A PMOS pair compares a third of the replica output with vdd/4.
   * - The replica bias was off by up to 5 % of the swing.
     - The mirror load's gate sat at another voltage than vbn, and the
       amplifier gain is only about 16.
     - The mirror load runs at the tail's current density; about 2 mV of
       error remains at the amplifier input.
   * - The flip-flop lost about 40 % of its held swing.
     - The off clock device conducted, because the clock pair sat at the
       same common mode as the upper pairs.
     - The detector's clock buffer returns its loads through one shared
       rppd, which lowers the clock by vdd/12 (vdd/8 left too little tail
       headroom at ss_cold).
   * - The master latch did not resolve in half a period at ss_hot, so no
       down pulse came at +10 ps (pd bench).
     - Regeneration gain of about 1.2.
     - Hold pair widened to 14 um (12 um still failed).
   * - Clock to up was 361 ps at tt.
     - Real gate input capacitance is about 15 fF, three times the table
       estimate.
     - Three clock buffers in parallel and an AND gate at half current,
       which gives 302 to 368 ps over the corners.
   * - A faster detector (latches at 1.5 unit currents, XOR and AND halves at
       more current into smaller loads, four clock buffers, a buffer on the
       retimed data) brought clock to up to 203 to 296 ps in the pd bench,
       but in the whole loop at tt it issued no full up or down pulse while
       the phase error was near 0.4 UI, so the loop drifted for 300 UI and
       missed the lock and jitter rows (256 UI, 74 ps).
     - Its up and down outputs reached only about 0 V of differential swing
       in the on state into the pump's input pair there. The lower pairs of
       the symmetric gates take inputs at the same common mode as the upper
       pairs and work in triode.
     - Reverted to the three-buffer detector, whose pulses reach +0.16 V in
       the same case. A faster detector needs level-shifted inputs for the
       lower pairs and stays open.
   * - On the extracted detector clock to down was 500.6 ps at tt and
       545.8 ps at ss_cold, and clock to up 435.6 ps at tt (pd bench).
     - Stage delays read from the extracted detector at tt: clock buffer
       40 ps, slave latch 170 ps to s1 and 200 ps to the retimed data,
       exclusive-or 87 ps, AND gate 128 to 144 ps, output buffer 25 ps. The
       retimed data also carried both MCML-to-CMOS buffers and their wire,
       and the AND gate at half current into 2 R_L charged the output
       buffer's input through about 3 kohm.
     - A unit buffer drives rdp and rdn from s2, the exclusive-or runs at
       two unit currents into R_L/2 and the AND gates at one unit current
       into R_L, for 0.8 mA more. Clock to up and down are now 399.6 and
       414.0 ps at tt.
   * - Clock to up and down stay above 350 ps on the extracted detector:
       399.6 and 414.0 ps at tt, 480.3 and 490.4 ps at ss_hot (pd bench).
       At ss_hot the bench still counts 4 wrong or missing decisions of 8
       at 10 ps, with an exclusive-or swing of 0.245 V.
     - Every stage has a time constant of 60 to 80 ps and the symmetric
       gates' lower pairs work in triode. Three further attempts were run
       on the extracted netlist at tt. Upper pairs wider than lower ones
       (exclusive-or 12 and 6 um, AND 6 and 3 um) moved delay from the AND
       gate to the exclusive-or and gave 414 ps again. Slave latches at
       twice the current gave 396 ps to up but 443 ps to down, as the clock
       slowed by 10 ps. An ideal 0.1 V shift on the AND gates' lower-pair
       inputs gave 401 ps, about 13 ps better.
     - Open. The largest remaining stage is the slave latch, 167 to 190 ps
       from its clock at tt; a faster slave needs its own clock buffer so
       that the clock does not slow.
   * - Upper devices at L = 0.2 um for a lower threshold were slower.
     - More gate capacitance for little headroom gained.
     - Back to 0.13 um.
   * - The pd bench read latches that were still metastable at t = 0.
     - The operating point leaves a symmetric latch balanced.
     - The swing is read at 1.9 ns, after the first clock edges.
   * - A loop break with an inductor at the amplifier output gave a false
       -16 degrees of margin.
     - It separated the compensation capacitor from the amplifier.
     - The stab bench injects at the amplifier input instead, which agrees
       with a true LC break there (89.4 against 89.2 degrees at tt).
   * - With the latches at 1.5 unit currents and the first master's wiring
       balanced (section 6), no transition 10 ps late gave a pulse on the
       extracted detector at ss_hot: errors_10ps = 4 (pd bench).
     - The first flip-flop's master hardly regenerated after the sampling
       edge: 10 ps after the decision point its outputs stayed within 30 mV
       of balance for 300 ps, and its slave closed on an undecided bit. The
       three unit clock buffers drove clock pairs now 1.5 times as wide, and
       the clock took 196 ps from 10 to 90 % of its swing. Hold pairs twice
       as wide (42 um) made the master slower still: the bisection ran to
       its -80 ps end without an up pulse.
     - Five unit clock buffers, with the shift resistor at R_L/15, for
       0.4 mA more at tt; the clock now takes 147 ps. With the data tracks
       also kept off the clock tracks (section 6), errors_10ps = 0 at
       ss_hot.
   * - In the whole loop at ss_hot the up and down pulses reached only
       0.04 to 0.05 V and the pump did not switch, so the loop never locked
       (loop bench, single-pulse runs).
     - The transparent replica latch's data path is faster than a
       flip-flop's clock path, so clkg led x by about 150 ps and the AND
       gates passed only the overlap.
     - One unit buffer between the replica latch and the replica XOR. Two
       made clkg lag x by 70 ps and cut the pulses from the other end. A
       replica toggled by alternating data was tried and dropped, because
       its divider starts metastable from the operating point.

2. Bias reference, buffers and quarter-rate interface
=====================================================

The failures met in the reference, the MCML-to-CMOS buffer and the
quarter-rate interface are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first MCML-to-CMOS buffer had 150 to 270 ps of delay and up to
       57 % duty cycle.
     - The amplifier's output edge was slow at the first inverter's
       threshold.
     - Twice the tail current, resized inverters, a higher threshold in the
       first inverter.
   * - The capture flop of the quarter-rate interface sampled about 0.94 ns
       into the bit at ss_hot, and the qrate bench saw pattern errors.
     - The capture clock came after the clk_q driver.
     - The divider's transmission gates run directly from the 500 MHz clock
       and the capture clock is taken from the divider output.
   * - The MCML divide by 2 started metastable from the operating point and
       took about 13 ns to resolve at ss_hot.
     - The divider is a symmetric loop.
     - The qrate bench starts it with an initial condition. The macro has
       no reset and needs none, because data_q is only read after lock.
   * - The MCML-to-CMOS delay moved 6 to 14 ps for a 30 mV supply step.
     - The inverters move about 3.5 % for 30 mV, and the amplifier's
       current follows vdd through vbn.
     - Four unit tails, a wider pair and one output inverter driven from
       the amplifier (3.6 to 11.7 ps). A current-starved first inverter was
       slower with no gain. The rest needs a supply-independent current and
       is open.
   * - The qrate and pd benches printed their intermediate measurements,
       which were read as figures.
     - ngspice prints every meas result.
     - Crossings are found from the vectors after linearize.
   * - Device comments after a star were read as device parameters.
     - In ngspice a star starts a comment only at the start of a line.
     - In-line comments use a dollar sign.
   * - The pd and qrate benches met their rows while the lane replay of the
       loop bench found clk_q divided by 1.54 to 6.75 in place of 4.
     - Both benches clocked their blocks from ideal 0.3 V sources with 30
       to 40 ps edges through 50 ohm. The ring's last stage through vco_buf
       gives ckp - ckn only 0.22 to 0.27 V peak to peak with 232 to 238 ps
       from 20 to 80 %.
     - Both benches replay the ring's last stage at the corner into vco_buf
       with every clock user of the macro on ckp and ckn, and the qrate
       bench counts ring periods in every clk_q period (row qrate_divide).
       On that clock clk_q holds two ring periods at tt and two to four at
       ss_cold, and the extracted detector misses 4 of its 8 decisions at tt
       and all 8 at ss_hot.
   * - On the replayed clock the divider did not divide by 4 and the
       detector lost its 10 ps decisions (rows qrate_divide and detector).
     - mcml_buf and one MCML stage drove about 100 fF a side (five detector
       clock buffers, the divider's clock pairs, the rclk buffer, 20 fF of
       wire) to 0.19 to 0.27 V peak to peak with 220 to 230 ps edges.
     - vco_buf holds the whole clock path from the ring: four stages of one,
       one, two and four unit currents into R_L, R_L, R_L/2 and R_L/4. On
       the replayed clock it gives 0.50 to 0.60 V with 160 to 180 ps edges
       (pd bench at ss_hot: 0.504 V, errors_10ps 0; qrate bench at ss_cold:
       divide_errors 0). Three units in the last stage gave 0.49 V, nine
       units in five stages 0.52 V with 361 ps of delay. The stage pole
       near 2 GHz at ss_hot (chain gain 13.6 at DC, 6.05 at 1 GHz) keeps
       the edges above 150 ps; the plan's 60 ps is not reached.

3. Ring, converter and loop filter
==================================

The failures met in the ring oscillator, its converter and bias, and the loop
filter are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ring stayed at its balanced point.
     - At 0.3 V of swing with nearly saturated loads the stage gain was
       below the square root of 2.
     - Swing raised to 0.4 V and a wider input pair.
   * - fmax was 1.04 GHz at ss_hot (vco bench).
     - A 0.3 um input pair has an fT of about 6 GHz there.
     - A 0.13 um pair with 15 fF timing capacitors on each output.
   * - The converter current stopped at about 85 uA at ss_hot.
     - The PMOS diode and R_deg used up the headroom.
     - A 20 um by 0.3 um PMOS and R_deg of 2.7 kohm.
   * - fmin was about 0.85 GHz at ff_cold.
     - A 1 um converter NMOS conducted at 0.3 V, over a 20 uA floor.
     - A 0.3 um device and a 10 uA floor.
   * - The ring bias loop oscillated at about 290 MHz.
     - The amplifier was too fast for the load-gate pole.
     - A slower amplifier with the feed-forward capacitor Cff as its
       compensation.
   * - A capacitor from vtp to vpl could not carry the proportional step.
     - vpl must move about twice as far as vtp, and a capacitive divider
       gives at most one.
     - A copy of Iconv through a resistor Rf drives vpl through Cff.
   * - The feed-forward diode made only 38 % of the needed load-gate slope
       at ss_hot (pulse_response_pct 39).
     - Its copy device dropped into triode there.
     - The resistor copy above, whose drop tracks the swing reference over
       corners (66 % at ss_hot).
   * - The ring frequency moved 0.5 to 1.9 % for a 30 mV supply step.
     - Ring-tail output conductance, the converter drain following vdd and
       the bias current moving the swing reference.
     - The converter NMOS and PMOS mirror are cascoded (0.24 to 1.68 %).
       The remaining part is open and listed in signoff/pending.
   * - The ring bias margin was 57 degrees at ff_cold with vctrl at 0.3 V
       (stab bench).
     - Cff of 0.5 pF left the amplifier's dominant pole too high at the
       lowest ring current.
     - Cff raised to 0.7 pF (62 degrees).
   * - The stab bench printed ring margins from a loop that was never
       driven.
     - Its AC source settings were made before the loop's reset, which
       restores them.
     - The settings are made after each reset.
   * - At tt the whole loop overshot by 0.35 UI after a half-UI start,
       and its jitter over the last 150 UI was 206 ps (loop bench).
     - With C1 of 25 pF the integral step was d/60, and during acquisition
       the integral path built up more frequency than the proportional path
       can slew against.
     - C1 raised to 100 pF (integral step near d/240). The loop then locked
       in 144 UI with 9.7 ps of jitter at tt.

   * - After a 40 mV supply step with a 1 ns edge the ring gained 110 ps of
       phase in 10 ns, with a 2 ns stretch 2.1 % fast, and moved 0.68 % per
       30 mV when settled (vco bench, tt).
     - The constant-gm core and its outputs moved 1.4 to 2.2 % per 30 mV,
       because the drains of xmn2, xmp1 and the output PMOS follow vdd. The
       unit ring tail at L = 0.5 um changes its current by 3.6 % per 100 mV
       of drain voltage (L = 1 um is no better), and the tail's drain follows
       vdd.
     - Low-voltage cascodes on both core mirrors and on every output, with
       gate diodes fed by core copies (0.07 to 0.15 % per 30 mV in a DC
       sweep); each ring tail and the converter's tail reference cascoded at
       a gate set by a quarter-Iconv diode.
   * - With the core cascode gates fed through rppd resistors the core still
       moved about 1 % per 30 mV (DC sweep, tt to ss_cold).
     - The gate diodes ran in strong inversion on a current that follows
       vdd, so the gates moved 20 mV for 40 mV of supply.
     - Gate diodes fed by core copies, a start-up pull on vcpb, and
       low-voltage cascodes on both sides, which make the drains of each
       mirror pair equal whatever the gates do.
   * - The converter current moved 1.2 % per 40 mV at ss_cold mid-window.
     - The vctrl follower that set the converter cascode gate ran out of
       headroom and reached 1.06 V, so the converter drain followed vdd; and
       with Rc at 1 kohm the converter PMOS ran at 70 mV of drain voltage.
     - Cascode gate from a stacked diode on the floor input, Rc 2 kohm and
       0.3 um PMOS cascodes (0.18 to 0.63 % per 30 mV at mid-window, DC).
       A gate fed by a quarter-Iconv copy had a zero-current state and
       never started; a gate one 28 kohm drop above the floor diode starved
       the converter at 37 uA at ss_cold.
   * - A stacked-diode cascode at the ring bias input left the bias output
       cascode no headroom, and the swing drop moved 1.4 % per 30 mV at
       ss_hot.
     - The input node sat at 0.86 V at ss_cold.
     - The swing mirror is cascoded at vcn by a wide device and its input is
       a single diode.
   * - With the cascodes the ring still gained 42 ps in 10 ns after the step
       and peaked at 1.27 % (vco bench, tt).
     - vtn took a 3 mV bump from the converter mirror's drains on the supply
       edge, and the fast-path copy of vtn passed it to the load gates
       (5 mV more Vsg).
     - The fast path is a half copy of the converter NMOS driven by vctrl,
       and vtn is held by 2 pF (peak 0.74 % at tt).
   * - vref lagged vdd by 19 mV during the supply edge.
     - The node's load to vss behind the 40 kohm swing resistor.
     - Ccs, 0.25 pF from vref to vdd.
   * - The bias outputs rose about 1 % after the step and took tens of
       nanoseconds to settle.
     - The bias gate lines moved against the rails their devices are
       referred to.
     - 1 pF from each gate line to its rail.
   * - The settled ring still moved 0.36 % per 30 mV (vco bench, tt).
     - The ring bias amplifier's offset moved 1.1 mV per 30 mV (DC sweep),
       because vdd moves the drains of xma6 and xma8 and of neither partner.
     - Mirrors at L = 2 um halved the offset (0.29 % per 30 mV at tt), but
       at W = 1 um their Vsg put the input pair in triode and the ring bias
       loop had positive feedback at the window bottom, and at W = 4 um the
       stab bench gave 35 degrees at tt. The mirrors are at L = 1 um and
       W = 2 um (0.79 mV per 30 mV, 75 to 79 degrees); the rest is open.
   * - The ring still ran 0.57 % fast in the first 2 ns after the step
       (vco bench step_peak_pct, tt).
     - vff lags vdd by Rf times its load to vss during the edge, and the
       loads' Vsg grows by about 2 mV.
     - The fast-path copy at 2.5 times the converter's current density
       (W = 4 um), which cut the 10 ns phase from 36 to 31 ps at tt with the
       2 um mirrors of the row above in place; the peak is open.
   * - After the attempts above the supply-step budget is still missed: the
       ring gains 42, 14, 36 and 41 ps in 10 ns (tt, ss_hot, ss_cold,
       ff_cold) against 30 ps, and its fastest 2 ns stretch is 0.58, 0.42,
       0.80 and 0.57 % against 0.4 % (vco bench). The best figures seen were
       31 ps and 0.56 % at tt, with mirrors that broke the ring bias loop.
     - The ring bias amplifier's offset still moves 0.8 mV per 30 mV, the
       converter mirror's drains put a charge on vtn at the edge, and vff
       lags vdd during the edge.
     - Open, listed in signoff/pending (ring_supply).
   * - The vco bench printed no figures at tt and ff_cold.
     - The immediate share of the pulse was read in a fixed 0.5 ns window,
       which holds no crossing when the ring runs below 1 GHz (0.96 GHz at
       the tt lock estimate).
     - The window is one half period of the undisturbed ring.
   * - The vctrl-driven fast path gave 125 % of the settled step at once
       (vco bench pulse_response_pct, tt and ss_hot).
     - Rf of 6.1 kohm was sized for the old half copy of Iconv.
     - Rf 4.9 kohm.
   * - The vco bench's control-pulse figures read 204, 130, 51 and 120 %
       immediate share and -3048 to +280 ps lag (tt, ss_hot, ss_cold,
       ff_cold), in the clean-clone CI run of commit 87e92fc and again
       since.
     - The 25 uA pulse went into a node held by the force switch and the
       200 ohm tester source, so most of it never reached C1, and the line
       fitted to the integral path was taken from a node still settling.
     - The pulse run was taken out of the vco bench. The model's block
       runs (benches/characterise.py) take the ring's phase response to a
       control-voltage pulse driven through 100 ohm into the converter's
       input, with no filter, and fit a dead time, an immediate share and
       three lags to it.
   * - At ff_cold the ring decayed from rest at 0.5 and 0.55 V forced and
       stayed still from 0.6 V to vdd - 0.3 V; at ff_cold with wcs
       passives it never reached 1 GHz. Where it ran, each node swung 0.29
       to 0.46 of vdd - vref (whole macro in test mode, en rising at 1 ns).
     - The stage gain at the output crossing, near (gm/ID)(vdd - vref)/2
       with loads close to saturation, fell to the square root of 2 as the
       tail current rose (1.41 at ff_cold from 0.6 V, DC and AC run of one
       cell at its balanced point). The swing reference, a bias current
       through 40 kohm, was 187 to 261 mV at cold against 434 mV at ss_hot.
     - Cross-coupled pair and new swing reference, in the rows below.
   * - With a cross-coupled pair at half the tail current and the old
       reference, the gain at the crossing was 1.97 to 2.55 at ff_cold.
     - The reference at cold.
     - A reference that does not fall at cold (rows below).
   * - A 1 um by 1 um PMOS diode across 85 kohm gave a reference of 466 to
       635 mV and held the ss_cold cells latched. With 16 um by 0.5 um
       (352 to 410 mV) the nodes swung 0.52 (ff_cold, 0.3 V) to 0.77
       (ss_hot, 0.78 V) of it, and fmax fell to 0.83 GHz at ss_hot.
     - The triode loads run saturated at low current, so a node crawls the
       last part of its swing; the last stage also drives the clock
       buffer, about 17 fF a side; the latch and the 15 fF timing
       capacitors slow the ring.
     - Linear rppd loads beside the triode loads, a last cell of three
       slices, no timing capacitors, a 12 um by 2 um diode across 83 kohm.
   * - The swing reference moved from 187 to 227 mV over the window at
       ss_cold.
     - Only the swing copy was cascoded at vcn, and xmr ran in triode at
       the window bottom.
     - The input diode is cascoded in the same way.
   * - A 22 kohm linear load raised the least share at ff_cold and 0.3 V
       from 0.62 to 0.75, but the replica loop railed at the bottom of the
       window at ss_cold.
     - Iconv is 5.2 uA there, and the resistor alone drew more than the
       slice at the full drop.
     - 88 kohm a slice, about 75 % of the slice current there.
   * - A replica scaled in width to half the slice set the ring's full
       drop 1.22 to 1.29 times the reference (three steered cells, DC).
     - Narrow devices do not scale with width.
     - The replica is one slice, each device one finger of its ring copy
       (0.98 to 1.00).
   * - A last cell with three fingers a device swung 0.63 to 0.78 of the
       reference on r4, against 0.71 to 0.93 with two wider fingers.
     - Not traced further.
     - Two fingers in every cell.
   * - With the cross-coupled tail equal to the main tail the nodes swung
       0.80 to 0.90 of the reference at the corners, but the macro drew
       about 0.75 mA more at tt at 1 GHz, and 6 um pairs slowed the ring
       by a quarter.
     - The main pair must first cancel the held current, so a latched
       cell needs much more current for the same frequency.
     - Cross-coupled tail 0.95 of the main tail, 3.6 um input pair, tails
       at 1.2 Iconv/2 a slice.
   * - With the hold switch to vss the operating point failed at ss_cold at
       vdd - 0.3 V with en low (whole macro).
     - The switch took r4n and the first cell's tail to 0 V through the
       pair.
     - The switch sinks a tail copy instead.
   * - The vco bench printed no figures at ss_cold.
     - The ring runs at 0.12 GHz at 0.3 V there and gave fewer than four
       rising crossings in 40 ns; then the quadratic through the window
       ends and the probe put the lock point at 1.17 GHz.
     - The low end runs 60 ns, and a probe run at the quadratic's estimate
       is followed by a secant step (0.998 GHz at ss_cold).
   * - After a 40 mV supply step the ring fell 103 ps behind in 10 ns at
       ss_hot with 0.5 V forced, and 63 ps at the lock point (vco bench).
     - A supply edge lifts vtn by about 1.3 mV, which raises the tail
       current while Cff holds the loads' Vsg; the latched cell's
       frequency falls with its swing, 2.6 % per 40 mV at a held vpl
       against 0.7 % for the plain cell, until the slow replica loop
       corrects it.
     - Ring bias amplifier tail at about 3 uA (23.6 ps at ss_hot, vco
       bench, before vcx); 4.5 uA left 49 degrees at ff_cold.
   * - The start bench stopped with a time step too small at tt, 51 ns
       into the 10 ns ramp, and at ff_cold; a 1 ns step limit or reltol
       of 1e-4 moved the stop but did not remove it.
     - The tails come up while the ring bias amplifier still holds the
       loads off, and the held latches snapped with no load on their
       nodes.
     - The cross-coupled cascodes take their gate from vcx, which a
       transmission gate connects to vcn only while en is high (start met,
       0.18 to 0.29 us, bench unchanged).
   * - With an NMOS pass switch alone fmax was 2.80 GHz at ss_cold. A PMOS
       beside it in its own well at vcn stopped the start bench again at
       tt.
     - vcn sits above vdd - Vth there, so vcx stayed low at the top of the
       window and the cross-coupled pairs were off.
     - A PMOS with its well at vdd beside it (start met at every corner).
   * - Still open: the nodes swing 0.77 to 0.95 of the reference over the
       window at the four corners, under 0.8 from about 0.4 to 0.5 V at
       tt, ss_hot and ff_cold, and 0.73 to 0.77 at ff_hot_low; the ring
       stops for about 6 ns after a step of the control from 0.3 V to
       vdd - 0.3 V (0.1 ns edge into the converter, no filter), as the
       ring before did for 12 ns at tt; after the 40 mV supply step the
       ring gains 42.4, 35.1, 33.7 and 59.0 ps in 10 ns (tt, ss_hot,
       ss_cold, ff_cold, vco bench).
     - The share is set by the triode loads' saturation near the full drop
       at mid-window. On the control step Cff moves vpl to its new value
       at once while vtn follows in about 4 ns and vcn in about 8 ns, so
       the loads are up to four times too strong for the tail current and
       the swing collapses. The supply figure moves by 10 ps with a few
       mV of lock point at ss_hot, because the latched cell's frequency
       falls with its swing.
     - Open, listed in signoff/pending.
   * - After en the ring sped up by 1.2 % at tt and 2.4 % at ss_cold over
       80 ns (loop bench's block runs), so the trim missed its 0.02 %
       tolerance in three checks at ss_cold and the loop released there
       slipped cycles for the whole run.
     - When en rises, vcn charges the cross-coupled cascode gates and lost
       50 mV; its diode at Iconv/4 (1 um by 2 um) took about 30 ns to bring
       it back, and the ring's rate follows vcn.
     - vcn's diode and copy, and the matching vcr pair in the converter,
       run at Iconv (4 um by 2 um); vcn recovers in about 10 ns and the
       ring's rate moves under 0.1 % from 16 to 80 ns at ss_cold
       (block run of the ring bias, outside CI).
   * - Answering a 20 mV, 0.5 ns pulse on the control node, the ring gains
       its whole 30 ps step within 1 ns, loses 23 ps of it over the next
       3 ns and regains it over 15 ns (tt, characterise's pulse run); at
       ff_cold it gave back 85 % (pulse bench). The loop bench gave 48.2 ps
       of jitter at ss_cold and 70.3 ps at ff_cold against 40 ps.
     - The fast path moves vpl with vctrl at once, while vtn, behind 2 pF,
       follows over about 4 ns. The ring's rate falls steeply with its tail
       current at a fixed load gate: a 3.7 mV, 0.5 ns bump on vtn alone
       moved the phase 42 ps back at tt (pulse run with the control held).
       So the late tail step slowed the ring again, and the replica loop
       took tens of nanoseconds to restore the swing.
     - Cx, 0.55 pF from the converter's source to vtn, passes part of each
       control step to the tails at once. The loop bench gives 21.1 and
       30.2 ps at ss_cold and ff_cold, and the gain bench, which refused
       its run at ff_cold before, gives d of 2.44 % there (signoff sim of
       commit a4f4b46). The ring still gives back part of the step and
       regains it slowly, so the pulse rows stay open (signoff/pending).
   * - A full tail step at once, to meet the pulse rows: Cvt removed, vcn's
       and vcr's capacitors at 0.1 pF, Cx 0.55 pF and a fast-path copy of
       6.6 um with 3.3 kohm. The pulse bench gave 0.3 to 12 % of give-back
       and the loop bench 19.4, 9.0, 38.1 and 28.7 ps (tt, ss_hot,
       ss_cold, ff_cold), but the ripple bench gave 101, 78.5 and 114 ps
       (tt, ss_cold, ff_cold) against 70 ps, and the ring gained 97, 63
       and 97 ps in 10 ns after the 40 mV supply step (clean-clone CI run
       of commit 17d5cb1, stopped after these benches).
     - With vtn and vcn free to move with the control, they also move with
       the supply: the converter mirror's drains put charge on vtn at a
       supply edge, and the larger, less degenerated fast-path copy lets
       vff follow vdd less closely. The new copy alone, with Cvt kept,
       gave 87.8 ps of ripple jitter at tt; with Cx of 1.5 pF beside Cvt
       81.8 ps; without Cvt, with Cx of 0.55 pF, 94.2 ps.
     - Not kept. The other attempts at the full step, judged by the pulse
       runs and the loop bench at ss_cold: Cx of 0.6 to 1.5 pF from vctrl
       loaded the filter node and cut the step within 1 ns to 14 of 33 ps;
       Rf at 1.8 times with Cx of 0.8 pF and Cvt of 0.5 pF overshot 20 %
       at ss_cold (61.3 ps there); Rf at 1.6 times, 57.8 ps; a 7.2 um copy
       with 3.0 kohm, 50.8 ps; vcn at 0.5 pF, 44.2 ps. Each moved the
       balance of load and tail steps at some corners only: the needed
       load-gate step against the fast path's differs by about 15 %
       between ss_cold and the other corners.

4. Charge pump
==============

The failures met in the charge pump are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The pump's down current collapses to about 0.15 uA at ss_cold
       (loop bench step deck) and its off down switch leaks 318 nA at
       ff_cold with vctrl at 0.3 V (pump bench).
     - The down switches are driven by NMOS followers from the MCML levels,
       so their drive follows vdd. No vdd-following shift serves both
       corners.
     - Replaced: each side now has MCML-to-CMOS amplifiers and gates that
       drive its switches from rail to rail (rows below).
   * - A redesigned pump with a vss-referred level shifter fed from the
       spare reference output (ib) had correct static currents at every
       corner, but its level shifters took 340 to 560 ps (pump bench), and
       with it the whole loop at tt did not lock within 460 UI: after a
       first run of up pulses the decisions stayed balanced while the phase
       drifted with the 0.2 % offset.
     - The slow shifters are the likely cause. It was not established.
     - The first pump (50 ps delay at tt) was kept, and its spare reference
       input ends in a diode. The redesign's first steps are recorded
       below.
   * - In that redesign, replica levels were 20 to 70 mV off, putting the up
       current 18 % high at the top of the window.
     - Mirrors with unequal fingers and unequal drain voltages.
     - Unit-finger mirrors and replicas that include the switch and its
       tail.
   * - In that redesign, the level shifter first took 600 to 900 ps and
       passed only 40 to 60 % of the static charge per pulse.
     - Each output swung 0.6 V with 20 uA into about 18 fF.
     - A resistor between the two outputs sets a smaller swing.
   * - The pump current over Iconv drifts by about 35 % over the window and
       up exceeds down by 26 % at mid-window (pump bench, tt).
     - The converter's PMOS mirror gained cascodes, and the pump's sources
       copy vtn and vtp without them.
     - The up source and the down reference are now cascoded copies of the
       converter's mirror at Iconv/8, the down source a low-voltage cascoded
       NMOS mirror of the second copy.
   * - With one MCML-to-CMOS chain a side, the pump took 255 ps (up) and
       182 ps (down) from its input crossing to half the pulse current, and
       the mid-window charge was 4.21 fC up against 5.89 fC down (pump
       bench, tt).
     - The mirror amplifier rises about 80 ps later than it falls, and a
       restoring inverter and a nor followed it; up and down used opposite
       edges.
     - Two amplifiers a side with crossed inputs, one for the vctrl switch
       and one for the dummy switch, each through one nor or nand (and one
       inverter on the up side), so that the switch turning on always does
       so on a fast edge and both share the current while both conduct.
   * - At ss_hot the amplifier outputs swung only 0.19 to 0.77 V, the up
       charge was 0.70 fC against 1.24 fC expected at 0.3 V and the delay
       was 422 ps (pump bench).
     - The 2 um mirror PMOS needs about 0.85 V to carry the 150 uA tail at
       105 C and 1.08 V.
     - Mirror PMOS of 6 um (ng = 2); the delay is now 198 ps at ss_hot and
       108 ps at tt.
   * - The down current was 7 to 16 % above Iconv/8 at tt while the up
       current was 4 % below to 8 % above it (static sweep with a unit
       replica of the converter's mirror).
     - The converter's cascoded PMOS copies change by about 12 % over 0.4 V
       of drain voltage, and the down reference copy drained into the NMOS
       gate at 0.3 V while the up copy drains near vctrl.
     - An NMOS level diode lifts the reference copy's drain to 0.6 to 0.8 V,
       near the up copy's. The copies' own drain dependence is still open
       (last row).
   * - A single-stage dummy buffer of an NMOS and a PMOS five-transistor
       amplifier on one output sat +9 mV off at 0.3 V and -24 mV off at
       vdd - 0.3 V (static sweep, tt and ss_hot).
     - Its gain was about 25, limited by the sg13_lv NMOS gm/gds of 20 to
       35, and the NMOS pair's diode half ran out of drain voltage at the
       top of the window.
     - The NMOS pair now drives a PMOS common-source stage with Miller
       compensation, at the mirror's current density; the PMOS pair drives
       the hold capacitor directly. Offset is 1.1 to 3.7 mV over the window
       (pump bench) and the margin 69 to 76 degrees (stab bench).
   * - The loop gain read as H / (1 - H) had no unity crossing at 0.3 V at
       any corner (stab bench).
     - The starved NMOS pair passes some common mode, so the follower's
       gain is 1.004 to 1.009 there and T changes sign below its dominant
       pole.
     - H is taken relative to its value at 10 Hz, which changes T only where
       it is far above one.
   * - After these fixes the charge mismatch is 10.6 % (tt), 7.4 %
       (ss_hot), 15.2 % (ss_cold) and 14.9 % (ff_cold), and the charge error
       9.3, 11.2, 13.6 and 10.4 % (pump bench).
     - At vdd - 0.3 V the up copy's cascode has about 0.1 V left and the up
       charge is 9 to 11 % short; at 0.3 V at ss_cold Ip is 0.75 uA and the
       down charge is 14 % short; at ss_cold the up copy runs 1 to 6 % and
       the down copy 8 to 10 % below the replica.
     - Open after the three attempts above. A wider up switch (4 um) and
       resized compensation devices changed these figures by under 0.5 %.
       Matching down to up by a slow servo on the dummy buffer's output
       current is the next step.
   * - In the loop at tt with the pump at Iconv/8, d from the weaker pulse
       charge was 1.43 % (down) against 1.94 % (up), under the 2.0 %
       target (loop bench).
     - Real pulses through the detector are narrower and lower than the
       pump bench's, so each carries about half the static charge.
     - Ip raised to Iconv/5, the copies' cascodes lengthened to 0.3 um as
       the converter's, and the filter's own C2 cut to 0.03 pF so that
       R1 x C2 with the node's other loads stays near 0.2 UI.
   * - The crossings run read pump_charge of 54 to 164 %.
     - The pump bench still took Ip as Iconv/8, and its reference copy had
       the converter's old 0.13 um cascode.
     - The bench takes Iconv/5 from a copy with the 0.3 um cascode; at the
       locked corners pump_charge is then 7.0 to 12.8 % and
       pump_charge_match 6.8 to 9.7 %.
   * - With the full-swing clock the loop dithered 68 ps at tt and 83 ps at
       ff_cold (loop bench, signoff sim), against 40 ps.
     - The detector now decides within a few ps, so each pulse is a whole
       bang-bang step of d = 3.4 % at tt (gain bench).
     - Ip back to Iconv/8 (the copies 2.5 um wide), d 2.13 % at tt. The
       down source keeps its 12.8 um: at 8 um, its own density, the charges
       differed by 10.2 % at ff_cold. Switches scaled by 5/8 as well
       matched them to 9.2 % at every corner but put 50 ps more delay in
       the pump at tt, and the loop there dithered 44 ps; not kept.

5. Whole-loop benches
=====================

The failures met in the whole-loop benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trim sweep read a control voltage that was still moving, and the
       check missed the 0.2 % offset.
     - C1 charges through the force switch, whose on-resistance is many
       kilohms, so a forced step takes hundreds of nanoseconds.
     - Each sweep point and check is its own run, and the control node
       starts at the forced value from the operating point.
   * - The first loop bench took about 12 CPU minutes at tt and retrimmed
       by repeating the whole run.
     - A 10 ps step limit over an 80 ns forced start, and retrims made
       from the main run.
     - Release at 30 ns, a 20 ps step limit, and 30 ns check runs before
       the single main run (5 to 7 CPU minutes a corner in CI).
   * - At ss_cold the loop bench stopped in the sweep.
     - At 0.35 V the ring runs near 0.26 GHz and gave too few edges in the
       window.
     - A sweep point whose ring is too slow to count is dropped, as it lies
       below every lock point; the trim still needs two points around the
       target.
   * - A run that did not lock stopped the loop bench, so the lock and
       error rows went unmeasured.
     - The lock measurement raised an error when the final window was not
       settled.
     - That case is its own exception, and the bench then reports the whole
       run as acquisition, so the rows fail with figures.
   * - At ss_hot and ss_cold the recovered-clock phase drifted about 1 ps
       per UI for the whole run, yet the lock row read 195 and 228 UI.
     - A band of 0.15 UI around the final mean phase accepts a slow
       frequency offset: a synthetic clock 0.1 % off the rate passed.
     - A straight-line fit of the phase over the last 150 UI that moves by
       more than 0.07 UI fails the lock; tests/test_clock.py holds the
       drifting, settling and dithering cases.
   * - The phase-step measurement of the proportional step stopped with
       "pairing is lost" at tt.
     - The ring's start from rest gives crossings a few femtoseconds
       apart, and the pairing check used the smallest crossing interval.
     - Crossings are taken from 5 ns before release, and the check uses the
       median interval.
   * - In the first single-pulse runs at tt (loop bench), the down pulse
       moved the ring by a third of the up pulse's step (0.48 against
       1.44 %).
     - The old pump's follower drive passed only part of a real pulse in
       the down direction.
     - The new pump (section 4); the loop bench now prints the step and the
       charge of one real up and one real down pulse at every corner.
   * - The first decision-point run of the spo bench swept the data 44 to
       370 ps after the clock instead of -45 to +45 ps.
     - With the loop held open the ring ran 0.4 % faster than in the
       check run, because the old pump's down switch still pulled on vctrl
       in test mode with PRBS data, and the run's own data had no
       transitions before the sweep.
     - A first run places one transition near each clock edge and measures
       where it arrives; the second run steps them by 3 ps from there.
   * - After the supply-rejecting ring bias was merged, the trim's first
       check missed the target by about 1 % at ss_hot and ss_cold, and
       three checks were only just enough.
     - The bias lines, now held by picofarad capacitors, are still
       settling at 24 ns, where the sweep ended, and at 30 ns, where the
       checks end.
     - The sweep runs to release as the checks do. The ring still drifts
       by about 0.25 % over the first 70 ns after release at ss_hot, which
       the loop corrects.
   * - With the faster drawn detector and the new pump the loop at ss_hot
       never locked: vctrl stayed at its forced value and the phase drifted
       0.7 UI over the last 150 UI (loop bench).
     - The gating clock clkg, from a transparent replica latch, led x by
       about 150 ps, so the up and down pulses reached only 0.04 to 0.05 V
       and the pump's converters did not switch.
     - One unit buffer after the replica latch (section 1); two made clkg
       lag x by 70 ps. A replica of the samplers toggled by alternating
       data would align them exactly, but its divider starts metastable
       from the operating point and the 10 ns pd bench saw garbage, so it
       was dropped.
   * - With the ring bias merged, rclk at ss_cold swung only 0.64 to 1.09 V
       and the loop bench found no clock edge after release.
     - The ring's swing at 1 GHz is about 0.13 V, and the unit output
       buffer gave only 0.16 V peak to peak differential into the
       detector's clock buffers, the rclk buffer and the divider.
     - A second, high-gain buffer (vco_buf.sp, three unit pairs on the unit
       tail) follows it; in the next loop run rclk toggled at every
       corner, although the clock still reached only 0.21 V peak to peak at
       ss_cold, so the drive stays marginal.
   * - ripple_jitter stayed over 70 ps at some corner in three rounds
       (ripple bench): 81 to 268 ps with the first ring and pump; 42.6 ps
       at tt with the cascoded ring bias, while the other corners did not
       lock; 40.1 to 76.0 ps (76.0 at ss_cold) with the new pump, the
       gating-clock buffer and the ring output buffer.
     - The ring still gains 37 to 45 ps in 10 ns after a 40 mV step at
       three corners, against its 30 ps budget, and the loop delay of 1.6
       to 2.1 UI slows the correction.
     - Open and listed in signoff/pending with the best figures; the ring
       budget and the loop delay are the work left.
   * - R1 x C1 was 97 UI at ff_cold against 120 UI (loop bench).
     - R1 and C1 both fall with bcs passives.
     - C1 raised from 100 to 125 pF.
   * - With lane_test co-simulated, the ring ran 0.067 % below the data
       rate at release in place of the trimmed 0.200 %, and the loop at tt
       locked in 22.9 UI in place of 39.9 UI (loop bench).
     - The logic's events move the integration steps, and the ring's rate
       depends on them: at tt with vctrl_force 0.4817 V the forced ring
       ran 0.200 % slow with the 20 ps step limit of the loop runs,
       0.049 % slow with the logic added, 0.116 % fast at 10 ps and
       0.206 % fast at 5 ps (30 ns check runs). So the ring's absolute
       rate in these runs is about 0.4 % off its converged value, while
       runs with the same netlist and steps agree to 0.0001 %.
     - The trim's check runs carry the same co-simulated logic as the loop
       run. The 5 ps limit costs about four times the CPU time, so the
       loop runs keep 20 ps. Frequencies of the ring from different
       benches are compared only within one step setting.
   * - The loop bench took 1468 CPU s at tt here and 2041 to 2610 s a
       corner in CI, so one corner alone exceeded 20 minutes; its 490 ns
       main run took 948 s of the 1468.
     - Any XSPICE element in the whole-macro deck costs timepoints and CPU
       time, with or without events on its inputs: a 15 ns forced run took
       797 timepoints and 12.1 CPU s without the lane logic, and 1117
       timepoints and 22.5 s with it co-simulated in Icarus (22.7 s with
       its output delays raised to 20 ps, 23.8 s with its inputs held,
       23.3 s with the input bridge alone, 17.2 s with Verilator as its
       simulator).
     - lane_test runs in Icarus after the transistor run on the run's own
       clk_q and data_q, read at vdd/2 (benches/lane_replay.py), since it
       loads nothing and drives nothing back into the macro. The trim's
       check runs no longer carry it, and the ring's rate no longer moves
       with its events.
   * - The default sparse solver set most of the whole-macro CPU time.
     - With the extracted detector the matrix is large enough for KLU to
       pay: a 130 ns loop run took 118 against 151 CPU s, and three 30 ns
       sweep runs 67 against 89 s, with ring frequencies within 0.013 %
       and edges within 0.35 ps of the default's. On the block decks it
       gave nothing (vco 197 against 186 s, qrate 136 against 136 s, pd
       139 against 155 s).
     - The whole-macro decks of the command benches use KLU; the block
       decks keep the default.
   * - With KLU the operating point failed in the model's ring block run
       at tt (loop bench) and in the first check run of the ripple bench at
       ss_cold ("Transient op failed, timestep too small"); the same check
       deck with the default solver ran in 21 CPU s.
     - Those operating points do not converge with KLU; why was not looked
       into.
     - A deck whose operating point fails with KLU runs again with the
       default solver, and the first log is kept beside it; the ring block
       runs keep the default solver.
   * - With the data start fixed per corner from the ring's phase at
       release, the first loop run at ss_hot started 0.27 UI late of its
       lock phase, slipped one bit and still drifted 0.09 UI over its last
       150 UI at 460 UI.
     - The lock phase of ss_hot (ckp 0.135 UI after the data centre) was
       not yet known and was taken as 0; the loop at ss_hot is also weak
       (d of 0.61 % against 2 %, rows loop_gain_low and loop_delay).
     - Lock phases per corner from the loop runs (tt 0.034, ss_hot 0.135,
       ss_cold 0.040, ff_cold 0.022 UI); the bench fails when its start
       lies outside 0.35 to 0.45 UI of the final mean phase. With the
       planned 0.40 UI the loop at ss_hot still slips one bit and does not
       settle within 460 UI, so its lock, error and jitter rows stand in
       signoff/pending.
   * - The spo bench took 1017 to 1143 CPU s a sample in CI and 415 to
       474 s here (eight samples, with the solver and runner above).
     - A sweep and up to three check runs of 30 ns, a 230 ns loop run, and
       two held runs of 82 ns at a 10 ps step for the flip-flop's own
       decision point.
     - Two trim runs (16 and 30 ns), with the control voltage and the
       ring's phase at release taken along the slope between them; one
       main run that repeats the last trim run up to release, steps 40
       data transitions across the retiming flip-flop's clock edge while
       still held, then releases the loop at its lock phase and measures
       one PRBS7 period; a second held run only when the sweep misses a
       boundary. 171 to 228 CPU s a sample. The decision point at the
       20 ps step lay within 4.5 ps of that at 10 ps on two samples.
   * - The forced ring's rate falls another 0.19 to 0.31 % after the 30 ns
       trim window and settles 5 to 15 ns later, with PRBS, toggling or no
       data (spo bench, eight samples at tt), so the loop and ripple
       benches release the ring about 0.2 to 0.3 % slower than trimmed
       (loop bench release_offset_pct, -0.25 % at tt for -0.20 % trimmed).
       A residual offset moved the spo figure of one sample by about
       0.2 UI per %.
     - The ring's bias is still settling at release.
     - The spo trim aims its window at the data rate plus 0.24 %, which
       leaves the settled ring within 0.07 % of the rate, and the bench
       fails when the held ring settles more than 0.1 % off. The loop and
       ripple benches still release at the window's rate; the ring's
       settling belongs to its rebuild.
   * - The vco bench read 3.68 GHz as fmax at ff_cold (clean-clone CI run
       of commit 4a205eb), where the forced ring had stopped.
     - The block deck counted crossings of the buffered clock, which still
       crosses zero on a few millivolts of residue once the ring's stages
       have stopped.
     - The bench runs the whole macro in test mode and reads a frequency
       only from the ring's own stage nodes, over a window in which every
       period crosses in ring order and every node swings at least 0.25
       of vdd - vref. The ring_running row counts the forced points that
       fail this. Where either end of the window gives no frequency, that
       figure stays unprinted, so its row fails as unmeasured while
       ring_running is still judged.

   * - At ss_cold the loop started 0.04 UI from its final phase instead
       of 0.40 UI, and the loop bench refused the run.
     - The check runs drove test_en from a DC source, the loop run through
       50 ohm from a step source; the ring then started 0.58 ns later in
       the loop run than in the check run whose phase set the data shift.
     - Every forced run drives test_en as the loop run does (start
       distance 0.39 UI at ss_cold, loop bench, signoff sim).
   * - The characterisation's ring sweep and the pd and qrate benches
       stopped at ss_cold, and the vco bench called the ring stopped at
       0.3 V there.
     - With the new ring and converter the ring runs near 0.1 GHz at 0.3
       to 0.35 V at ss_cold, which shows one or two periods in their
       windows.
     - The sweep runs such a level on to 60 ns, the ring-clock sweep drops
       it as the loop bench's sweep does, and the vco bench takes a first
       look at one period before its longer run.
   * - The spo bench refused every sample: the held ring settled 0.11 to
       0.15 % above the data rate.
     - Its trim allowed 0.24 % for the settling after release, which fell
       to 0.09 to 0.13 % with vcn's diode at Iconv.
     - The allowance is 0.12 %. Two of eight samples are still refused
       (signoff/pending, row spo).
   * - The start bench stopped at ff_cold with a time step too small.
     - A 2 ns step limit over the 10 ns supply ramp.
     - 1 ns (0.18 to 0.31 us over the corners).

6. Detector layout
==================

The detector is drawn by ``layout/pd.py`` in two rows of kit PCells facing
one routing channel, with each net on one Metal3 track. The failures met
while drawing and extracting it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The nmos PCell comes without a gate contact.
     - It draws bare gate fingers 0.18 um past the active.
     - The script adds a poly bar 0.12 um below the active, its contact
       0.24 um clear of the active (Cnt.e asks 0.14 um), and the gate via
       one strip pitch to the right of the last strip.
   * - KLayout DRC found 13 Sal.b errors between neighbouring rppd loads.
     - The rppd PCell draws SalBlock 0.2 um beyond its body, and parts were
       placed 0.4 um apart, under the 0.42 um rule.
     - A resistor's footprint reaches 0.25 um beyond its body, so two
       SalBlocks are 0.5 um apart.
   * - The first extracted detector printed no figures at tt: its down
       pulse came too late for the bench.
     - One 220 um row pair with a 0.45 um track pitch: c and cbar ran
       160 um side by side, 21 fF between them and 60 fF each, and x, s1
       and rdp carried about 35 fF.
     - The clock buffers sit between master and slave of xff1 and the
       replica latch between those of xff2, tracks are 0.7 um apart, each
       net takes the free track nearest its pins and keeps its complement
       off the tracks beside it, and each output buffer sits beside its
       gate. c now carries 36 fF, x 23 fF, ua and da under 10 fF.
   * - The extracted detector still prints no figures at tt, ss_hot and
       ss_cold; ff_cold gives errors_10ps = 0.
     - Clock to down is 500.6 ps at tt and 545.8 ps at ss_cold, past the
       bench's 0.5 ns search for the pulse (the schematic reached 497 ps at
       its slowest corner). A copy of the deck that searches 0.8 ns gives
       errors_10ps = 0 at both. At ss_hot x reaches 0.13 V of its 0.22 V swing
       in its half period (0.15 V on the schematic) and the down gate does
       not switch for data 10 ps late.
     - The bench now searches 0.8 ns. Faster gates (section 1) and a new
       placement (next row) followed.
   * - With the exclusive-or at the end of the lower row and the AND gates
       at the end of the upper row, x carried 23.5 fF, clkg 31 fF and the
       retimed data 18.5 fF (extraction), and x reached 0.13 V of its
       swing in half a period at ss_hot.
     - x crossed the channel to both gates, and clkg ran from the replica
       exclusive-or in the lower middle to the right end.
     - Each slave now faces the gates that its output drives: the
       exclusive-or, up gate and up buffer above, the retimed data buffer,
       replica exclusive-or, down gate and down buffer below. clkg falls to
       25 fF and s1 to 18.5 fF; x stays near 24 fF, most of it coupling to
       the exclusive-or's own devices and inputs under its track, since the
       gate is now twice as wide.
   * - signoff does not measure the detector row in ``signoff/pd.toml``.
     - It reports that bias, mcml_bias, pump, v2i, loop_filter and
       mcml2cmos have no layout, although the row's cell is pd and the
       others are listed only to be noted. Its item detector/schematic
       then simulates the extracted pd with the others' schematics.
     - None in the project; the row stands in ``signoff/pending`` with a
       tool reason.
   * - With the latches at 1.5 unit currents the extracted detector gave
       errors_10ps = 2 at ss_hot: data 10 ps late gave a 215 ps down pulse
       on rising transitions and none on falling ones (pd bench).
     - The first master's outputs were unbalanced, xff1_m 25.3 fF against
       xff1_mn 21.2 fF. m ran beside the tracks of its latch's hold node
       (4.8 against 3.1 fF) and of the port ckn (2.0 fF against none). Both
       swing at the sampling edge and kick one half only, which moves the
       decision one way for rising data and the other way for falling
       data. The script also paired net names loosely (dn with d).
     - Pairs now come from the cells' ports taken two by two, and both
       halves get the span of the two. Adjacent tracks for each pair put
       8.9 fF between m and mn and left 22.5 against 27.4 fF; hold pairs
       split in common centroid added 4 fF to each half; both were dropped.
       Kept: vss, m, vdd, mn and vbn stacked at the top of the channel
       (28.9 against 31.4 fF, and errors_10ps = 4 with no polarity left,
       section 1), each master beside its slave with the clock buffers and
       replica latch at the head of the rows (18.2 against 20.8 fF), the
       hold pair drawn as mirror images, and each half's verticals run on
       to its partner's track: 21.3 against 21.3 fF, 3.0 fF from each to
       the hold node and none to ckn.
   * - With five clock buffers (section 1) errors_10ps = 2 again at
       ss_hot: late rising transitions gave a 295 ps down pulse, late
       falling ones none.
     - With the masters beside their slaves, d ran beside cbar (3.2 fF)
       and dbar between c and cbar (3.2 fF to each), so each sampling edge
       kicked d alone. A first penalty for clock tracks beside data put
       dbar two tracks from cbar across an empty track, which the script
       then removed.
     - The data halves keep off any track whose nearest wire, up to three
       tracks away, is a clock or a latch's sense, hold or tail node; a
       new track opens where no such place is free, and empty tracks inside
       the channel stay (23 tracks). d takes 0.75 fF from c and 0.23 fF
       from cbar, dbar the reverse. errors_10ps = 0 at tt, ss_hot, ss_cold
       and ff_cold; clock to up is 383, 459, 411 and 331 ps. The block
       grows from 8121 to 9933 um2, with an empty stretch in the lower row
       under the clock buffers.

7. Model and lane logic
=======================

The failures met while building the real-number model, its block runs and
the lane logic are listed below. The model's figures come from the jtol
bench (``signoff sim``, all four corners) and from the loop runs of the
clean-clone CI run of commit 87e92fc replayed in the model.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - One immediate share and one lag did not fit the ring's response to a
       control pulse.
     - The response rises after a dead time, falls back by about half and
       recovers over about 8 ns, through the replica bias loop.
     - The model takes a dead time of 225 to 575 ps, an immediate share and
       three lags, some negative; the fit misses by 0.2 to 0.6 ps rms of a
       21 to 28 ps response.
   * - The detector's decision point with the pd bench's 0.3 V, 40 to
       60 ps clock edges lay 28 ps from the one that the ring's own clock
       gives (-60 against -31 ps at tt).
     - In the loop ckp and ckn carry about 0.27 V differential with 230 ps
       from 20 to 80 % at every corner, and the detector's clock buffers
       resolve later on that slope.
     - The block runs of the model clock the extracted detector with the
       ring's own waveform (its first four harmonics). The pd and pump
       benches keep their sharper clock; their offset_ps is not used by the
       model.
   * - The model locked 41 % early against the transistors at tt when it
       started at the trimmed 0.2 % rate offset.
     - The ring still drifts after its enable: at release it runs 0.28 %
       (tt) and 0.54 % (ff_cold) below the data rate, not 0.20 %.
     - The loop bench gives the model the ring's rate over its last three
       periods before release and the ring's age, and the model follows
       the drift table of its own block run. Lock then agrees within 1 %
       at tt and 19 % at ss_cold, and is 36 % late at ff_cold; without the
       drift ff_cold agrees within 2 % and tt misses by 38 %. The row
       stays open (signoff/pending).
   * - The up source drawn at half width still passed the jtol row.
     - 0.5 UIpp at 1 MHz asks for a tracking slope of 0.16 %, about half
       of the loop's slew capacity d/4.
     - The planted pump fault draws the up source at a tenth of its width;
       the model then misses the row at ss_hot, ss_cold and ff_cold
       (16480 to 20670 errors) and passes at tt, where it tolerates
       0.59 UIpp.
   * - A checker left out of step by the loop's acquisition kept counting
       for up to 500 ns after chk_en rose.
     - A checker out of step sees mismatches that form another PRBS7
       shift, and a reload waits for four errors in a row.
     - The checker starts a fresh load of seven bits when chk_en rises.
   * - The co-simulated scan read every bit one place late.
     - d_cosim's own output delay defaults to 1 ns, half of the 2 ns scan
       period.
     - The d_cosim model sets delay=1e-12.

Found in the block runs and not yet answered:

- Near lock the loop pulls its phase only weakly: on one spo sample,
  starts at the lock phase and 0.045 UI late of it came to rest 0.04 UI
  apart, so the spo figure depends on the start by a few hundredths of a
  UI.
- On spo sample 1 the retiming flip-flop's rising and falling decision
  points lie 19 to 27 ps apart over several runs, against the 20 ps zone
  that decision_point accepts; the sample passed in the run of this bench
  that stands, and would fail as unjudged in a run that found the wider
  zone.

- No second mode of the ring was found. The 3.68 GHz that the old vco bench
  read at ff_cold with vdd - 0.3 V forced was residue on the buffered
  clock while the ring's stages were still (section 5). The ring now runs
  at all seven forced points at every corner, and clk_q holds four ring
  periods at each (vco bench, rows ring_running and vco_divide).
- The whole-macro vco bench gives 70.7 ps and 1.54 % at tt for the 40 mV
  step at the die, against 41.7 ps and 0.72 % from the block deck that it
  replaced. The ring's last stage and ckp give the same phase there (70.9
  and 69.3 ps in one pair of runs), so the difference lies in the ring's
  surroundings in the macro, not in the clock buffer.
- At ff_cold the pulse charges that the loop bench takes from the control
  node's step (7.3 fC up, 4.7 fC down) are more than twice those of a pulse
  through the detector clocked by the ring's waveform (2.8 and 2.7 fC), so
  d_pct there (4.42 % in the run of commit 87e92fc) may be high.
- The spo bench refused two of eight samples at tt in the clean-clone CI
  run of commit fd81d8e (a 6.5 ps gap at sample 3's decision point, a
  0.026 UI drift on sample 5); in that of commit cb106c8, with Cx, all
  eight were judged, the worst at 0.061 UI. Sample 3's gap was not looked
  at again.
- The model's ring curve is read on ckp and ckn after the clock buffer,
  not on the ring's stage nodes, so a ring that stopped at a sweep level
  could be read from residue there; the vco bench's ring_running row,
  read on the stage nodes, is the check that the ring runs.
- filter_figures leaves the gate of the ring bias's xmfc (4 um by 0.3 um)
  off the control node's load, so r1c2_ui is slightly low.
