#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spo.py  static phase offset of the retiming edge, with mismatch
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
from cdr_bench import (CHECK_WINDOW, DATA_START, EN_RISE, FORCE_IMPEDANCE, MCML_SWING, RELEASE, UI,
                       BenchError, Corner, MeasurementError, note, report)
from measure.clock import drift_ui, phase_ui
from measure.edges import bits_at, crossings
from measure.offset import decision_point, sampling_offset_ui
from measure.prbs import prbs7
from measure.waveform import read_wrdata

# data and clock at the flip-flops, after their buffers
NODES = ("xdut.xpd.d", "xdut.xpd.dbar", "xdut.xpd.c", "xdut.xpd.cbar")
SAVED = ("xdut.ckp", "xdut.ckn") + NODES + ("xdut.rdp", "xdut.rdn")
NAMES = ["ckp", "ckn", "d", "dbar", "c", "cbar", "rdp", "rdn"]


# ----------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------
# The ring's bias still settles after release: the held ring's rate falls
# by 0.09 to 0.13 % from the check window of the loop runs to its settled
# value (eight samples at tt, with vcn's diode at Iconv; 0.19 to 0.31 %
# with it at Iconv/4). A
# rate offset that the loop has not yet taken in holds its phase off lock
# for longer than the window, by about 0.2 UI per % on one sample, so the
# trim aims the check window at the data rate plus SETTLING; the spread
# leaves the settled ring within about 0.04 % of the data rate.
#
# The runs go in series, the first a short one at a level inside the lock
# range of the samples at tt, each next one along the slope between the
# last two, which both give over EARLY. A run within the tolerance is taken
# as it is; one within NEAR gives the control voltage along that slope, and
# with it the ring's phase at release, within 2 ps on eight samples.
FIRST_LEVEL    = 0.5
FIRST_STOP     = 16e-9
EARLY          = (10e-9, 16e-9)
EARLY_EXCESS   = 0.003         # early rate over the check window's at tt
SLOPE_GUESS    = 2.6e9         # Hz/V; 2.5 to 3.2 GHz/V over eight samples at tt
SETTLING       = 0.0012
TRIM_TOLERANCE = 0.0002
NEAR           = 0.01
TRIM_RUNS      = 4


def trim_run(corner, name, vforce, bits, stop=RELEASE):
    """Forced run of the trim with the flip-flop inputs saved, and the ring's rate over EARLY."""
    point = bench.forced_run(corner, name, vforce, bits, NODES, stop)
    if stop >= RELEASE and point["frequency"] is None:
        raise MeasurementError(f"the ring does not run at {vforce:.4f} V")
    wave = point["wave"]
    point["early"] = bench.ring_frequency(wave["time"], wave["ckp"], wave["ckn"], *EARLY)
    return point


def ahead(point, time, rate):
    """Ring cycles from its last rising edge before time to time."""
    return (time - point["rises"][point["rises"] < time][-1]) * rate


def interpolated(previous, last, target):
    """Control voltage for the target from the last two trim runs, and the ring's last rise before release.

    The ring starts near EN_RISE in both runs, so the difference of their
    early rates times the time since then gives the whole cycles between
    their phases at the end of EARLY.
    """
    apart_volts = last["vforce"] - previous["vforce"]
    slope = (last["early"] - previous["early"]) / apart_volts
    if slope <= 0:
        raise MeasurementError("ring frequency does not rise with the control voltage")
    step = (target - last["frequency"]) / slope
    apart = ahead(last, EARLY[1], last["early"]) - ahead(previous, EARLY[1], previous["early"])
    whole = (last["early"] - previous["early"]) * (EARLY[1] - EN_RISE) - apart
    if abs(whole - round(whole)) > 0.3:
        raise MeasurementError(f"the ring's cycles between two trim runs are ambiguous ({whole:.2f})")
    per_volt = (apart + round(whole)) / apart_volts + slope * (RELEASE - EARLY[1])
    cycles = ahead(last, RELEASE, last["frequency"]) + per_volt * step
    return dict(last, vforce=last["vforce"] + step, frequency=target,
                last_rise=RELEASE - (cycles % 1) / target, interpolated=True)


