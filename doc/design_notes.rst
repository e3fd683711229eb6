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
       which gives 302 ps at tt.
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
   * - Device comments after a star were read as device parameters.
     - In ngspice a star starts a comment only at the start of a line.
     - In-line comments use a dollar sign.
