#!/usr/bin/env python3
# ----------------------------------------------------------------------
# characterise.py  block runs that set the loop model's parameters
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
import model_run
import ring_clock as replay
from cdr_bench import UI, BenchError, Corner, MeasurementError, note
from measure.edges import crossings
from measure.response import phase_advance
from measure.waveform import read_wrdata

# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------
# The ring with its bias, converter and replica loop, loaded as in the
# macro, its control node driven through a 100 ohm source. Every run
# starts from the operating point at its level, so the replica loop never
# has to slew between levels; it still drifts by a few 0.1 % for tens of
# ns, so every frequency is read in the same window.
RING_LEVELS = 7
RING_EN = replay.RING_EN
RING_SETTLE = 20e-9
RING_WINDOW = 6e-9
RING_WIDE_WINDOW = 10e-9   # for a ring too slow to show two rising edges in RING_WINDOW
RING_SLOW_STOP = 60e-9     # a ring too slow for RING_WIDE_WINDOW (0.1 GHz at ss_cold, 0.3 V) runs on to here
RING_SLOW_WINDOW = 36e-9   # and is read over this window before RING_SLOW_STOP
PULSE_START = RING_SETTLE
PULSE_WIDTH = 0.5e-9
PULSE_EDGE = 20e-12
PULSE_HEIGHT = 0.02
PULSE_OBSERVE = 20e-9
DRIFT_STOP = 80e-9         # the reference run goes on to follow the ring's drift after its enable
DRIFT_WINDOW = 4e-9
DRIFT_STEP = 2e-9
STAGES = ("r1", "r2", "r3", "r4")

# lags of the ring's pulse response, searched on grids
DELAYS = np.arange(0.0, 0.61e-9, 25e-12)
LAG_GRIDS = (np.geomspace(50e-12, 2e-9, 14), np.geomspace(0.4e-9, 8e-9, 14), np.geomspace(2e-9, 80e-9, 14))
LAG_SPACING = 1.5
FIT_STEP = 2e-12
FIT_TOLERANCE = 0.1        # rms misfit as a share of the peak advance


def ring_netlist(corner):
    points = [(0.0, "level"), (PULSE_START, "level"), (PULSE_START + PULSE_EDGE, "level + height"),
              (PULSE_START + PULSE_WIDTH, "level + height"), (PULSE_START + PULSE_WIDTH + PULSE_EDGE, "level")]
    control = " ".join(f"{t * 1e12:.3f}p {{{value}}}" for t, value in points)
    return ".param height=0\n" + replay.ring_netlist(corner, f"pwl({control})")


def settled_frequency(wave):
    """Ring frequency from the rising crossings of the last RING_WINDOW before RING_SETTLE."""
    try:
        return bench.ring_frequency(wave["time"], wave["ckp"], wave["ckn"],
                                    RING_SETTLE - RING_WINDOW, RING_SETTLE, least=2)
    except MeasurementError:
        return bench.ring_frequency(wave["time"], wave["ckp"], wave["ckn"],
                                    RING_SETTLE - RING_WIDE_WINDOW, RING_SETTLE, least=2)


def sweep_runs(corner, name, levels, stop):
    """One run a level to stop, each from its own operating point."""
    steps = ["save ckp ckn vctrl"]
    for index, level in enumerate(levels):
        steps += [f"alterparam level={level:.5f}", "reset",
                  f"tran 5p {stop:.4g} 0 20p",
                  f"wrdata {name}_{index}.txt v(ckp) v(ckn) v(vctrl)"]
    folder = bench.run(corner, name, ring_netlist(corner), "\n".join(steps), klu=False)
    return [read_wrdata(folder / f"{name}_{index}.txt", ["ckp", "ckn", "vctrl"]) for index in range(len(levels))]