def trim(corner, bits):
    """Forced control voltage for the target, the ring's rate and last rising edge before release there.

    Also the last run's waveform.
    """
    target = (1 + SETTLING) / UI
    vforce = FIRST_LEVEL
    points = [trim_run(corner, "trim0", vforce, bits, FIRST_STOP)]
    note(f"trim0: early rate {(points[0]['early'] * UI - 1) * 100:+.3f} % off the data rate "
         f"at vctrl_force {vforce:.4f} V")
    vforce += (target - points[0]["early"] / (1 + EARLY_EXCESS)) / SLOPE_GUESS
    for index in range(1, TRIM_RUNS):
        point = trim_run(corner, f"trim{index}", vforce, bits)
        offset = point["frequency"] / target - 1
        note(f"trim{index}: {offset * 100:+.4f} % off the target at vctrl_force {vforce:.4f} V")
        points.append(point)
        if abs(offset) <= TRIM_TOLERANCE:
            return dict(point, last_rise=point["rises"][-1], interpolated=False)
        estimate = interpolated(points[-2], points[-1], target)
        if abs(offset) <= NEAR:
            return estimate
        vforce = estimate["vforce"]
    raise MeasurementError(f"{offset * 100:+.3f} % off the target after {TRIM_RUNS} trim runs")


def nearest_before(times, references):
    """Delay of each time after the latest reference that precedes it."""
    references = np.sort(references)
    slot = np.searchsorted(references, times) - 1
    valid = slot >= 0
    return times[valid] - references[slot[valid]]


def path_delays(wave, bits):
    """Clock and data buffer delays to the flip-flop inputs in the forced part of a run."""
    time = wave["time"]
    forced = (RELEASE - CHECK_WINDOW, RELEASE)
    ring = wave["ckp"] - wave["ckn"]
    clock = wave["xdut_xpd_c"] - wave["xdut_xpd_cbar"]
    data = wave["xdut_xpd_d"] - wave["xdut_xpd_dbar"]

    def within(edges):
        return edges[(edges >= forced[0]) & (edges <= forced[1])]

    ring_rises = within(crossings(time, ring, 0.0, "rise"))
    ring_falls = within(crossings(time, ring, 0.0, "fall"))
    clock_falls = within(crossings(time, clock, 0.0, "fall"))
    changes = np.nonzero(np.diff(bits))[0] + 1
    centres = within(DATA_START + changes * UI)
    arrivals = within(np.sort(np.concatenate([crossings(time, data, 0.0, "rise"),
                                              crossings(time, data, 0.0, "fall")])))
    if min(ring_rises.size, ring_falls.size, clock_falls.size, centres.size, arrivals.size) < 4:
        raise MeasurementError("too few clock or data crossings in the forced part of the run")
    return {
        "half": float(np.median(nearest_before(ring_falls, ring_rises))),
        "clock": float(np.median(nearest_before(clock_falls, ring_falls))),
        "data": float(np.median(nearest_before(arrivals, centres))),
    }


# ----------------------------------------------------------------------
# Main run
# ----------------------------------------------------------------------
# The main run repeats the last trim run up to release. Still held, one
# data transition every two periods then steps across the falling clock
# edge at the retiming flip-flop, and whether each new bit was taken gives
# the flip-flop's own decision point on the same mismatch sample. Then the
# loop is released on PRBS data with ckp at its lock phase, settles, and
# the sampling edge is measured against the eye centre over one PRBS7
# period, so that every run length and transition of the pattern counts
# once.
#
# The placing takes the held ring at the settled rate that the trim aims
# at, from its last rising edge before release; the spread of the settling
# moves the planned steps of 3 ps by up to 1.4 ps. The decision points of
# the two data directions lay between -51 and +26 ps on eight samples, and
# one that the sweep does not reach is looked for in a second held run of
# BEYOND toggles past that side. With one transition every UI in place of
# every two, one direction's point moved by about 13 ps, so the spacing
# stays. At the 20 ps step of the loop runs the decision point lay within
# 4.5 ps of that at 10 ps on seven samples.
#
# Near lock the loop pulls its phase only weakly: on one sample, starts at
# the lock phase and 0.045 UI late of it came to rest 0.04 UI apart, and
# one 0.045 UI early still moved at the end of the window. The start is
# therefore the loop bench's lock phase, as in the loop runs. The held
# ring's settled rate is checked against RESIDUAL_BOUND, and a phase still
# moving in the window is refused by DRIFT_BOUND_UI.
SWEEP_STEP     = 3e-12
SWEEP          = np.arange(-66, 52, 3) * 1e-12  # planned data minus clock crossing
SWEEP_START    = RELEASE + 0.5e-9
BEYOND         = 16                             # toggles of a second sweep
SETTLED_AFTER  = RELEASE + 15e-9
READ_AFTER     = 0.9                            # UI after the deciding clock edge
RELEASE_AFTER  = 1.5                            # UI after the last toggle
SETTLE_UI      = 10
WINDOW_UI      = 127
RESIDUAL_BOUND = 0.001                          # 0.02 UI of lock phase at 0.2 UI per %
DRIFT_BOUND_UI = 0.02                           # moves the window's mean by at most 0.01 UI


