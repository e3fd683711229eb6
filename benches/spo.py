#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spo.py  static phase offset of the retiming edge, with mismatch
# ----------------------------------------------------------------------
import sys

import cdr_bench as bench
from cdr_bench import RELEASE, UI, BenchError, Corner, MeasurementError, report
from measure.edges import crossings
from measure.offset import sampling_offset_ui
from measure.prbs import prbs7

AFTER_RELEASE_UI = 250
# data and clock at the flip-flops, after their buffers
NODES = ("xdut.xpd.d", "xdut.xpd.dbar", "xdut.xpd.c", "xdut.xpd.cbar")


def main():
    corner = Corner()
    bits = prbs7(int(RELEASE / UI) + AFTER_RELEASE_UI + 20)
    stop = RELEASE + AFTER_RELEASE_UI * UI
    wave, _ = bench.trimmed_run(corner, 0.0, bits, stop, near_lock=True, extra_nodes=NODES)
    time = wave["time"]
    data = wave["xdut_xpd_d"] - wave["xdut_xpd_dbar"]
    clock = wave["xdut_xpd_c"] - wave["xdut_xpd_cbar"]
    settled = RELEASE + 100 * UI
    transitions = [t for direction in ("rise", "fall") for t in crossings(time, data, 0.0, direction)]
    transitions = [t for t in transitions if t >= settled - UI]
    # the retiming flip-flop samples on the falling edge of the buffered clock
    samples = crossings(time, clock, 0.0, "fall")
    samples = samples[samples >= settled]
    offset = sampling_offset_ui(samples, transitions, UI)
    report("offset_ui", abs(offset))
    report("signed_offset_ui", offset)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"spo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
