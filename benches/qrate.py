#!/usr/bin/env python3
# ----------------------------------------------------------------------
# qrate.py  quarter-rate bench on the ring's own clock through vco_buf
# ----------------------------------------------------------------------
import sys

import cdr_bench as bench
import ring_clock
from cdr_bench import ROOT, BenchError, Corner, MeasurementError, note, report
from measure.divide import divide_errors
from measure.edges import crossings
from measure.waveform import read_wrdata

DECK = ROOT / "benches" / "qrate.sp"
FIGURES = ("dq_min_ns", "dq_max_ns", "pattern_errors", "m2c_duty_pct", "m2c_supply_ps")
SETTLED = 10e-9             # the divider starts from its initial condition
STOP = 128e-9


def main():
    corner = Corner()
    replay = ring_clock.ring_replay(corner)
    netlist, control = bench.deck_parts(DECK)

    def deck(shift):
        (corner.folder / "ring_clock.sp").write_text(ring_clock.clock_path(replay, shift) + "\n")
        return netlist

    shift = ring_clock.phase_run(corner, "qrate_phase", deck)
    bench.run(corner, "qrate", deck(shift), control)

    # clk_q periods against the replayed ring's own periods
    wave = read_wrdata(corner.folder / "qrate_clock.txt", ["r4p", "r4n", "ckp", "ckn", "clk_q"])
    ring_edges = crossings(wave["time"], wave["r4p"] - wave["r4n"], 0.0, "rise")
    divided_edges = crossings(wave["time"], wave["clk_q"], 0.5 * corner.vdd, "rise")
    divide = divide_errors(ring_edges, divided_edges, 4, SETTLED, STOP)
    note(f"divider: {divide['periods']} clk_q periods of {divide['due'] + 1} due, ring periods in each "
         + ", ".join(str(count) for count in divide["counts"][:40]))
    clock = ring_clock.pin_clock(wave, SETTLED, STOP)

    log = corner.folder / "qrate.log"
    figures = bench.printed_figures(log, FIGURES)
    for name in FIGURES:
        if name in figures:
            report(name, figures[name])
    report("divide_errors", divide["errors"])
    report("clock_swing_v", clock["swing"])
    report("clock_edge_ps", clock["edge"] * 1e12)
    report("cpu_s", bench.cpu_seconds())
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the qrate deck printed no {', '.join(missing)}; see {log}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"qrate bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
