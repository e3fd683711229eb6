#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ripple.py  locked jitter with supply ripple through the bond wire
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
from cdr_bench import RELEASE, UI, BenchError, Corner, MeasurementError, report
from measure.clock import jitter_pp
from measure.edges import crossings
from measure.prbs import prbs7

RIPPLE = (0.030, 50e6, 1e-9)   # peak to peak, frequency, edge
AFTER_RELEASE_UI = 250         # start at the lock phase: about 100 UI to settle, 150 measured
SETTLE_UI = 95                 # least settling before the measured window


def main():
    corner = Corner()
    bits = prbs7(int(RELEASE / UI) + AFTER_RELEASE_UI + 20)
    stop = RELEASE + AFTER_RELEASE_UI * UI
    wave, trim = bench.trimmed_run(corner, 0.0, bits, stop, 0.0, ripple=RIPPLE)
    time = wave["time"]
    edges = crossings(time, wave["rclk"], corner.vdd / 2, "rise")
    final = edges[edges >= RELEASE][-150:]
    if final[0] < RELEASE + SETTLE_UI * UI:
        raise MeasurementError("too few edges after the settling time")
    window = (time >= final[0]) & (time <= final[-1])
    report("jitter_pp_ps", jitter_pp(final, UI, trim["data_start"]) * 1e12)
    report("die_ripple_mv", float(np.ptp(wave["vdd"][window])) * 1e3)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"ripple bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
