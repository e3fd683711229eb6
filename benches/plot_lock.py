#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_lock.py  control voltage and phase error during lock
# ----------------------------------------------------------------------
"""Usage: python3 benches/plot_lock.py LOOP_RUN_FOLDER OUT_PNG"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import cdr_bench  # noqa: E402
import curves  # noqa: E402
from cdr_bench import UI  # noqa: E402
from measure.clock import phase_ui  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run = curves.read_loop(sys.argv[1])
    wave, edges = run["wave"], run["edges"]
    time = wave["time"]
    phase = phase_ui(edges, UI, run["data_start"])
    ui_after = (edges - cdr_bench.RELEASE) / UI

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    shown = time >= cdr_bench.RELEASE
    upper.plot((time[shown] - cdr_bench.RELEASE) / UI, wave["vctrl"][shown] * 1e3, linewidth=0.6)
    upper.set_ylabel("vctrl (mV)")
    lower.plot(ui_after, (phase - phase[-150:].mean()) * UI * 1e12, ".", markersize=1.5)
    lower.axhline(150, color="grey", linewidth=0.5)
    lower.axhline(-150, color="grey", linewidth=0.5)
    lower.set_ylabel("rclk phase error (ps)")
    lower.set_xlabel("UI after release")
    figure.suptitle("wavcdr lock at tt, transistor level, from loop bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
