.. ----------------------------------------------------------------------
.. design_review.rst  review findings of the wavcdr plan
.. ----------------------------------------------------------------------

==========================
wavcdr design review table
==========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete failing cases through it.
The findings and the changes made to the plan are listed in the table below.
A covering run that does not exist yet is marked as pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pump current from the constant-gm bias moves Ip x R1 by 1.9 to 2.2
       times over corners, so the proportional step d spreads 1.6 to 1.8
       times and one end either dithers over 40 ps or locks too slowly.
     - serious
     - Pump currents are mirrored from the control converter, so
       d = R1 / (k x R_deg) is a ratio of rppd values and a mirror ratio.
       Target d of 1.2 to 1.7 %, R1 x C2 at most 0.25 UI, pump delay at
       most 0.3 UI, integral step at most d/40.
     - loop bench prints d_pct and vctrl_lock_v at every corner; jitter
       and lock rows.
   * - R2
     - A symmetric-load ring cell does not fit 1.08 V at ss_cold (tail
       headroom 0.02 to 0.14 V), the converter is off at 0.3 V there, and
       the tail drain follows vdd.
     - serious
     - Low-swing cells with PMOS triode loads held by a replica loop, a
       converter with a floor current, headroom budgeted at ss_cold.
     - vco bench at both window ends at every corner, printing tail_v and
       supply_pct_per_30mv; ring_bias_stability row.
   * - R3
     - Driven at MCML levels, the off NMOS down switch conducts 0.1 to
       0.4 mA into vctrl at 0.3 V at ff_cold.
     - serious
     - Level-shifted drive of both steering pairs, dummies returned to a
       fixed mid-window bias.
     - pump bench at three points of the window in all three states at
       every corner in CI (rows pump_charge_match, pump_charge,
       pump_leakage); loop bench d_up_pct and d_down_pct.
   * - R4
     - A constant-gm tail makes the MCML swing move about 2 times over
       corners, beyond the 1.6 times that the gates tolerate.
     - serious
     - A replica loop sets every MCML tail so that I x R_L equals vdd/4.
     - mcml_bias_stability row; swing_v printed by the pd bench.
   * - R5
     - Lock time swings 3 times with the start phase inside a 0.1 UI band,
       and the model starts from a different phase than the transistors.
     - serious
     - Lock band of 0.15 UI around the final mean phase; the pd bench
       finds the decision point by bisection; the model starts from the
       measured state at release and reports its worst lock.
     - loop bench lock_ui; pd bench offset_ps; the model comparison and
       jtol worst_lock_ui are pending with the model.
   * - R6
     - 100 pF of decoupling behind 1 nH rings with Q of 16, so the die sees
       about 68 mVpp, and the rclk buffer adds jitter outside the loop.
     - serious
     - Three quarters of the decoupling behind an rppd of about
       sqrt(L/C); budget of 25 ps ring and 10 ps output path at the die.
     - ripple bench (jitter_pp_ps, die_ripple_mv); vco bench
       supply_pct_per_30mv.
   * - R7
     - A whole-loop run at forced 1 ps steps takes 13 to 22 CPU minutes,
       so CI cannot close in 30 minutes.
     - serious
     - No forced step below 5 ps, interpolated crossings, trim from one
       short sweep and a check window, near-locked ripple and spo starts,
       minutes set on every bench.
     - each whole-loop bench prints cpu_s; CI wall time in the README.
   * - R8
     - A self-synchronising PRBS7 checker counts each error three times.
     - moderate
     - The checker loads from seven received bits, then runs free and
       reloads after a run of errors.
     - pending with the lane logic and its bench.
   * - R9
     - data_q launched on the rising edge of clk_q races the lane logic's
       capture at ff_cold (hold slack -0.12 to +0.08 ns).
     - moderate
     - data_q is launched on the falling edge of clk_q.
     - qrate bench dq_min_ns and dq_max_ns at every corner in CI (rows
       data_q_launch and data_q_delay).
   * - R10
     - The lane logic is absent from the transistor runs.
     - moderate
     - The loop bench runs lane_test on its own clk_q and data_q: first
       co-simulated through d_cosim, now replayed in Icarus after the
       transistor run (design notes, section 5).
     - lane_check row (loop bench).

2. Second review
================