def ring_sweep(corner, levels):
    """Ring frequency at each control level; a ring too slow for the window runs longer."""
    waves = sweep_runs(corner, "ring_sweep", levels, RING_SETTLE)
    points = []
    for level, wave in zip(levels, waves):
        late = wave["time"] >= RING_SETTLE - RING_WINDOW
        vctrl = float(np.mean(wave["vctrl"][late]))
        try:
            frequency = settled_frequency(wave)
        except MeasurementError as failure:
            note(f"ring: vctrl {vctrl:.4f} V, {failure}; run on to {RING_SLOW_STOP * 1e9:.0f} ns")
            slow = sweep_runs(corner, "ring_slow", [level], RING_SLOW_STOP)[0]
            late = slow["time"] >= RING_SLOW_STOP - RING_WINDOW
            vctrl = float(np.mean(slow["vctrl"][late]))
            frequency = bench.ring_frequency(slow["time"], slow["ckp"], slow["ckn"],
                                             RING_SLOW_STOP - RING_SLOW_WINDOW, RING_SLOW_STOP, least=2)
        points.append((vctrl, frequency))
        note(f"ring: vctrl {vctrl:.4f} V gives {frequency / 1e9:.5f} GHz")
    return points


def ring_pulse(corner, level, observe=PULSE_OBSERVE, name="ring_pulse"):
    """Reference and pulsed runs at one level; the pulse is PULSE_HEIGHT for PULSE_WIDTH.

    The pulsed run goes on for observe after the pulse's start.
    """
    nodes = [f"xvco.{stage}{side}" for stage in STAGES for side in "pn"]
    names = ["ckp", "ckn", "vctrl"] + [f"{stage}{side}" for stage in STAGES for side in "pn"]
    vectors = "v(ckp) v(ckn) v(vctrl) " + " ".join(f"v({node})" for node in nodes)
    steps = ["save ckp ckn vctrl " + " ".join(nodes), f"alterparam level={level:.5f}", "reset"]
    for label, height, stop in (("reference", 0.0, DRIFT_STOP), ("pulsed", PULSE_HEIGHT, PULSE_START + observe)):
        steps += [f"alterparam height={height}", "reset", f"tran 5p {stop:.4g} 0 20p",
                  f"wrdata {name}_{label}.txt {vectors}"]
    folder = bench.run(corner, name, ring_netlist(corner), "\n".join(steps), klu=False)
    reference = read_wrdata(folder / f"{name}_reference.txt", names)
    pulsed = read_wrdata(folder / f"{name}_pulsed.txt", names)
    frequency = settled_frequency(reference)
    window = (reference["time"] >= RING_SETTLE - RING_WINDOW) & (reference["time"] <= RING_SETTLE)
    vctrl = float(np.mean(reference["vctrl"][window]))
    after = PULSE_START - 5e-9
    times, advance = phase_advance(bench.ring_crossings(reference, after), bench.ring_crossings(pulsed, after))
    grid = np.arange(after, times[-1], FIT_STEP)
    step = np.interp(grid, pulsed["time"], pulsed["vctrl"]) - np.interp(grid, reference["time"], reference["vctrl"])
    return {"vctrl": vctrl, "frequency": frequency, "times": times, "advance": advance,
            "grid": grid, "step": step, "clock": ring_clock(reference),
            "drift": ring_drift(reference, frequency)}


def ring_drift(wave, settled):
    """Ring frequency against time since its enable, as a share of the settled frequency.

    Each point is the mean frequency over DRIFT_WINDOW around its time.
    """
    rises = crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0, "rise")
    centres = np.arange(RING_EN + DRIFT_WINDOW, wave["time"][-1] - DRIFT_WINDOW / 2 + 1e-15, DRIFT_STEP)
    points = []
    for centre in centres:
        inside = rises[(rises >= centre - DRIFT_WINDOW / 2) & (rises <= centre + DRIFT_WINDOW / 2)]
        if inside.size < 3:
            raise MeasurementError(f"only {inside.size} ring edges around {centre * 1e9:.1f} ns")
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        points.append((centre - RING_EN, frequency / settled - 1))
    if len(points) < 2:
        raise MeasurementError("the reference run is too short to follow the ring's drift")
    return points


