#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spo.py  static phase offset of the retiming edge, with mismatch
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
from cdr_bench import RELEASE, UI, BenchError, Corner, MeasurementError, note, report
from measure.edges import bits_at, crossings
from measure.offset import decision_point, sampling_offset_ui
from measure.prbs import prbs7

AFTER_RELEASE_UI = 200
SETTLE_UI = 80                 # near-locked start, then 120 UI measured
# data and clock at the flip-flops, after their buffers
NODES = ("xdut.xpd.d", "xdut.xpd.dbar", "xdut.xpd.c", "xdut.xpd.cbar")

# ----------------------------------------------------------------------
# Decision offset of the retiming flip-flop
# ----------------------------------------------------------------------
# With the loop held open the ring runs at the trimmed rate, and one data
# transition every two periods steps across its falling edge at the
# flip-flop in 3 ps steps. Whether each new bit was taken gives the
# flip-flop's own decision point on the same mismatch sample. A first run
# with the transitions near the edges measures where they really arrive,
# because the ring's rate in test mode depends on the data activity.
SWEEP_STEP = 3e-12
SWEEP = np.arange(-36, 37, 3) * 1e-12
SWEEP_START = RELEASE + 2e-9
DECISION_NODES = ("xdut.xpd.d", "xdut.xpd.dbar", "xdut.xpd.c", "xdut.xpd.cbar", "xdut.rdp", "xdut.rdn")


def nearest_before(times, references):
    """Delay of each time after the latest reference that precedes it."""
    references = np.sort(references)
    slot = np.searchsorted(references, times) - 1
    valid = slot >= 0
    return times[valid] - references[slot[valid]]


def path_delays(wave, bits, data_start):
    """Clock and data buffer delays to the flip-flop inputs in the forced part of the run."""
    time = wave["time"]
    forced = (RELEASE - 12e-9, RELEASE)
    ring = wave["ckp"] - wave["ckn"]
    clock = wave["xdut_xpd_c"] - wave["xdut_xpd_cbar"]
    data = wave["xdut_xpd_d"] - wave["xdut_xpd_dbar"]

    def within(edges):
        return edges[(edges >= forced[0]) & (edges <= forced[1])]

    ring_rises = within(crossings(time, ring, 0.0, "rise"))
    ring_falls = within(crossings(time, ring, 0.0, "fall"))
    clock_falls = within(crossings(time, clock, 0.0, "fall"))
    changes = np.nonzero(np.diff(bits))[0] + 1
    centres = within(data_start + changes * UI)
    arrivals = within(np.sort(np.concatenate([crossings(time, data, 0.0, "rise"),
                                              crossings(time, data, 0.0, "fall")])))
    if min(ring_rises.size, ring_falls.size, clock_falls.size, centres.size, arrivals.size) < 4:
        raise MeasurementError("too few clock or data crossings in the forced part of the run")
    return {
        "half": float(np.median(nearest_before(ring_falls, ring_rises))),
        "clock": float(np.median(nearest_before(clock_falls, ring_falls))),
        "data": float(np.median(nearest_before(arrivals, centres))),
    }


def toggle_run(corner, trim, name, centres):
    """Loop held open at the trimmed point, data toggling at the given centres."""
    stop = centres[-1] + 2 * UI
    netlist = bench.released_macro(corner, trim["vforce"], bench.data_sources(corner, None, 0.0, centres=centres),
                                   held=True)
    control = "\n".join([
        "save " + " ".join(DECISION_NODES),
        f"tran 5p {stop:.5g} 0 10p",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in DECISION_NODES),
    ])
    folder = bench.run(corner, name, netlist, control)
    return bench.read_wrdata(folder / f"{name}.txt", ["d", "dbar", "c", "cbar", "rdp", "rdn"])


def decisions(wave, count):
    """Data arrival minus nearest clock fall at the flip-flop, and whether each new bit was taken."""
    time = wave["time"]
    clock_falls = crossings(time, wave["c"] - wave["cbar"], 0.0, "fall")
    data = wave["d"] - wave["dbar"]
    arrivals = [(t, 1) for t in crossings(time, data, 0.0, "rise")]
    arrivals += [(t, 0) for t in crossings(time, data, 0.0, "fall")]
    arrivals = sorted((t, new) for t, new in arrivals if t >= SWEEP_START - UI)
    if len(arrivals) != count:
        raise MeasurementError(f"{len(arrivals)} of {count} data transitions reached the flip-flop")
    delay, captured = [], []
    for arrival, new in arrivals:
        edge = clock_falls[int(np.argmin(np.abs(clock_falls - arrival)))]
        if edge + 0.9 * UI > time[-1]:
            raise MeasurementError("the run ends before the last decision is read")
        taken = bits_at(time, wave["rdp"] - wave["rdn"], 0.0, [edge + 0.9 * UI])[0]
        delay.append(arrival - edge)
        captured.append(int(taken == new))
    return np.array(delay), np.array(captured)


def flip_flop_offset(corner, trim, delays):
    """Decision point of the retiming flip-flop, data minus clock crossing, in seconds."""
    period = 1 / trim["frequency"]
    first = int(np.ceil((SWEEP_START - trim["last_rise"]) / period))
    rises = trim["last_rise"] + (first + 2 * np.arange(SWEEP.size)) * period
    guess = rises + delays["half"] + delays["clock"] - delays["data"]
    placed, _ = decisions(toggle_run(corner, trim, "decision_place", guess), SWEEP.size)
    if np.max(np.abs(placed)) > 0.4 * UI:
        raise MeasurementError("the placing run put a transition more than 0.4 UI from its clock edge")
    delay, captured = decisions(toggle_run(corner, trim, "decision", guess - placed + SWEEP), SWEEP.size)
    return decision_point(delay, captured, 2 * SWEEP_STEP)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    corner = Corner()
    bits = prbs7(int(RELEASE / UI) + AFTER_RELEASE_UI + 20)
    stop = RELEASE + AFTER_RELEASE_UI * UI
    wave, trim = bench.trimmed_run(corner, 0.0, bits, stop, near_lock=True, extra_nodes=NODES)
    time = wave["time"]
    data = wave["xdut_xpd_d"] - wave["xdut_xpd_dbar"]
    clock = wave["xdut_xpd_c"] - wave["xdut_xpd_cbar"]
    settled = RELEASE + SETTLE_UI * UI
    transitions = [t for direction in ("rise", "fall") for t in crossings(time, data, 0.0, direction)]
    transitions = [t for t in transitions if t >= settled - UI]
    # the retiming flip-flop samples on the falling edge of the buffered clock
    samples = crossings(time, clock, 0.0, "fall")
    samples = samples[samples >= settled]
    edge_offset = sampling_offset_ui(samples, transitions, UI)

    delays = path_delays(wave, bits, trim["data_start"])
    decision = flip_flop_offset(corner, trim, delays)
    note(f"clock edge {edge_offset:+.4f} UI from the eye centre, flip-flop decision "
         f"{decision * 1e12:+.2f} ps after the clock crossing")
    offset = edge_offset + decision / UI
    report("offset_ui", abs(offset))
    report("signed_offset_ui", offset)
    report("edge_offset_ui", edge_offset)
    report("flip_flop_offset_ps", decision * 1e12)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"spo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
