#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py  whole-loop lock, retiming, jitter and power
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
import characterise
import lane_replay
import model_run
from cdr_bench import RELEASE, UI, BenchError, Corner, MeasurementError, note, report
from measure.bits import align, errors
from measure.clock import (NotLocked, edge_index, jitter_pp, last_period, lock, lock_error_pct, phase_ui,
                           release_state)
from measure.divide import divide_errors
from measure.edges import bits_at, crossings
from measure.power import mean_power
from measure.prbs import prbs7

RATE_OFFSET = -0.002        # ring below the data rate at release
AFTER_RELEASE_UI = 460
LOCK_WINDOW_UI = 50
FINAL_UI = 150
RELEASE_PERIODS = 3         # ring periods that give its rate at release
DIV64_LEAST = 2             # div64_out periods due in the window, at least

# The loop starts with ckp this late of its lock phase, so that every
# corner acquires; 0.5 UI would put the falling-edge sampler on the
# transitions.
START_DISTANCE_UI = 0.40
START_BAND_UI = (0.35, 0.45)


def wrapped(phase):
    return float(phase - np.round(phase))


def measure_run(corner, wave, bits, data_start, stop):
    time = wave["time"]
    half = corner.vdd / 2
    edges = crossings(time, wave["rclk"], half, "rise")
    edges = edges[edges > RELEASE - 20 * UI]

    locked_run = True
    try:
        acquired = lock(edges, UI, data_start, RELEASE)
    except NotLocked as failure:
        # Report the whole run as acquisition and every bit of the 50 UI
        # window as failed, so that the lock and error rows fail with
        # figures instead of going unmeasured.
        note(f"no lock: {failure}")
        locked_run = False
        acquired = {"lock_ui": float(AFTER_RELEASE_UI), "lock_time": RELEASE,
                    "final_phase_ui": float("nan"), "drift_ui": float("nan")}
    after = edges[edges >= RELEASE]
    final = after[-FINAL_UI:]

    # every clock period from lock to the end of the run is accounted for
    locked = edges[edges >= acquired["lock_time"]]
    index = edge_index(locked, UI, data_start)
    received = bits_at(time, wave["rdata"], half, locked)
    latency = align(received[-FINAL_UI:], index[-FINAL_UI:], bits)
    first, last = int(index[0]), last_period(locked, UI, data_start, stop)
    note(f"pattern latency {latency} bits, periods {first} to {last}, final phase "
         f"{acquired['final_phase_ui']:.3f} UI, final drift {acquired['drift_ui']:.4f} UI")
    if locked_run:
        lock_errors = errors(received, index, bits, latency, first, first + LOCK_WINDOW_UI - 1)
    else:
        lock_errors = LOCK_WINDOW_UI

    # the final mean phase also of a run that did not lock, against which
    # the start is judged
    phase = phase_ui(after, UI, data_start)
    ring = crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    ring = ring[ring >= final[0]]
    figures = {
        "lock_ui": acquired["lock_ui"],
        "lock_errors": lock_errors,
        "retime_errors": errors(received, index, bits, latency, first, last),
        "jitter_pp_ps": jitter_pp(final, UI, data_start) * 1e12,
        "power_mw": mean_power(time, wave["vdd"], wave["idd"], final[0], final[-1]) * 1e3,
        "vctrl_lock_v": float(np.mean(np.interp(final, time, wave["vctrl"]))),
        "start_phase_ui": float(phase[0]),
        "final_phase_ui": float(np.mean(phase[-FINAL_UI:])),
        "lock_ckp_phase_ui": wrapped(np.mean(phase_ui(ring, UI, data_start))),
    }
    return figures, acquired["lock_time"]