def lag_response(grid, signal, lag):
    """Integral over time of a first-order lag of a signal sampled on a uniform grid."""
    dt = grid[1] - grid[0]
    decay = np.exp(-dt / lag)
    state = 0.0
    lagged = np.empty_like(signal)
    for index, value in enumerate(signal):
        lagged[index] = state
        state = value + (state - value) * decay
    return np.concatenate([[0.0], np.cumsum(0.5 * (lagged[1:] + lagged[:-1]) * dt)])


def fit_ring_response(times, advance, grid, step, start):
    """Dead time, immediate gain and three lags that reproduce a ring's pulse response.

    advance is the ring's phase advance in seconds at the given times for
    the control step sampled on grid. The response is modelled as
        advance(t) = g0 I(t - d) + sum_k g_k L_k(t - d)
    with I the time integral of the step and L_k that of its lag with time
    constant tau_k, so each g is a frequency gain over the ring rate in
    1/V. The dead time d and the tau_k are searched on fixed grids and the
    gains follow by least squares at each grid point.
    """
    times = np.asarray(times, dtype=float)
    advance = np.asarray(advance, dtype=float)
    use = times >= start - 1e-9
    if np.count_nonzero(use) < 20:
        raise MeasurementError("too few ring crossings around the control pulse")
    times, advance = times[use], advance[use]
    peak = float(np.max(np.abs(advance)))
    if peak <= 0:
        raise MeasurementError("the ring does not respond to the control pulse")
    immediate = np.concatenate([[0.0], np.cumsum(0.5 * (step[1:] + step[:-1]) * (grid[1] - grid[0]))])
    shapes = [immediate] + [lag_response(grid, step, lag) for lags in LAG_GRIDS for lag in lags]
    sizes = [len(lags) for lags in LAG_GRIDS]
    triples = np.array([(1 + i, 1 + sizes[0] + j, 1 + sizes[0] + sizes[1] + k)
                        for i, lag1 in enumerate(LAG_GRIDS[0])
                        for j, lag2 in enumerate(LAG_GRIDS[1]) if lag2 >= LAG_SPACING * lag1
                        for k, lag3 in enumerate(LAG_GRIDS[2]) if lag3 >= LAG_SPACING * lag2])
    chosen = np.column_stack([np.zeros(len(triples), dtype=int), triples])

    # least squares for every lag triple at once, from the normal equations
    # of columns scaled to unit norm
    best = None
    for delay in DELAYS:
        matrix = np.column_stack([np.interp(times - delay, grid, shape, left=0.0) for shape in shapes])
        scale = np.linalg.norm(matrix, axis=0)
        scale[scale == 0] = 1.0
        matrix = matrix / scale
        gram = matrix.T @ matrix
        projection = matrix.T @ advance
        systems = gram[chosen[:, :, None], chosen[:, None, :]]
        right = projection[chosen]
        try:
            gains = np.linalg.solve(systems, right[..., None])[..., 0]
        except np.linalg.LinAlgError:
            continue
        squares = (advance @ advance - 2 * np.sum(gains * right, axis=1)
                   + np.einsum("ni,nij,nj->n", gains, systems, gains))
        index = int(np.argmin(squares))
        if best is None or squares[index] < best[0]:
            best = (squares[index], delay, chosen[index])
    if best is None:
        raise MeasurementError("no lag set fits the ring's pulse response")

    # the chosen set solved again directly
    _, delay, columns = best
    matrix = np.column_stack([np.interp(times - delay, grid, shapes[c], left=0.0) for c in columns])
    gains, _, _, _ = np.linalg.lstsq(matrix, advance, rcond=None)
    lags = [lag for lags in LAG_GRIDS for lag in lags]
    best = {"rms": float(np.sqrt(np.mean((matrix @ gains - advance) ** 2))), "delay": float(delay),
            "gains": gains, "lags": tuple(float(lags[c - 1]) for c in columns[1:])}
    if best["rms"] > FIT_TOLERANCE * peak:
        raise MeasurementError(f"the ring's pulse response is not fitted: rms {best['rms'] * 1e12:.2f} ps "
                               f"against a peak of {peak * 1e12:.2f} ps")
    best["peak"] = peak
    return best


