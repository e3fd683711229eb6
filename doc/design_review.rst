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
     - pump bench over the window in all three states at every corner
       (window_error_pct, leak_na), run by make blocks outside CI; the loop
       bench's step deck prints ip_up_ua and ip_down_ua at every corner in
       CI.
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
     - qrate bench (dq_min_ns, dq_max_ns) at every corner, run by make
       blocks outside CI because no locked row reads it.
   * - R10
     - The lane logic is absent from the transistor runs.
     - moderate
     - The loop bench co-simulates the lane logic once it exists.
     - pending with the lane logic.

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
     - vco bench pulse_response_pct and pulse_lag_ps; loop jitter row;
       signoff/pending (fast_path).
