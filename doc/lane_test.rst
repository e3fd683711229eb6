.. ----------------------------------------------------------------------
.. lane_test.rst  datasheet of the lane logic
.. ----------------------------------------------------------------------

=======================
wavcdr lane logic
=======================

1. Function
===========

lane_test is the self-test block of the receive lane. It runs on clk_q, the
macro's quarter-rate clock of 250 MHz, and checks data_q, every fourth
retimed bit. Because 4 is prime to 127, data_q is itself PRBS7 of the same
polynomial (x^7 + x^6 + 1) while the loop is locked. Mismatches go into a
saturating 8-bit error counter, which is read through a scan register on
its own clock. clk_q divided by 16 leaves on div64_out, so a tester sees the
ring frequency over 64. The block is synthesised from rtl/lane_test.sv with
the kit's standard cells and contains 38 flip-flops.

2. Ports
========

The ports are listed below. All are CMOS levels of the macro's supply.

.. list-table::
   :header-rows: 1
   :widths: 15 12 18 55

   * - Port
     - Direction
     - Clock
     - Function
   * - rst_n
     - input
     - none
     - Active-low reset of every register, asserted asynchronously and
       released to clk_q through two stages.
   * - clk_q
     - input
     - own
     - Quarter-rate clock from the macro. Registers capture on its rising
       edge.
   * - data_q
     - input
     - clk_q, falling
     - Every fourth retimed bit, launched by the macro on the falling edge
       of clk_q and captured on the next rising edge.
   * - chk_en
     - input
     - none
     - Counting enable, taken to clk_q through two stages.
   * - scan_clk
     - input
     - own
     - Scan clock, low when idle and asynchronous to clk_q.
   * - scan_en
     - input
     - scan_clk
     - Low to load the counter into the scan register, high to shift.
   * - scan_out
     - output
     - scan_clk
     - Top bit of the scan register.
   * - div64_out
     - output
     - clk_q
     - clk_q divided by 16 with a 50 % duty cycle.

3. Checker
==========

The checker holds the last seven bits in its own register. After reset it
fills the register from seven received bits and then runs free, predicting
each bit from its own register and comparing it with the received one. A
single bit error is therefore counted once, since the prediction never takes
the wrong bit in. The register is filled again in the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Event
     - Checker action
   * - Four errors in a row
     - The error that completes the run is counted and the register is
       filled again from the next seven bits.
   * - All-zero register while running
     - The comparison counts as an error and the register is filled again.
   * - chk_en rises (after its two stages)
     - The register is filled again, so that counting starts on seven fresh
       bits and not on a state left from the loop's acquisition.

Four errors in a row never come from a checker in step with clean data,
except through four adjacent bit errors. A checker out of step sees
mismatches that form another shift of PRBS7, which holds a run of seven ones
in every 127 bits, so it is filled again within one pattern period. No bit
is counted while the register fills.

A clean PRBS7 stream never holds seven zeros, so an all-zero register can
only come from stuck-low data. Stuck-low data then gives one error every
eight clk_q periods, and stuck-high data gives four errors every eleven
periods, so neither can read as clean.

4. Error counter
================

The counter adds one for each error while the synchronised chk_en is high
and holds at 255. It is cleared by rst_n alone, so it keeps its count across
periods with chk_en low. The counter is frozen at most three clk_q periods
(12 ns) after chk_en falls.

5. Scan protocol
================

The scan register is loaded from the counter by a rising edge of scan_clk
with scan_en low, and shifts towards scan_out, most significant bit first,
on each rising edge with scan_en high. A read takes eight rising edges of
scan_clk, as listed below, and scan_out is read at the falling edge that
follows each of them.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Rising edge
     - scan_en at the edge
     - scan_out after the edge
   * - 1
     - low
     - bit 7 of the counter
   * - 2 to 8
     - high
     - bits 6 to 0, in that order

The first edge must come at least 12 ns after chk_en falls, so that only
static data crosses from clk_q to scan_clk. scan_en changes between edges.
Further edges with scan_en high shift out zeros.

6. Timing constraints
=====================

flow/lane_test.sdc holds the constraints below. Inputs are driven by
sg13g2_buf_4 and outputs carry 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Constraint
     - Reason
   * - clk_q
     - 4.0 ns period
     - 250 MHz, a quarter of the data rate
   * - scan_clk
     - 20.0 ns period, asynchronous to clk_q
     - the counter is frozen before it is loaded
   * - data_q
     - 0.0 to 1.0 ns after the falling edge of clk_q
     - the rows data_q_launch and data_q_delay
   * - scan_en
     - 0.0 to 10.0 ns after the rising edge of scan_clk
     - set by the tester within half a period
   * - scan_out
     - 0.0 to 2.0 ns before the falling edge of scan_clk
     - strobed at the falling edge
   * - div64_out
     - 0.0 to 1.0 ns against clk_q
     - frequency count only
   * - rst_n, chk_en
     - false paths
     - two-stage synchronisers on clk_q
   * - all paths
     - derates of 0.95 early and 1.05 late
     - the specification's 5 %

The qrate bench measured data_q changing 0.079 ns (ff_cold) to 0.236 ns
(ss_cold) after the falling edge of clk_q in the clean-clone CI run of
commit 87e92fc. The constraint takes the range that the rows data_q_launch
and data_q_delay hold (0 to 1.0 ns), which leaves about 1 ns of setup margin
and 2 ns of hold margin at the capturing rising edge.