# ----------------------------------------------------------------------
# Detector and pump
# ----------------------------------------------------------------------
# The extracted detector driving the pump into the filter, whose node is
# held at a window point through 1 kohm. One data transition every other
# clock period, each at its own offset from the rising clock crossing,
# gives one pulse whose charge is the integral of the pump's current into
# vctrl around it.
#
# The clock is the ring's own last stage at the lock point, replayed at
# exactly 1 GHz into vco_buf with every other clock user of the macro on
# ckp and ckn, so the detector sees the small, rounded clock of the loop
# and its decision point and delays follow from it. Sine sources keep the
# time step free of the breakpoints that a copied waveform would set.
FIRST_EDGE = 2e-9
SPACING = 2e-9
QUIET = (0.2e-9, 1.6e-9)
WINDOW = (-0.2e-9, 1.8e-9)
FULL = 250e-12
COARSE = np.array([-120, -90, -70, -55, -40, -25, -10, 10]) * 1e-12
FINE_POINTS = 6            # spread evenly between the coarse points on either side of the decision
CLEAR = 0.1                # share of a full pulse that counts as a decision
CURVE_LIMIT = 1.3          # a partial pulse larger than this share of a full one is refused


def ring_clock(wave):
    """Harmonics of r4p and r4n over the last whole periods before RING_SETTLE."""
    rises = crossings(wave["time"], wave["r4p"] - wave["r4n"], 0.0, "rise")
    rises = rises[(rises >= RING_SETTLE - RING_WIDE_WINDOW) & (rises <= RING_SETTLE)]
    return replay.last_stage(wave, rises)


def detector_netlist(corner, centres, level, clock, shift=0.0):
    return "\n".join([
        f".param hold={level:.5f}",
        f"vsup vdd 0 {corner.vdd}",
        "xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias",
        "xmb ib_mcml vbn vdd 0 mcml_bias",
        replay.clock_path(clock, shift),
        bench.data_sources(corner, None, 0.0, centres=centres),
        "xpd din_p din_n ckp ckn upp upn dnp dnn rdp rdn vbn vdd 0 pd",
        "xrdata rdp rdn rdata vbn vdd 0 mcml2cmos",
        "crdata rdata 0 50f",
        "xpump upp upn dnp dnn vtn vtp vcp pout test_en ib_pump vdd 0 pump",
        "vsense pout vctrl 0",
        "xv2i vctrl ib_conv vtn vtp vcp vdd 0 v2i",
        "xringb vctrl vtn vtp ib_ring vpl vcn vdd 0 vco_bias",
        "xfilter vctrl 0 loop_filter",
        "vhold hold_src 0 {hold}",
        "rhold hold_src vctrl 1k",
        "vtest test_en 0 0",
        # other clock users
        "xqrate ckp ckn rdp rdn clk_q data_q vbn vdd 0 qrate",
        "cclkq clk_q 0 10f",
        "cdataq data_q 0 10f",
        ".ic v(xqrate.half)={vdd} v(xqrate.halfn)={0.75*vdd}",
        "xrclk ckp ckn rclk vbn vdd 0 mcml2cmos",
        "crclk rclk 0 50f",
        *[f"xw_{node} {node} 0 cparasitic c={load}" for node, load in
          (("ckp", "20f"), ("ckn", "20f"), ("upp", "5f"), ("upn", "5f"), ("dnp", "5f"), ("dnn", "5f"),
           ("rdp", "10f"), ("rdn", "10f"), ("vctrl", "10f"), ("vbn", "30f"), ("vtn", "15f"),
           ("vtp", "10f"), ("vpl", "15f"), ("vcn", "15f"), ("din_p", "10f"), ("din_n", "10f"))],
    ])