A second reading of the plan raised the cases below. Each is listed with how
the design answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Answer
     - Covered by
   * - S1
     - With data_q stuck low, the PRBS7 checker loads seven zeros, predicts
       zero for ever and reports a perfect lane.
     - An all-zero seed is invalid: the checker counts an error and
       reloads while its register holds seven zeros.
     - pending with the lane logic: a stuck-low case must saturate the
       counter.
   * - S2
     - A proportional pulse raises the ring tail current for 0.5 ns, but
       with the load gate still the cell delay barely moves, so frequency
       follows only through the replica bias loop and its lag adds dither.
     - The proportional step reaches the load gate directly through a
       feed-forward path (a copy of Iconv through Rf drives the load gate
       through Cff), and the replica loop keeps the DC swing. It makes 39 to
       84 % of a control step immediate over the corners, so the case is
       answered in part and the rest stays open.
     - The ring's control-pulse response in the model's block runs
       (benches/characterise.py: dead time, immediate share and lags), the
       loop bench's loop_delay_ui and the loop jitter row. The vco bench's
       own pulse figures were withdrawn (design notes, section 3).

3. Review after the first whole loop
====================================

The first whole loop was run again from a clean clone, its waveforms were
read, and the revised plan was reviewed once more against the built
circuits. The findings are listed in the table below with the fix made and
the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss_hot and ss_cold the recovered-clock phase drifts about 1 ps
       per UI for the whole run, yet the lock measurement declared it
       locked, because the phase stays within 0.15 UI of its own mean over
       the last 150 UI.
     - serious
     - A straight-line fit of the phase over the last 150 UI that moves by
       more than 0.07 UI fails the lock, and the lock and error rows then
       fail with figures.
     - tests/test_clock.py (clocks drifting 0.1 % and 0.06 % both ways
       fail, an exponential settling locks at its known edge, dither with
       a wander at the PRBS7 period passes); lock row at every corner.
   * - Q2
     - A 40 mV die step moves the ring by about 1.2 % for several
       nanoseconds while the loop slews at most d/4, so rclk follows the
       50 MHz ripple.
     - serious
     - d raised to 2.0 to 3.0 %; ring budget of 30 ps extra phase in
       10 ns and no 2 ns stretch faster than 0.4 % after a 40 mV step.
     - vco bench step_phase_ps and step_peak_pct at every corner (rows
       ring_supply_phase and ring_supply_peak); ripple_jitter row.
   * - Q3
     - The down pump's drive follows vdd, so the down current collapses at
       the slow corners.
     - serious
     - Down switches driven from vss-referred pulses, up switches from
       vdd-referred pulses, dummy held at vctrl, sources copied from the
       converter's cascoded mirror.
     - pump bench charge figures at every corner (rows pump_charge_match,
       pump_charge, pump_leakage); loop bench d_up_pct and d_down_pct.
   * - Q4
     - The ring's swing reference and tail current follow vdd.
     - serious
     - Swing reference from a current that does not follow vdd, and a
       tail current held against supply.
     - vco bench supply_pct_per_30mv, step_phase_ps and step_peak_pct.
   * - Q5
     - The pump and quarter-rate benches were run only by a make target.
     - moderate
     - Rows of the project's own on their budgets in signoff/wavcdr.toml,
       so CI runs them at every corner.
     - rows pump_* and data_q_*, output_duty, output_supply.
   * - Q6
     - The static phase offset left out the retiming flip-flop's own
       decision offset.
     - moderate
     - The spo bench finds the flip-flop's decision point on the same
       mismatch sample, from one data transition every two periods stepped
       across the retiming edge in 3 ps steps with the loop held open, and
       adds it to the edge offset.
     - spo row, eight fixed-seed samples; tests/test_waveform.py for the
       decision point.
   * - Q7
     - A wide d window dithers too much at its top when the loop delay
       reaches 1.8 UI at the slowest corner.
     - serious
     - d of 2.0 to 3.0 % and a loop delay under 1 UI at every corner.
     - loop bench d_pct and loop_delay_ui at every corner (rows
       loop_gain_low, loop_gain_high, loop_delay); jitter row.
   * - Q8
     - A ring budget that scales with d lets the ripple sum reach 77 ps.
     - serious
     - A fixed ring budget with a peak bound.
     - rows ring_supply_phase and ring_supply_peak; ripple_jitter row.
   * - Q9
     - An integral step of d/40 overshoots at capture from 0.5 UI.
     - serious
     - R1 x C1 of at least 120 UI, with d raised through Ip.
     - loop bench r1c1_ui at every corner (row integral_step); lock row.
   * - Q10
     - Matched static currents can still differ by 11 to 14 % in pulse
       charge.
     - serious
     - The pump bench drives single half-UI pulses through the detector's
       own gates and buffers, and the loop bench counts d from the ring's
       phase step after one real up and one real down pulse, taking the
       weaker.
     - pump bench charge figures; loop bench d_pct, d_up_pct, d_down_pct,
       q_up_fc and q_down_fc.
   * - Q11
     - A drift bound of 0.02 UI would refuse loops well inside the jitter
       row.
     - moderate
     - The bound is 0.07 UI.
     - tests/test_clock.py (dither and pattern-period wander inside the
       jitter row pass at every phase of the wander).
   * - Q12
     - The down source has no NMOS cascode reference to copy.
     - moderate
     - A PMOS copy of the converter's mirror into a low-voltage cascoded
       NMOS reference at the down source's own drain voltage.
     - pump bench over the window at every corner.
   * - Q13
     - One input pair cannot hold the dummy at vctrl over the window at
       1.08 V.
     - moderate
     - A unity-gain buffer with complementary inputs and about 0.5 pF of
       hold capacitance.
     - pump bench buffer_offset_mv (row pump_buffer_offset); stab bench
       pump_pm_deg (row pump_buffer_stability).

