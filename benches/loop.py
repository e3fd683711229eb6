#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py  whole-loop lock, retiming, jitter and power
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
import characterise
import cosim
import model_run
from cdr_bench import RELEASE, UI, BenchError, Corner, MeasurementError, note, report
from measure.bits import align, errors
from measure.clock import NotLocked, edge_index, jitter_pp, lock, lock_error_pct, phase_ui, release_state
from measure.edges import bits_at, crossings
from measure.power import mean_power
from measure.prbs import prbs7

RATE_OFFSET = -0.002       # ring below the data rate at release
AFTER_RELEASE_UI = 460
LOCK_WINDOW_UI = 50
RELEASE_PERIODS = 3        # ring periods that give its rate at release


def measure_run(corner, wave, bits, data_start):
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
    final = after[-150:]

    locked = edges[edges >= acquired["lock_time"]]
    index = edge_index(locked, UI, data_start)
    received = bits_at(time, wave["rdata"], half, locked)
    latency = align(received[-150:], index[-150:], bits)
    window = locked < acquired["lock_time"] + LOCK_WINDOW_UI * UI
    note(f"pattern latency {latency} bits, final phase {acquired['final_phase_ui']:.3f} UI, "
         f"final drift {acquired['drift_ui']:.4f} UI")
    lock_errors = errors(received[window], index[window], bits, latency) if locked_run else LOCK_WINDOW_UI
    return {
        "lock_ui": acquired["lock_ui"],
        "lock_errors": lock_errors,
        "retime_errors": errors(received, index, bits, latency),
        "jitter_pp_ps": jitter_pp(final, UI, data_start) * 1e12,
        "power_mw": mean_power(time, wave["vdd"], wave["idd"], final[0], final[-1]) * 1e3,
        "vctrl_lock_v": float(np.mean(np.interp(final, time, wave["vctrl"]))),
        "start_phase_ui": float(phase_ui(after[:2], UI, data_start)[0]),
    }


def main():
    corner = Corner()
    bits = prbs7(int(RELEASE / UI) + AFTER_RELEASE_UI + 20)
    stop = RELEASE + AFTER_RELEASE_UI * UI
    # lane_test on clk_q and data_q, its counter scanned out at the end
    schedule = cosim.Schedule()
    logic = cosim.netlist(schedule, corner.vdd, cosim.build(corner.folder).name, stop)
    wave, trim = bench.trimmed_run(corner, RATE_OFFSET, bits, stop, logic=logic, extra_nodes=cosim.SAVED)
    result = measure_run(corner, wave, bits, trim["data_start"])
    for name, value in result.items():
        report(name, value)
    report("lane_errors", cosim.read_scan(wave["time"], wave["scan_clk"], wave["scan_out"], corner.vdd), digits=6)

    # proportional step and loop delay from single pulses at the lock point
    response = bench.loop_response(corner, trim["vforce"])
    loop_filter = bench.filter_figures(corner, result["vctrl_lock_v"])
    # d = KVCO x Ip x R1 / f with Ip the charge of one real pulse over half a UI
    hold = (loop_filter["c1_pf"] + loop_filter["c2_pf"]) * 1e-12
    charge = {direction: abs(response[direction]["dv_mv"]) * 1e-3 * hold for direction in ("up", "down")}
    step = {direction: trim["kvco"] * charge[direction] / (0.5 * UI) * loop_filter["r1_ohm"] * UI * 100
            for direction in ("up", "down")}
    report("d_pct", min(step.values()))
    report("d_up_pct", step["up"])
    report("d_down_pct", step["down"])
    report("q_up_fc", charge["up"] * 1e15)
    report("q_down_fc", charge["down"] * 1e15)
    report("phase_step_up_pct", response["up"]["step_pct"])
    report("phase_step_down_pct", response["down"]["step_pct"])
    report("loop_delay_ui", max(response["up"]["delay_ui"], response["down"]["delay_ui"]))
    for name in ("r1_ohm", "r1c1_ui", "r1c2_ui"):
        report(name, loop_filter[name])
    # model from the state at release, with this corner's block figures
    params = characterise.characterise(corner)
    rises = crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0, "rise")
    # The ring still drifts after its enable, so its rate at release comes
    # from its last periods and the model follows the rest of the drift.
    state = release_state(rises, UI, trim["data_start"], RELEASE, RELEASE_PERIODS)
    state["ring_age_s"] = RELEASE - bench.EN_RISE
    state["vctrl_v"] = float(np.interp(RELEASE, wave["time"], wave["vctrl"]))
    report("release_offset_pct", state["frequency_offset"] * 100)
    model = model_run.simulate(corner.folder, params, state, AFTER_RELEASE_UI)
    try:
        model_lock = lock(model["clock_rise"], UI, model["data_start"], 0.0)["lock_ui"]
        report("model_lock_ui", model_lock)
        report("model_lock_error_pct", lock_error_pct(model_lock, result["lock_ui"]))
    except NotLocked as failure:
        note(f"model: no lock: {failure}")
        report("model_lock_error_pct", 100.0)
    report("free_offset_pct", trim["free_offset"] * 100)
    report("kvco_ghz_per_v", trim["kvco"] / 1e9)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, cosim.CosimError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