def clock_shift(corner, level, clock):
    """Shift of the replay that puts the rising crossings of ckp - ckn at whole UI."""
    centres = FIRST_EDGE + np.array([-FULL, SPACING + FULL])
    return replay.phase_run(corner, "detector_phase", lambda shift: detector_netlist(corner, centres, level, clock, shift))


def detector_runs(corner, name, offsets, levels, clock, shift):
    """One run per hold level with a transition at each offset from a rising clock edge."""
    clock_edges = FIRST_EDGE + SPACING * np.arange(len(offsets))
    centres = clock_edges + np.asarray(offsets)
    stop = clock_edges[-1] + WINDOW[1] + 0.1e-9
    steps = ["save ckp ckn din_p din_n vsense#branch"]
    for index, level in enumerate(levels):
        steps += [f"alterparam hold={level:.5f}", "reset", f"tran 5p {stop:.4g} 0 10p",
                  f"wrdata {name}_{index}.txt v(ckp) v(ckn) v(din_p) v(din_n) i(vsense)"]
    folder = bench.run(corner, name, detector_netlist(corner, centres, levels[0], clock, shift), "\n".join(steps))
    return [pulse_charges(read_wrdata(folder / f"{name}_{index}.txt", ["ckp", "ckn", "dp", "dn", "current"]),
                          centres) for index in range(len(levels))]


