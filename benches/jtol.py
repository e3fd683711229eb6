#!/usr/bin/env python3
# ----------------------------------------------------------------------
# jtol.py  model jitter tolerance and lock with the corner's blocks
# ----------------------------------------------------------------------
import itertools
import math
import sys

import cdr_bench as bench
import model_run
from cdr_bench import UI, BenchError, Corner, MeasurementError, note, report
from characterise import characterise
from measure.clock import NotLocked, lock

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
CLOCK_RISE = 0.5e-9
DATA_START = 0.55e-9        # first transition as in the loop bench
BIT_INDEX = 30
RATE_OFFSET = 0.002
SETTLE_UI = 500             # the specification's latest lock and its error-free 50 UI, rounded up
ROW_AMPLITUDE = 0.5         # UIpp
ROW_FREQUENCY = 1e6
ROW_BITS = 32768
LOCK_PHASES = 16
LOCK_RUN_UI = 460           # as the loop bench, enough for the lock measurement
CURVE_FREQUENCIES = (0.1e6, 0.3e6, 1e6, 3e6, 10e6)
CURVE_PERIODS = 16
CURVE_LEAST_BITS = 4096

# stepped amplitude search: doublings up or halvings down from the start,
# then geometric bisection between the last pass and the first failure
SEARCH_START = 0.5
SEARCH_DOUBLINGS = 8
SEARCH_HALVINGS = 5
SEARCH_REFINE = 4


def start_state(frequency_offset, data_start=DATA_START):
    return {"clock_rise_s": CLOCK_RISE, "data_start_s": data_start, "bit_index": BIT_INDEX,
            "frequency_offset": frequency_offset, "vctrl_v": None}


def error_count(corner, params, amplitude, frequency, bits, name):
    """Retimed-bit errors over bits after SETTLE_UI, with sinusoidal jitter on the data.

    A clock that follows the jitter retimes as many bits as were sent, give
    or take the half amplitude at the window's ends. Every bit short of
    that was never retimed and counts as an error, on top of the bits
    retimed wrong.
    """
    result = model_run.simulate(corner.folder, params, start_state(-RATE_OFFSET), SETTLE_UI + bits,
                                jitter=(amplitude, frequency), name=name, errors_after_ui=SETTLE_UI,
                                clock=False)
    missed = max(0, bits - result["checked"] - math.ceil(amplitude / 2) - 2)
    if missed:
        note(f"model run {name} retimed {result['checked']} bits of {bits}")
    return result["errors"] + missed


def largest_passing(corner, params, frequency, bits, tag):
    """Largest amplitude in UIpp with no error, and whether a failing amplitude bounds it."""
    runs = itertools.count()

    def passes(amplitude):
        errors = error_count(corner, params, amplitude, frequency, bits, f"{tag}_{next(runs)}")
        note(f"jtol: {amplitude:.4g} UIpp at {frequency / 1e6:g} MHz gives {errors} errors in {bits} bits")
        return errors == 0

    low = high = None
    if passes(SEARCH_START):
        low = SEARCH_START
        for _ in range(SEARCH_DOUBLINGS):
            if passes(2 * low):
                low *= 2
            else:
                high = 2 * low
                break
        if high is None:
            return low, False
    else:
        high = SEARCH_START
        for _ in range(SEARCH_HALVINGS):
            if passes(high / 2):
                low = high / 2
                break
            high /= 2
        if low is None:
            return 0.0, True
    for _ in range(SEARCH_REFINE):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, True