def bit_centres(bits, start, first, last):
    """Centre and level of each PRBS bit boundary from first to before last."""
    index = np.arange(1, len(bits))
    centres = start + index * UI
    if centres[-1] < last - UI:
        raise BenchError(f"{len(bits)} PRBS bits end before {last * 1e9:.1f} ns")
    chosen = (centres >= first) & (centres < last)
    return [(float(centre), int(level)) for centre, level in zip(centres[chosen], bits[1:][chosen])]


def data_sources(corner, first_level, events):
    """Differential MCML-level data through two 50 ohm sources, from (centre, level) events."""
    high, low = corner.vdd, corner.vdd - MCML_SWING
    sides = []
    for invert in (0, 1):
        level = first_level ^ invert
        points = [(0.0, high if level else low)]
        for centre, new in events:
            if new ^ invert == level:
                continue
            points += [(centre - bench.EDGE / 2, high if level else low),
                       (centre + bench.EDGE / 2, high if new ^ invert else low)]
            level = new ^ invert
        sides.append(bench.pwl(points))
    return "\n".join([
        f"vdp dsp 0 {sides[0]}",
        f"vdn dsn 0 {sides[1]}",
        "rdp dsp din_p 50",
        "rdn dsn din_n 50",
    ])


def sweep_run(corner, name, vforce, bits, toggles, stop, release=None, resumed=()):
    """Forced run as in the trim up to RELEASE, then the toggles; the loop released at release if given."""
    events = bit_centres(bits, DATA_START, 0.0, RELEASE)
    level = events[-1][1]
    for centre in toggles:
        level = 1 - level
        events.append((centre, level))
    events += list(resumed)
    # test_en through the same source and 50 ohm as in the trim runs, so
    # that the ring starts alike; it stays high where release is None
    test = bench.cmos_step("test", "test_en", corner.vdd, corner.vdd if release is None else 0.0,
                           RELEASE if release is None else release)
    netlist = "\n".join([
        bench.supply(corner),
        bench.macro(),
        data_sources(corner, int(bits[0]), events),
        bench.cmos_step("en", "en", 0.0, corner.vdd, EN_RISE),
        test,
        f"vforce force_src 0 {vforce:.5f}",
        f"rforce force_src vctrl_force {FORCE_IMPEDANCE}",
    ])
    control = "\n".join([
        "save " + " ".join(SAVED),
        f"tran 5p {stop:.5g} 0 20p",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in SAVED),
    ])
    folder = bench.run(corner, name, netlist, control)
    return read_wrdata(folder / f"{name}.txt", NAMES)


def placed(trimmed, delays, offsets):
    """Toggle centres that put each data crossing the given offset after a clock fall at the flip-flop."""
    period = (1 + SETTLING) / trimmed["frequency"]
    first = int(np.ceil((SWEEP_START - trimmed["last_rise"]) / period))
    rises = trimmed["last_rise"] + (first + 2 * np.arange(len(offsets))) * period
    return rises + delays["half"] + delays["clock"] - delays["data"] + offsets


