# wavcdr

wavcdr is a 1 Gb/s clock and data recovery macro for the receive lane of a
chip-to-chip link, in IHP SG13G2 with sg13_lv devices, for a supply of 1.08 to
1.32 V and -40 to 105 C. It is a second-order bang-bang loop built around the
multi-point phase detector: two MCML flip-flops sample the data on both clock
edges, a symmetric MCML XOR compares them, and two symmetric MCML AND gates
issue up on (S1 xor S2) and clock and down on (S1 xor S2) and not clock, so
every correction is a half-period pulse. The rising clock edge locks to the
data transitions and the falling edge retimes the data at the eye centre.

A current-steering charge pump drives an rppd and cap_cmim PI filter, a
cascoded converter turns the control voltage into the tail current of a
four-stage low-swing differential ring, and the pump currents are mirrored from
that same converter current, so the loop's proportional step is a ratio of
resistors and mirrors. MCML-to-CMOS buffers deliver the recovered clock and
data, and a quarter-rate interface hands every fourth retimed bit to the lane
logic.

## 1. Block diagram

The blocks and their signal flow are shown below. Each block is one
hand-written SPICE subcircuit in `spice/`.

```
 din_p/n -->[ data buffer ]--> D  +------------- pd (multi-point detector) --------------+
                                  | DFF rise -> S1 -+                                    |
                                  | DFF fall -> S2 -+-> XOR -> AND(clkg)   -> up   ------+--> pump --> vctrl ---+
                                  | clk -> replica latch + XOR -> clkg      -> down       |  (Ip from Iconv)   |
                                  +-------------------------------------------------------+  R1 + C1 || C2     |
                                                                  force_switch (test_en) --^                   v
 rclk  <--[ mcml2cmos ]<--+<-- ring output buffer <-- vco (four vco_cell) <-- vco_bias <-- v2i (Iconv)
 rdata <--[ mcml2cmos ]<-- S2
 clk_q, data_q <-- qrate (MCML divide by 2, CMOS divide by 2, capture on clk_q falling)
 bias: constant-gm reference with start-up; mcml_bias: replica loop holding every MCML swing at vdd/4
```

## 2. Ports

The transistor-level top is the subcircuit `wavcdr` in `spice/wavcdr.sp`. Its
ports are listed in the table below.

| Port | Direction | Levels | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| din_p, din_n | input | MCML, vdd to vdd - 0.3 V | serial data, 1 Gb/s |
| en | input | CMOS | high lets the ring run, low holds it still with one cell pulled apart |
| test_en | input | CMOS | high opens the loop, steers both pump currents to their dummies and connects vctrl_force to the control node |
| vctrl_force | analog input | 0 to vdd | tester pin that forces the control node in test |
| rclk | output | CMOS | recovered clock, rising edge on the data transitions |
| rdata | output | CMOS | retimed data |
| clk_q | output | CMOS | ring clock divided by 4 |
| data_q | output | CMOS | every fourth retimed bit, launched on the falling edge of clk_q |

## 3. Results

RESULTS_TABLE

## 4. Using the project

The project needs the `signoff` command, ngspice 45 with the PDK's OSDI models,
the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 or
newer and GNU make. `signoff` is the project's sign-off tool: only a run whose
last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failing item is on the pending list in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, runs the whole loop at tt on transistors and writes `doc/lock_tt.png` (control voltage and phase error during lock) |
| `make test` | installs the Python packages, runs every sizing script, the pytest suite of the measurement package and the sizing cross-check, and `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs the system packages and calls `make test`.
`make tables` regenerates the gm/ID tables in `sizing/tables/` with ngspice.

## 5. Verification

Every row of the specification is in `signoff/wavcdr.limits.toml`, an unchanged
copy of the locked limits, included by `signoff/wavcdr.toml`, which holds the
benches. The benches are listed in the table below with the CPU time of one run
at tt.

BENCH_TABLE

The whole-loop benches (`benches/loop.py`, `ripple.py`, `spo.py`) share
`benches/cdr_bench.py`. They find the control voltage through the test path
from a three-point sweep and check runs, start the ring from rest with en,
release the loop at 30 ns and feed PRBS7 (x^7 + x^6 + 1) from two 50 ohm
sources with 60 ps edges at MCML levels, with the supply through 0.2 ohm and
1 nH and 1 pF at the pin. The loop bench starts the data half a UI from the
typical lock phase and the ring 0.2 % below the data rate. Lock is the first
UI after which the recovered clock stays within 0.15 UI of its mean phase over
the last 150 UI, and jitter is the peak-to-peak time interval error of rclk
against the ideal data clock over those 150 UI. It is deterministic transient
jitter, because ngspice devices are silent in transient. The measurements are
the Python package `measure/`, tested in `tests/` on synthetic clocks.

## 6. Documents

| File | Content |
|---|---|
| doc/design_review.rst | the review findings of the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | each design failure met, with its cause and fix |
| signoff/pending | every row not met and every part not built yet, with its reason |