def worst_lock(corner, params):
    """Worst lock time over start phases across one UI and both signs of the rate offset.

    A start that does not lock counts as the whole run, and the number of
    such starts is returned too.
    """
    worst, unlocked = 0.0, 0
    for sign in (-1, 1):
        for phase in range(LOCK_PHASES):
            data_start = CLOCK_RISE + phase / LOCK_PHASES * UI
            name = f"lock_{'low' if sign < 0 else 'high'}_{phase}"
            result = model_run.simulate(corner.folder, params, start_state(sign * RATE_OFFSET, data_start),
                                        LOCK_RUN_UI, name=name)
            try:
                acquired = lock(result["clock_rise"], UI, result["data_start"], 0.0)["lock_ui"]
            except NotLocked as failure:
                note(f"lock: {name} does not lock ({failure}), counted as {LOCK_RUN_UI} UI")
                acquired = float(LOCK_RUN_UI)
                unlocked += 1
            worst = max(worst, acquired)
    return worst, unlocked


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def model_figures(params):
    """The loop figures that the characterised parameters give at the lock point."""
    point = params["record_lock_v"]
    up = model_run.Curve(*model_run.table(params, "pump", "v", "up_c"))(point)
    down = model_run.Curve(*model_run.table(params, "pump", "v", "down_c"))(point)
    r1 = params["filter_r1_ohm"]
    return {
        "d_model_pct": model_run.proportional_step(params, point) * 100,
        "kvco_ghz_per_v": model_run.ring_curve(params).slope(point) / 1e9,
        "kvco_pulse_ghz_per_v": model_run.ring_gain(params) / 1e9,
        "vctrl_lock_v": point,
        "q_up_fc": float(up) * 1e15,
        "q_down_fc": float(down) * 1e15,
        "pd_offset_ps": params["pd_offset_s"] * 1e12,
        "pd_up_delay_ps": params["pd_up_delay_s"] * 1e12,
        "pd_down_delay_ps": params["pd_down_delay_s"] * 1e12,
        "ring_delay_ps": params["ring_delay_s"] * 1e12,
        "ring_fit_rms_ps": params["record_ring_fit_rms_s"] * 1e12,
        "r1c1_ui": r1 * params["filter_c1_f"] / UI,
        "r1c2_ui": r1 * params["filter_c2_f"] / UI,
    }


def curve_bits(frequency):
    """The row's bits at its own frequency, elsewhere CURVE_PERIODS periods within limits."""
    if frequency == ROW_FREQUENCY:
        return ROW_BITS
    return int(min(ROW_BITS, max(CURVE_LEAST_BITS, CURVE_PERIODS / (frequency * UI))))


def main():
    corner = Corner()
    params = characterise(corner)
    report("characterise_cpu_s", bench.cpu_seconds())
    for name, value in model_figures(params).items():
        report(name, value)

    # the specification's row
    errors = error_count(corner, params, ROW_AMPLITUDE, ROW_FREQUENCY, ROW_BITS, "row")
    report("errors", errors)

    worst, unlocked = worst_lock(corner, params)
    report("worst_lock_ui", worst)
    report("unlocked_starts", unlocked)

    # tolerance curve, the 1 MHz point over the row's bits
    curve = []
    for index, frequency in enumerate(CURVE_FREQUENCIES):
        amplitude, bounded = largest_passing(corner, params, frequency, curve_bits(frequency), f"sj{index}")
        if not bounded:
            note(f"jtol: no failure up to {amplitude:g} UIpp at {frequency / 1e6:g} MHz")
        curve.append((frequency, amplitude, bounded))
        if frequency == ROW_FREQUENCY:
            report("sj_max_uipp", amplitude)
    lines = ["# jitter tolerance of the loop model with the corner's block parameters",
             f"# corner {corner.name}; zero retimed-bit errors after {SETTLE_UI} UI over "
             + ", ".join(f"{curve_bits(f)} bits at {f / 1e6:g} MHz" for f in CURVE_FREQUENCIES),
             "# frequency_hz amplitude_uipp"]
    lines += [f"{frequency:.6g} {amplitude:.4g}" for frequency, amplitude, _ in curve]
    lines += [f"# no failure found up to {amplitude:g} UIpp at {frequency / 1e6:g} MHz"
              for frequency, amplitude, bounded in curve if not bounded]
    (corner.folder / "jtol_curve.txt").write_text("\n".join(lines) + "\n")
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"jtol bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
