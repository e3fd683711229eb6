#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pd.py  detector bench on the ring's own clock through vco_buf
# ----------------------------------------------------------------------
import sys

import cdr_bench as bench
import ring_clock
from cdr_bench import ROOT, BenchError, Corner, MeasurementError, report
from measure.waveform import read_wrdata

DECK = ROOT / "benches" / "pd.sp"
FIGURES = ("errors_10ps", "offset_ps", "swing_v")
DELAYS = ("clock_to_up_ps", "clock_to_down_ps")   # printed by the deck only where both endpoints decide
CLOCK_WINDOW = (1.5e-9, 9.9e-9)                   # of the deck's last 10 ns run


def main():
    corner = Corner()
    replay = ring_clock.ring_replay(corner)
    netlist, control = bench.deck_parts(DECK)

    def deck(shift):
        (corner.folder / "ring_clock.sp").write_text(ring_clock.clock_path(replay, shift) + "\n")
        return netlist

    shift = ring_clock.phase_run(corner, "pd_phase", deck)
    bench.run(corner, "pd", deck(shift), control)

    log = corner.folder / "pd.log"
    figures = bench.printed_figures(log, FIGURES + DELAYS)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the pd deck printed no {', '.join(missing)}; see {log}")
    clock = ring_clock.pin_clock(read_wrdata(corner.folder / "pd_clock.txt", ["ckp", "ckn"]), *CLOCK_WINDOW)

    for name in FIGURES + DELAYS:
        if name in figures:
            report(name, figures[name])
    report("clock_swing_v", clock["swing"])
    report("clock_edge_ps", clock["edge"] * 1e12)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"pd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