4. Review after the model and datasheet
=======================================

The third landing was run again from a clean clone, its netlists, benches,
measurements, model and logic were read, and the plan was revised and read
once more. The findings are listed in the table below. Those whose covering
run does not exist yet are marked as pending, and their fixes are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ff_cold with vctrl forced to 0.8 V the ring's swing decays to
       0.4 mV within 22 ns, and a vctrl step at tt stops it; the swing
       reference falls with temperature and the stage gain falls below
       the square root of 2. The vco bench's fmax at ff_cold was the
       divider's own oscillation.
     - serious
     - Stage gain near 3 at every corner, a swing reference that does not
       fall with temperature, a bounded fast path, and frequency counted
       on the ring's nodes only at full swing.
     - ring_running row (vco bench, frequency on the ring's own nodes in
       ring order); pending: least swing at full swing and dead periods
       after a control step.
   * - P2
     - The ring's clock reaches its loads at 0.225 V with 210 ps edges, and
       the quarter-rate divider miscounts at every corner (div64_out
       period 24 to 80 ring periods instead of 64).
     - serious
     - A tapered limiting clock buffer, the divider on the buffered clock,
       and the block benches clocked through it.
     - vco_divide, loop_divide and div64_ratio rows, lane_check; pending:
       qrate divide errors.
   * - P3
     - The ring gains 37 to 45 ps in 10 ns after a 40 mV supply step; the
       ring bias amplifier's offset follows vdd.
     - serious
     - A quiet ring rail through an rppd with MOS decoupling.
     - pending: ring_supply_phase, ring_supply_peak, ripple_jitter.
   * - P4
     - The loop delay is 1.56 to 2.12 UI and d spans 0.61 to 4.94 %.
     - serious
     - The full-swing clock of P2, R_deg at least 4 times 1/gm, a ring that
       answers a control step at once.
     - pending: loop_gain_low, loop_gain_high and loop_delay (gain bench).
   * - P5
     - The MCML-to-CMOS delay follows vdd: 14.4 and 15.2 ps at the ss
       corners against 10 ps.
     - moderate
     - Its tail from a cascoded copy of the bias reference.
     - pending: output_supply.
   * - P6
     - Wire loads come from a floor plan a tenth of the macro's size.
     - moderate
     - Wire loads from a floor plan that holds C1 and the decoupling.
     - pending: every bench of the macro.
   * - P7
     - A clean recovered clock with one edge deleted gives no retimed
       error, because only the bits that were sampled are compared.
     - serious
     - Every clock period from lock to the end of the run is accounted
       for: a period with no rclk edge and each extra edge in a period
       count as bit errors, and a clock that stops early leaves its later
       periods missing (measure/bits.py error_places, measure/clock.py
       last_period).
     - tests/test_bits.py (a deleted and a doubled edge each fail at their
       known period, a wrong bit and a gap are both counted in either
       order, a clock stopped 30 UI early, the clean case passes);
       function and lock_errors rows at every corner.
   * - P8
     - At ss_hot the loop is released 0.13 UI from its lock phase and locks
       in 0.68 UI, so the lock row measures no acquisition there; the model
       and the transistors are compared on different nodes.
     - serious
     - The data after release is shifted so that ckp starts 0.40 UI late of
       its lock phase, from the ring's last rising edge in the trim's
       check run and a per-corner lock phase (benches/cdr_bench.py
       LOCK_PHASE_UI); the loop bench fails when the distance from the
       start phase to the final mean phase falls outside 0.35 to 0.45 UI.
       The model's node is pending.
     - loop bench start_distance_ui at every corner, 0.402 to 0.411 UI in
       the clean-clone CI run of commit 4a205eb; lock row, which then misses
       at ss_hot (signoff/pending). model_lock pending.
   * - P9
     - The model's ring characterisation at ff_cold reads the dead ring,
       and missing parameters fall back to built-in values.
     - moderate
     - Fundamental only, drift table to the run's length, every parameter
       mandatory.
     - pending: model_lock at every corner.
   * - P10
     - The documents judge rows by their own comparison and label the
       model's rows as schematic.
     - moderate
     - Verdicts and sources from signoff's table of the named run.
     - pending: the regenerated README and datasheet.
   * - P11
     - The drawn detector's row was held open as a tool fault.
     - moderate
     - signoff/pd.toml lists only drawn cells.
     - pending: signoff run on signoff/pd.toml.
   * - P12
     - NumPy 1.26 lacks np.trapezoid; no run shows the figures at a 5 ps
       step and reltol 1e-4.
     - moderate
     - NumPy 2 or later; a recorded comparison of the steps at tt.
     - pending: make accuracy.
   * - P13
     - A stage gain of 2 leaves the ring at about 0.69 of its reference
       swing, and full swing had no threshold.
     - serious
     - Full swing is every ring node at 0.8 of the reference in every
       period; stage gain near 3.
     - pending: vco bench least-swing row.
   * - P14
     - The rail's own row could not be met, and its drop uses the tail's
       margin.
     - serious
     - The rail judged by the ring's supply-step rows; the input pair
       widened.
     - pending: ring_supply_phase, ring_supply_peak, ring_tail.
   * - P15
     - Rf, Cff and Ccs hang from vdd, so a supply step drives the load gate
       ahead of its source.
     - serious
     - Rf, Cff's node and Ccs on the quiet rail.
     - pending: vco bench step figures.
   * - P16
     - The loop delay left out the clock buffer.
     - moderate
     - Response read on ckp and ckn; the buffer budgeted at 0.1 UI.
     - pending: loop_delay.
   * - P17
     - One corner's loop bench took 42 CPU minutes and CI 84 minutes on 8
       cores, about 8.5 CPU-hours in all.
     - serious
     - Fewer and shorter runs and runs in parallel within a bench: the lane
       logic runs in Icarus on the loop run's own clk_q and data_q instead
       of through an XSPICE bridge in the transistor run, the whole-macro
       decks use the KLU solver, the trim's sweep levels and the single
       pulses run at once, the model's block runs beside the loop run, the
       single-pulse figures move to their own gain bench, and the spo
       samples are short runs. CI prints its wall time and the CPU time of
       its children, and every whole-loop bench its own cpu_s.
     - the clean-clone CI run of commit 4a205eb: 1752 s of wall time and
       10782 s of CPU time on 8 cores; the loop bench at most 643 CPU s a
       corner, each spo sample 215 to 324 s.

5. Findings on the ring's own clock
===================================

The runs on the ring's own clock and stage nodes gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ring's clock reached its loads at 0.19 to 0.27 V with 225 ps
       edges: clk_q did not divide by 4, the detector lost 10 ps.
     - serious
     - Four-stage tapered limiting buffer, 0.50 to 0.60 V.
     - rows detector, qrate_divide, vco_divide, loop_divide, lane_check.
   * - C2
     - At ff_cold the ring stopped above 0.5 V forced; the vco bench read
       residue on the buffered clock as fmax.
     - serious
     - Cross-coupled cells, linear loads; frequency read on the stage
       nodes.
     - rows ring_running, vco_fmax; make crossings.
   * - C3
     - The documents left out start-up at the 1 GHz point and claimed rows
       met only on an ideal clock.
     - moderate
     - Start-up stated; claims taken from the runs.
     - README; datasheet sections 1, 3, 4 and 7.
   * - C4
     - The ring gave back most of a control pulse's step within 3 ns and
       regained it over 15 ns; loop jitter 48 and 70 ps at the cold corners.
     - serious
     - Cx from the converter's source passes part of each step to vtn.
     - rows jitter, ring_pulse_giveback, ring_pulse_settle (open).