7. Implementation
=================

benches/flow.py runs the kit's stock ORFS flow with flow/config.mk on two
threads. Synthesis reads the SystemVerilog through read_slang. The flow
repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners together with a hold margin of 0.1 ns, builds the clock trees with
clusters of 8 and 100 um between buffers, routes on tracks of 0.48 um by
0.42 um on Metal1 to Metal5 with a layer adjustment of 0.3, and fills with
sg13g2_fill_1 and sg13g2_fill_2 only.

The figures below come from `signoff sim signoff/wavcdr.toml flow` on commit
f270fe4. Slacks are taken after extraction of the routed layout, each corner
alone.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 1.073 ns
     - 1.032 ns
   * - Hold slack
     - 0.289 ns
     - 0.122 ns

Detailed routing ended with 0 violations. The layout has 136 cells (fillers
aside) with 3012 um2 of cell area on a die of 139.8 by 139.8 um, at 28 %
utilisation. The flow took 117 s of wall time, and the whole bench 1 min
59 s.

8. Verification
===============

benches/logic.py builds a self-checking Verilator testbench of lane_test in
its run folder and prints one line for each case below. The real-number loop
model (model/wavcdr_model.sv) drives clk_q and data_q. Its blocks and start
come from benches/logic/model_tt.par, which benches/logic/model_params.py
writes from the model.par that `signoff sim signoff/wavcdr.toml jtol --corner
tt` leaves in its run folder. The model is released with the ring 0.2 % slow
and the data 0.375 UI late, and the model harness locks 41 UI later from that
start. The testbench waits 400 UI before the first case.

Errors are injected through the model's inject input, each on a serial bit
that data_q keeps, and the testbench counts the data_q bits that differ from
the sent pattern. Stuck-low and stuck-high data come from a mux in front of
lane_test's data_q input. The model never drops a bit, so the slip and
fresh_start cases run a second lane_test on a small quarter-rate PRBS7 source
(benches/logic/qrate_source.sv) that can drop one serial bit.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Pass condition
   * - lint
     - verilator -Wall reports nothing on rtl/lane_test.sv
   * - lock
     - from 400 UI the rising edges of rclk stay within 0.1 UI peak to peak
       of the data over 200 UI, and no retimed bit is dropped or repeated
       up to the div64 case
   * - clean
     - 2000 clean periods read 0, and no data_q bit differs from the pattern
   * - one_error
     - one injected error reaches data_q and reads 1
   * - saturate
     - 300 injected errors, 16 periods apart, all reach data_q and read 255
   * - bit_order
     - 53 injected errors read 0x35
   * - frozen
     - 20 errors with chk_en low read 0, then 3 with chk_en high read 3
   * - stuck_low
     - 3000 periods of stuck-low data read 255
   * - stuck_high
     - 3000 periods of stuck-high data read 255
   * - slip
     - a dropped serial bit reads between 1 and 127, and 2000 more periods
       add nothing
   * - fresh_start
     - a checker put out of step while chk_en is low reads 0 after chk_en
       rises
   * - scan_matches_counter
     - every scanned value equals the counter
   * - div64
     - two successive periods of div64_out each hold 64 rising edges of rclk

The bench's figure failures counts the failed cases. The Icarus reset test
(benches/logic/reset_test.sv) starts with every register unknown and with
rst_n, chk_en, scan_en and data_q unknown. rst_n falls at 1 ns and the other
inputs become known at 20 ns, during reset. Both outputs are sampled every
0.25 ns from 2 ns through reset, release, counting and a scan, and the
figure reset_x counts the outputs seen unknown (x or z). On commit
60981b8 `signoff sim signoff/wavcdr.toml logic` gave failures = 0 and
reset_x = 0, in 68 s of CPU time with the Verilator build.

benches/lane_replay.py runs lane_test in Icarus on the clk_q and data_q of a
transistor run, after it. The crossings of both nets through vdd/2 become
timed pin events, in femtoseconds, beside rst_n, chk_en, scan_en and
scan_clk on a schedule of the caller's choice, and the bench
benches/logic/lane_replay.sv applies them and prints every change of
div64_out and the scan_out bit at each falling edge of scan_clk. The default
schedule is the loop run's, with rst_n released at 5 ns, chk_en high from
330 to 460 ns and a scan of eight 2 ns periods from 472 ns. The replay
returns the scanned count and the rising edges of div64_out, and fails on a
waveform too short for the scan, a level at vdd/2 at time 0, a clk_q with
fewer than 16 rising edges or an unknown scan bit. lane_test loads nothing
and drives nothing back into the macro, so the replay gives what a
co-simulation in the same transient would, without the XSPICE bridge that
cost the whole-macro run about 80 % more CPU time. tests/test_lane_replay.py
feeds it synthetic quarter-rate PRBS7 with four inverted bits, one of them
while chk_en is low, and reads 3, reads 0 from a clean stream, and finds
div64_out's rising edges 16 clk_q periods apart, 17 where a clk_q period is
missing. The scan runs at 2 ns because the replayed logic has no gate
delays. The gates are constrained for 20 ns.

The planted fault tests/faults/counter_wraps.patch lets the counter wrap
past 255. On a patched copy of commit 60981b8 the logic bench gave
failures = 3 (saturate read 44, stuck_low 128, stuck_high 71), against 0
without it.