def integral(values, time):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def pulse_charges(wave, centres):
    """Charge, timing error and delay of the pulse that each data transition gives.

    The timing error runs from the rising clock crossing to the data
    crossing at the detector's pins. The delay is that of a rectangular
    pulse with the same charge and centroid that spans the clock's high
    half (for up) or low half (for down); it is given for both signs.
    """
    time, current = wave["time"], wave["current"]
    clock = wave["ckp"] - wave["ckn"]
    rises = crossings(time, clock, 0.0, "rise")
    falls = crossings(time, clock, 0.0, "fall")
    data = np.sort(np.concatenate([crossings(time, wave["dp"] - wave["dn"], 0.0, direction)
                                   for direction in ("rise", "fall")]))
    quiet = (time >= QUIET[0]) & (time <= QUIET[1])
    if np.count_nonzero(quiet) < 10:
        raise MeasurementError("no quiet stretch before the first transition")
    leak = integral(current[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    results = []
    for centre in centres:
        if data.size == 0 or np.min(np.abs(data - centre)) > 0.1e-9:
            raise MeasurementError(f"no data crossing near {centre * 1e9:.3f} ns")
        edge = float(data[np.argmin(np.abs(data - centre))])
        rise = float(rises[np.argmin(np.abs(rises - edge))])
        later_falls = falls[falls > rise]
        later_rises = rises[rises > rise]
        if later_falls.size == 0 or later_rises.size == 0 or rise + WINDOW[1] > time[-1]:
            raise MeasurementError(f"the run ends before the pulse of the transition at {edge * 1e9:.3f} ns")
        fall, next_rise = float(later_falls[0]), float(later_rises[0])
        inside = (time >= rise + WINDOW[0]) & (time <= rise + WINDOW[1])
        net = current[inside] - leak
        charge = integral(net, time[inside])
        centroid = integral(net * time[inside], time[inside]) / charge if charge != 0 else np.nan
        results.append({"error": edge - rise, "charge": charge,
                        "up_delay": centroid - 0.5 * (rise + fall),
                        "down_delay": centroid - 0.5 * (fall + next_rise)})
    return {"leak": leak, "pulses": results}


def decision_bracket(errors, charges, least):
    """Nearest timing errors on either side of the decision that give a clear pulse.

    Every point before the bracket must give no clear down pulse and every
    point after it no clear up pulse; the points inside give neither.
    """
    order = np.argsort(errors)
    errors = np.asarray(errors, dtype=float)[order]
    charges = np.asarray(charges, dtype=float)[order]
    up = np.nonzero(charges > least)[0]
    down = np.nonzero(charges < -least)[0]
    if up.size == 0 or down.size == 0 or up[-1] > down[0] or up[0] != 0 or down[-1] != errors.size - 1:
        raise MeasurementError("the pulses do not go from up for early data to down for late data "
                               "through one decision; the detector does not decide once")
    return errors, charges, int(up[-1]), int(down[0])


def decision_point(errors, charges, least):
    """Timing error at which the net charge goes from up to down.

    Linear between the last clear up point and the first clear down point,
    so that a band in which the detector gives almost no pulse is split by
    the charges at its ends.
    """
    errors, charges, last_up, first_down = decision_bracket(errors, charges, least)
    e0, e1 = errors[last_up], errors[first_down]
    q0, q1 = charges[last_up], charges[first_down]
    return float(e0 + q0 * (e1 - e0) / (q0 - q1))


def resolution_curve(errors, charges, offset, full_up, full_down):
    """Net pulse share against timing error from the decision point, up positive."""
    if full_up <= 0 or full_down <= 0:
        raise MeasurementError(f"a full pulse has the wrong sign: up {full_up:.3g} C, down {full_down:.3g} C")
    errors = np.asarray(errors, dtype=float) - offset
    charges = np.asarray(charges, dtype=float)
    share = np.where(charges > 0, charges / full_up, charges / full_down)
    if np.any(np.abs(share) > CURVE_LIMIT):
        raise MeasurementError(f"a pulse carries {np.max(np.abs(share)):.2f} times a full one")
    order = np.argsort(errors)
    errors, share = errors[order], share[order]
    keep = np.concatenate([[True], np.diff(errors) > 0.2e-12])
    return errors[keep], share[keep]


# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------
def characterise(corner):
    """Model parameters at the corner; also written to model.par in its folder."""
    params = {}

    # ring curve and lock point
    levels = np.linspace(0.3, corner.vdd - 0.3, RING_LEVELS)
    points = ring_sweep(corner, levels)
    lock = model_run.Curve(*zip(*sorted(points))).inverse(1 / UI)
    pulse = ring_pulse(corner, lock)
    points.append((pulse["vctrl"], pulse["frequency"]))
    points.sort()
    voltages = np.array([p[0] for p in points])
    frequencies = np.array([p[1] for p in points])
    if np.any(np.diff(voltages) < 5e-3):
        keep = np.concatenate([[True], np.diff(voltages) >= 5e-3])
        voltages, frequencies = voltages[keep], frequencies[keep]
    model_run.add_table(params, "ring", "v", "f", voltages, frequencies)
    ring = model_run.Curve(voltages, frequencies)
    lock = ring.inverse(1 / UI)
    kvco = ring.slope(pulse["vctrl"])
    if kvco <= 0:
        raise MeasurementError(f"the ring frequency does not rise with the control voltage at {lock:.3f} V")
    note(f"ring: lock point {lock:.4f} V, KVCO {kvco / 1e9:.3f} GHz/V there")

    # ring dynamics
    fit = fit_ring_response(pulse["times"], pulse["advance"], pulse["grid"], pulse["step"], PULSE_START)
    gains = fit["gains"] * pulse["frequency"]
    total = float(np.sum(gains))
    if total <= 0:
        raise MeasurementError(f"the ring's pulse response settles the wrong way ({total / 1e9:.2f} GHz/V)")
    params["ring_delay_s"] = fit["delay"]
    params["ring_gain"] = total / kvco
    params["ring_gain_v"] = pulse["vctrl"]
    params["ring_share_now"] = gains[0] / total
    for k in range(3):
        params[f"ring_lag_share_{k}"] = gains[k + 1] / total
        params[f"ring_lag_s_{k}"] = fit["lags"][k]
    note(f"ring pulse: dead time {fit['delay'] * 1e12:.0f} ps, gains {', '.join(f'{g / 1e9:.2f}' for g in gains)} "
         f"GHz/V, lags {', '.join(f'{t * 1e9:.2f}' for t in fit['lags'])} ns, misfit "
         f"{fit['rms'] * 1e12:.2f} ps rms of {fit['peak'] * 1e12:.1f} ps")
    drift = pulse["drift"]
    model_run.add_table(params, "ring_drift", "t", "f", [p[0] for p in drift], [p[1] for p in drift])
    note("ring drift after enable: " + ", ".join(f"{f * 100:+.2f} % at {t * 1e9:.0f} ns" for t, f in drift[::4]))
    params["record_ring_fit_rms_s"] = fit["rms"]

    # detector decision and resolution at the lock point
    clock = pulse["clock"]
    shift = clock_shift(corner, lock, clock)
    coarse = detector_runs(corner, "pd_coarse", np.concatenate([[-FULL], COARSE, [FULL]]), [lock], clock, shift)[0]
    pulses = coarse["pulses"]
    early, late = pulses[0], pulses[-1]
    full_up, full_down = early["charge"], -late["charge"]
    least = CLEAR * min(abs(full_up), abs(full_down))
    errors, _, last_up, first_down = decision_bracket([p["error"] for p in pulses],
                                                      [p["charge"] for p in pulses], least)
    low, high = errors[last_up], errors[first_down]
    fine = detector_runs(corner, "pd_fine", low + (high - low) * np.arange(1, FINE_POINTS + 1) / (FINE_POINTS + 1),
                         [lock], clock, shift)[0]
    pulses = pulses + fine["pulses"]
    errors = [p["error"] for p in pulses]
    charges = [p["charge"] for p in pulses]
    offset = decision_point(errors, charges, least)
    curve_e, curve_q = resolution_curve(errors, charges, offset, full_up, full_down)
    params["pd_offset_s"] = offset
    params["pd_up_delay_s"] = early["up_delay"]
    params["pd_down_delay_s"] = late["down_delay"]
    model_run.add_table(params, "pd_curve", "e", "q", curve_e, curve_q)
    note(f"detector: decision {offset * 1e12:.1f} ps from the clock crossing, clock to pulse "
         f"{params['pd_up_delay_s'] * 1e12:.0f} ps up and {params['pd_down_delay_s'] * 1e12:.0f} ps down")
    note("detector: share " + ", ".join(f"{q:+.2f} at {e * 1e12:+.1f} ps" for e, q in zip(curve_e, curve_q)))

    # pump over the window
    window = [0.3, 0.5 * corner.vdd, corner.vdd - 0.3]
    runs = detector_runs(corner, "pump_window", [-FULL, FULL], window, clock, shift)
    pump = [(lock, full_up, full_down)]
    for level, result in zip(window, runs):
        pump.append((level, result["pulses"][0]["charge"], -result["pulses"][1]["charge"]))
    pump.sort()
    pump_v = np.array([p[0] for p in pump])
    keep = np.concatenate([[True], np.diff(pump_v) >= 5e-3])
    pump = [p for p, k in zip(pump, keep) if k]
    if any(p[1] <= 0 or p[2] <= 0 for p in pump):
        raise MeasurementError("a full pump pulse has no charge at some window point")
    model_run.add_table(params, "pump", "v", "up_c", [p[0] for p in pump], [p[1] for p in pump])
    for i, p in enumerate(pump):
        params[f"pump_down_c_{i}"] = p[2]
    params["pump_leak_a"] = coarse["leak"]
    note("pump: " + ", ".join(f"{v:.3f} V up {u * 1e15:.3f} fC down {d * 1e15:.3f} fC" for v, u, d in pump))

    # filter at the lock point
    loop_filter = bench.filter_figures(corner, lock)
    params["filter_r1_ohm"] = loop_filter["r1_ohm"]
    params["filter_c1_f"] = loop_filter["c1_pf"] * 1e-12
    params["filter_c2_f"] = loop_filter["c2_pf"] * 1e-12
    params["record_lock_v"] = lock

    model_run.write_params(corner.folder / "model.par", params)
    return params


def main():
    corner = Corner()
    params = characterise(corner)
    for name, value in params.items():
        bench.report(name, value, digits=6)
    bench.report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"characterisation failed: {failure}", file=sys.stderr)
        sys.exit(1)