def decisions(wave, centres):
    """Data crossing minus nearest clock fall at the flip-flop for each toggle.

    Also whether the toggle rises, and whether its bit was taken.
    """
    time = wave["time"]
    clock_falls = crossings(time, wave["c"] - wave["cbar"], 0.0, "fall")
    data = wave["d"] - wave["dbar"]
    rises = crossings(time, data, 0.0, "rise")
    arrivals = np.sort(np.concatenate([rises, crossings(time, data, 0.0, "fall")]))
    delay, rising, captured = [], [], []
    for centre in centres:
        found = arrivals[(arrivals > centre - 0.25 * UI) & (arrivals < centre + 0.75 * UI)]
        if found.size != 1:
            raise MeasurementError(f"{found.size} data crossings at the flip-flop for the toggle at "
                                   f"{centre * 1e9:.3f} ns")
        arrival = found[0]
        new = int(np.any(rises == arrival))
        if clock_falls.size == 0:
            raise MeasurementError("no falling clock crossing at the flip-flop")
        edge = clock_falls[int(np.argmin(np.abs(clock_falls - arrival)))]
        if edge + READ_AFTER * UI > time[-1]:
            raise MeasurementError("the run ends before the last decision is read")
        taken = bits_at(time, wave["rdp"] - wave["rdn"], 0.0, [edge + READ_AFTER * UI])[0]
        delay.append(arrival - edge)
        rising.append(new)
        captured.append(int(taken == new))
    return np.array(delay), np.array(rising), np.array(captured)


def boundaries(delay, rising, captured):
    """Latest capture and earliest miss of each data direction; None without either."""
    result = {}
    for label, side in (("rising", rising == 1), ("falling", rising == 0)):
        taken, missed = delay[side & (captured == 1)], delay[side & (captured == 0)]
        result[label] = (taken.max(), missed.min()) if taken.size and missed.size else None
    return result


def flip_flop_offset(delay, rising, captured):
    """Decision point of the retiming flip-flop, data minus clock crossing, in seconds.

    Each data direction must have its boundary inside the sweep, within
    three sweep steps; the point is the middle of the zone from the
    earliest miss to the latest capture of either direction.
    """
    for label, bounds in boundaries(delay, rising, captured).items():
        if bounds is None:
            raise MeasurementError(f"the decision point of {label} data lies outside the swept delays")
        note(f"{label} data: latest capture {bounds[0] * 1e12:+.1f} ps, "
             f"earliest miss {bounds[1] * 1e12:+.1f} ps")
        if bounds[1] - bounds[0] > 3 * SWEEP_STEP:
            raise MeasurementError(f"the sweep leaves a {(bounds[1] - bounds[0]) * 1e12:.1f} ps gap "
                                   f"at the decision point of {label} data")
    return decision_point(delay, captured, 2 * SWEEP_STEP)


def beyond(trimmed, delays, delay, rising, captured):
    """Centres of a second, shorter sweep past the side of the first where a boundary was not found.

    The second run repeats the first up to its sweep, so the first run's
    placing error, fitted against the toggle's index, is taken out.
    """
    sides = set()
    for label, bounds in boundaries(delay, rising, captured).items():
        if bounds is None:
            side = rising == (1 if label == "rising" else 0)
            sides.add("late" if np.all(captured[side] == 1) else "early")
    if len(sides) != 1:
        raise MeasurementError("the decision points of the two data directions lie either side of the sweep")
    index = np.arange(SWEEP.size)
    fit = np.polyfit(index, delay[:SWEEP.size] - SWEEP, 1)
    if sides.pop() == "late":
        offsets = delay.max() - SWEEP_STEP + SWEEP_STEP * np.arange(BEYOND)
    else:
        offsets = delay.min() + SWEEP_STEP - SWEEP_STEP * np.arange(BEYOND)[::-1]
    return placed(trimmed, delays, offsets) - np.polyval(fit, np.arange(BEYOND))


