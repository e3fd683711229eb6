#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ripple.py  locked jitter with supply ripple through the bond wire
# ----------------------------------------------------------------------
# The loop starts at its lock phase with the ripple on the source behind
# the bond wire. By default one run of 250 UI after release at a 20 ps
# time step gives the jitter over its last 150 UI, as the row asks. With
# --fine the run goes on for 800 UI at a 5 ps step, and every 150 UI
# window that starts 50 UI or more after lock is read, as the loop
# bench's final window starts 50 UI after the latest allowed lock, since
# the figure of one window moves with the pattern's excursions near the
# decision point; the worst window is the figure.
import argparse
import sys

import numpy as np

import cdr_bench as bench
from cdr_bench import RELEASE, UI, BenchError, Corner, MeasurementError, report
from measure.clock import ERROR_FREE_UI, jitter_pp, lock, window_jitter
from measure.edges import crossings
from measure.prbs import prbs7

RIPPLE = (0.030, 50e6, 1e-9)   # peak to peak, frequency, edge
AFTER_RELEASE_UI = 250         # start at the lock phase: about 100 UI to settle, 150 measured
SETTLE_UI = 95                 # least settling before the measured window
FINE_AFTER_RELEASE_UI = 800    # room for lock and at least three disjoint windows
FINE_STEP = 5e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fine", action="store_true", help="long run at a 5 ps step, worst 150 UI window")
    fine = parser.parse_args().fine
    corner = Corner()
    after_release = FINE_AFTER_RELEASE_UI if fine else AFTER_RELEASE_UI
    bits = prbs7(int(RELEASE / UI) + after_release + 20)
    stop = RELEASE + after_release * UI
    options = {"max_step": FINE_STEP} if fine else {}
    wave, trim = bench.trimmed_run(corner, 0.0, bits, stop, 0.0, ripple=RIPPLE, **options)
    time = wave["time"]
    edges = crossings(time, wave["rclk"], corner.vdd / 2, "rise")
    final = edges[edges >= RELEASE][-150:]
    if final[0] < RELEASE + SETTLE_UI * UI:
        raise MeasurementError("too few edges after the settling time")
    window = (time >= final[0]) & (time <= final[-1])
    report("jitter_pp_ps", jitter_pp(final, UI, trim["data_start"]) * 1e12)
    report("die_ripple_mv", float(np.ptp(wave["vdd"][window])) * 1e3)
    if fine:
        locked = lock(edges, UI, trim["data_start"], RELEASE)
        windows = window_jitter(edges, UI, trim["data_start"], locked["lock_time"] + ERROR_FREE_UI * UI)
        report("lock_ui", locked["lock_ui"])
        report("worst_jitter_pp_ps", windows["worst"] * 1e12)
        report("median_jitter_pp_ps", windows["median"] * 1e12)
        report("windows", windows["windows"])
        report("worst_start_ui", (windows["worst_start"] - RELEASE) / UI)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"ripple bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