def divider_errors(corner, wave, div64_rises, start):
    """clk_q and div64_out periods that do not hold 4 and 64 ring periods, from start to the end of the run.

    Returns the two counts; the div64_out count is None where the window
    holds fewer than DIV64_LEAST of its periods.
    """
    time = wave["time"]
    ring = crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    clock = crossings(time, wave["clk_q"], corner.vdd / 2, "rise")
    quarter = divide_errors(ring, clock, 4, start, time[-1])
    note(f"clk_q from {start * 1e9:.1f} ns: {quarter['periods']} periods of "
         f"{sorted(set(quarter['counts'].tolist()))} ring periods, {quarter['missing']} missing")
    # periods due as divide_errors counts them
    due = (np.count_nonzero((ring >= start) & (ring <= time[-1])) - 1) // 64 - 1
    if due < DIV64_LEAST:
        note(f"div64_out from {start * 1e9:.1f} ns: {due} periods due, too few to judge")
        return quarter["errors"], None
    div64 = divide_errors(ring, div64_rises, 64, start, time[-1])
    note(f"div64_out from {start * 1e9:.1f} ns: {div64['periods']} periods of "
         f"{sorted(set(div64['counts'].tolist()))} ring periods, {div64['missing']} missing")
    return quarter["errors"], div64["errors"]


def model_lock(corner, params, wave, trim, transistor_ui):
    """Lock of the model from the state at release, and its difference from the transistors."""
    rises = crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0, "rise")
    # The ring still drifts after its enable, so its rate at release comes
    # from its last periods and the model follows the rest of the drift.
    state = release_state(rises, UI, trim["data_start"], RELEASE, RELEASE_PERIODS)
    state["ring_age_s"] = RELEASE - bench.EN_RISE
    state["vctrl_v"] = float(np.interp(RELEASE, wave["time"], wave["vctrl"]))
    report("release_offset_pct", state["frequency_offset"] * 100)
    model = model_run.simulate(corner.folder, params, state, AFTER_RELEASE_UI)
    try:
        model_ui = lock(model["clock_rise"], UI, model["data_start"], 0.0)["lock_ui"]
        report("model_lock_ui", model_ui)
        report("model_lock_error_pct", lock_error_pct(model_ui, transistor_ui))
    except NotLocked as failure:
        note(f"model: no lock: {failure}")
        report("model_lock_error_pct", 100.0)


def main():
    corner = Corner()
    bits = prbs7(int(RELEASE / UI) + AFTER_RELEASE_UI + 20)
    stop = RELEASE + AFTER_RELEASE_UI * UI
    schedule = lane_replay.Schedule()
    lane_replay.build(corner.folder)

    # the loop run and the model's block runs at once
    (wave, trim), params = bench.in_parallel(
        lambda: bench.trimmed_run(corner, RATE_OFFSET, bits, stop, START_DISTANCE_UI, nodes=lane_replay.SAVED),
        lambda: characterise.characterise(corner))

    result, locked_from = measure_run(corner, wave, bits, trim["data_start"], stop)
    for name, value in result.items():
        report(name, value)
    # lane_test on the run's own clk_q and data_q, its counter scanned out at the end
    lane = lane_replay.replay(corner.folder, wave["time"], wave["clk_q"], wave["data_q"], corner.vdd, schedule)
    report("lane_errors", lane["count"], digits=6)

    # ring periods in each clk_q and div64_out period from lock, or from
    # release where the loop does not lock
    quarter, div64 = divider_errors(corner, wave, lane["div64_rises"], locked_from)
    report("divide_errors", quarter, digits=6)
    if div64 is not None:
        report("div64_errors", div64, digits=6)

    model_lock(corner, params, wave, trim, result["lock_ui"])
    report("free_offset_pct", trim["free_offset"] * 100)
    report("kvco_ghz_per_v", trim["kvco"] / 1e9)
    report("cpu_s", bench.cpu_seconds())

    # the start must be an acquisition from the planned distance
    distance = wrapped(result["start_phase_ui"] - result["final_phase_ui"])
    report("start_distance_ui", distance)
    failures = []
    if not START_BAND_UI[0] <= distance <= START_BAND_UI[1]:
        failures.append(f"the loop started {distance:+.3f} UI from its final phase, outside "
                        f"{START_BAND_UI[0]} to {START_BAND_UI[1]} UI; LOCK_PHASE_UI of {corner.name} "
                        f"in benches/cdr_bench.py is {bench.LOCK_PHASE_UI[corner.name]} UI against "
                        f"{result['lock_ckp_phase_ui']:.4f} UI measured")
    if div64 is None:
        failures.append(f"the run after {locked_from * 1e9:.1f} ns holds too few div64_out periods to judge")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, lane_replay.ReplayError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