def edge_offset(wave, data_start, release):
    """Mean sampling edge after the eye centre at the retiming flip-flop over the window, in UI."""
    time = wave["time"]
    window = (release + SETTLE_UI * UI, release + (SETTLE_UI + WINDOW_UI) * UI)
    data = wave["d"] - wave["dbar"]
    clock = wave["c"] - wave["cbar"]
    # the retiming flip-flop samples on the falling edge of the buffered clock
    samples = crossings(time, clock, 0.0, "fall")
    samples = samples[(samples >= window[0]) & (samples < window[1])]
    if abs(samples.size - WINDOW_UI) > 1:
        raise MeasurementError(f"{samples.size} sampling edges in the {WINDOW_UI} UI window")
    drift = drift_ui(samples, UI, data_start, window=samples.size)
    note(f"sampling edge drifts {drift:+.4f} UI over the window")
    if abs(drift) > DRIFT_BOUND_UI:
        raise MeasurementError(f"the sampling edge still drifts {drift:+.4f} UI over the window")
    changes = [t for direction in ("rise", "fall") for t in crossings(time, data, 0.0, direction)]
    changes = [t for t in changes if t >= window[0] - UI]
    rises = crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    rises = rises[(rises >= window[0]) & (rises < window[1])]
    note(f"ckp {np.mean(phase_ui(rises, UI, data_start)) % 1:.3f} UI after the data centre at lock")
    return sampling_offset_ui(samples, changes, UI)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    corner = Corner()
    bits = prbs7(int(SWEEP_START / UI) + 2 * SWEEP.size + SETTLE_UI + WINDOW_UI + 10)
    trimmed = trim(corner, bits)
    delays = path_delays(trimmed["wave"], bits)
    source = "between the last two runs" if trimmed["interpolated"] else "as run"
    note(f"trim: vctrl_force {trimmed['vforce']:.4f} V {source}, delays half {delays['half'] * 1e12:.1f} ps, "
         f"clock {delays['clock'] * 1e12:.1f} ps, data {delays['data'] * 1e12:.1f} ps")

    # sweep, then release near the lock phase
    centres = placed(trimmed, delays, SWEEP)
    release = centres[-1] + RELEASE_AFTER * UI
    period = (1 + SETTLING) / trimmed["frequency"]
    rise = trimmed["last_rise"] + np.ceil((release - trimmed["last_rise"]) / period) * period
    data_start = DATA_START + bench.start_shift(corner, rise, 0.0)
    stop = release + (SETTLE_UI + WINDOW_UI + 0.5) * UI
    resumed = bit_centres(bits, data_start, release + UI / 2, stop)
    wave = sweep_run(corner, "main", trimmed["vforce"], bits, centres, stop, release, resumed)

    # held ring against the trim
    time = wave["time"]
    rises = crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    free = bench.ring_frequency(time, wave["ckp"], wave["ckn"], RELEASE - CHECK_WINDOW, RELEASE) * UI - 1
    last = rises[rises < RELEASE][-1]
    residual = bench.ring_frequency(time, wave["ckp"], wave["ckn"], SETTLED_AFTER, release) * UI - 1
    note(f"main: free-running offset {free * 100:+.4f} %, last rise before release "
         f"{(last - trimmed['last_rise']) * 1e12:+.1f} ps from the trim's, "
         f"settled {residual * 100:+.4f} % off the data rate")
    if abs(residual) > RESIDUAL_BOUND:
        raise MeasurementError(f"the held ring settles {residual * 100:+.3f} % off the data rate")

    # decision point
    delay, rising, captured = decisions(wave, centres)
    if None in boundaries(delay, rising, captured).values():
        note("the sweep missed a boundary; a second sweep beyond it")
        again = beyond(trimmed, delays, delay, rising, captured)
        second = sweep_run(corner, "decision", trimmed["vforce"], bits, again, again[-1] + RELEASE_AFTER * UI)
        more = decisions(second, again)
        delay, rising, captured = (np.concatenate(pair) for pair in zip((delay, rising, captured), more))
    decision = flip_flop_offset(delay, rising, captured)

    edge = edge_offset(wave, data_start, release)
    note(f"clock edge {edge:+.4f} UI from the eye centre, flip-flop decision "
         f"{decision * 1e12:+.2f} ps after the clock crossing")
    offset = edge + decision / UI
    report("offset_ui", abs(offset))
    report("signed_offset_ui", offset)
    report("edge_offset_ui", edge)
    report("flip_flop_offset_ps", decision * 1e12)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"spo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
