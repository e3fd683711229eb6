#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco.py  ring range, divider and supply response in test mode
# ----------------------------------------------------------------------
import sys

import numpy as np

import cdr_bench as bench
from cdr_bench import BenchError, Corner, MeasurementError, note, report
from measure.divide import divide_errors
from measure.edges import crossings
from measure.ring import LEAST_PERIODS, NotRunning, running_frequency, supply_step

POINTS = 7                  # forced control voltages, 0.3 V to vdd - 0.3 V
# The window starts where the loop bench's trim window does, so a ring
# that has not reached its swing 15 ns after en counts as stopped.
WINDOW_START = bench.RELEASE - bench.CHECK_WINDOW
STOP = 36e-9
DIVIDE_PERIODS = 12         # ring periods in the window that the divider check needs
FORCE_IMPEDANCE = 50
LOCK_FREQUENCY = 1e9

# supply runs at the lock point, at the die
SHIFT = 0.03
STEP = 0.04
STEP_AT = 24e-9
STEP_EDGE = 1e-9
STEP_SPAN = 10e-9
STEP_LEAD = 3e-9            # crossings paired from this long before the step

STAGES = ("r1", "r2", "r3", "r4")
NODES = (["vdd", "xdut.xringb.vref", "clk_q"]
         + [f"xdut.xvco.{stage}{side}" for stage in STAGES for side in "pn"]
         + [f"xdut.xvco.xc{index}.tail" for index in range(1, 5)])
NAMES = [node.split(".")[-1] if node.startswith("xdut.xvco.r") else node.replace(".", "_") for node in NODES]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def die_supply(corner, shift=0.0, step=0.0):
    """Ideal source at the die, with the breakpoints of the step in every run."""
    level = corner.vdd + shift
    points = [(0.0, level), (STEP_AT, level), (STEP_AT + STEP_EDGE, level + step)]
    return f"vsup vdd 0 {bench.pwl(points)}"


def ring_run(corner, name, vforce, stop=STOP, supply=None):
    """The macro in test mode, ring from rest at a forced control voltage."""
    stop = float(f"{stop:.5g}")
    netlist = "\n".join([
        supply or bench.supply(corner),
        bench.macro(),
        bench.data_sources(corner, None, 0.0, centres=[]),
        bench.cmos_step("en", "en", 0.0, corner.vdd, bench.EN_RISE),
        f"vtest test_en 0 {corner.vdd}",
        f"vforce force_src 0 {vforce:.5f}",
        f"rforce force_src vctrl_force {FORCE_IMPEDANCE}",
    ])
    control = "\n".join([
        "save " + " ".join(NODES),
        f"tran 5p {stop:.5g} 0 20p",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in NODES),
    ])
    folder = bench.run(corner, name, netlist, control)
    wave = bench.read_wrdata(folder / f"{name}.txt", NAMES)
    if wave["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name} stopped at {wave['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return wave


def stages(wave):
    return [(wave[f"{stage}p"], wave[f"{stage}n"]) for stage in STAGES]


def reference(wave):
    return wave["vdd"] - wave["xdut_xringb_vref"]


def tail_low(wave):
    late = wave["time"] >= WINDOW_START
    return min(float(np.min(wave[f"xdut_xvco_xc{index}_tail"][late])) for index in range(1, 5))


def last_stage(wave, direction):
    return crossings(wave["time"], wave["r4p"] - wave["r4n"], 0.0, direction)


def judged(wave, name, least=LEAST_PERIODS):
    """Running frequency over the window, or None where the ring does not run."""
    try:
        return running_frequency(wave["time"], stages(wave), reference(wave), WINDOW_START, wave["time"][-1],
                                 least=least)
    except NotRunning as failure:
        note(f"{name}: the ring does not run, {failure}")
        return None


# ----------------------------------------------------------------------
# Forced points
# ----------------------------------------------------------------------
def forced_point(corner, index, vforce):
    """One forced point from rest, run again longer where the divider check needs more periods."""
    name = f"point{index}"
    wave = ring_run(corner, name, vforce)
    # A ring near 0.1 GHz shows one whole period in the window, so the
    # first look takes one; a ring with fewer than DIVIDE_PERIODS runs
    # longer and that run is judged in full, and one with more has already
    # shown at least LEAST_PERIODS.
    ring = judged(wave, name, least=1)
    if ring is not None and ring["periods"] < DIVIDE_PERIODS:
        stop = WINDOW_START + (DIVIDE_PERIODS + 1.5) / ring["frequency"]
        note(f"{name}: {ring['periods']} periods in the window, run again to {stop * 1e9:.1f} ns")
        name += "_long"
        wave = ring_run(corner, name, vforce, stop=stop)
        ring = judged(wave, name)
    point = {"vctrl": vforce, "tail": tail_low(wave), "ring": ring, "frequency": None}
    if ring is None:
        return point

    point["frequency"] = ring["frequency"]
    clock = crossings(wave["time"], wave["clk_q"], corner.vdd / 2, "rise")
    divided = divide_errors(last_stage(wave, "rise"), clock, 4, WINDOW_START, wave["time"][-1])
    point["divide"] = divided["errors"]
    note(f"{name}: {vforce:.4f} V forced, {ring['frequency'] / 1e9:.5f} GHz over {ring['periods']} periods, "
         f"least swing {ring['least_share']:.3f} of the reference, clk_q periods of "
         f"{sorted(set(divided['counts'].tolist()))} ring periods, {divided['errors']} divide errors")
    return point


def write_curve(corner, points):
    lines = ["# point vctrl_v frequency_ghz, 0 where the ring does not run"]
    for index, point in enumerate(points):
        frequency = 0.0 if point["frequency"] is None else point["frequency"] / 1e9
        lines.append(f"{index} {point['vctrl']:.5f} {frequency:.6f}")
    (corner.folder / "vco_curve.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Supply response at the lock point
# ----------------------------------------------------------------------
def supply_response(corner, vlock):
    """Undisturbed, 30 mV higher and stepped runs at the lock point, supply at the die."""
    runs = {"steady": die_supply(corner), "shifted": die_supply(corner, shift=SHIFT),
            "stepped": die_supply(corner, step=STEP)}
    stop = STEP_AT + STEP_SPAN + 1e-9
    waves = bench.in_parallel(*[lambda name=name, source=source: ring_run(corner, name, vlock, stop, source)
                                for name, source in runs.items()])
    waves = dict(zip(runs, waves))
    result = {"tail": min(tail_low(wave) for wave in waves.values())}
    rings = {name: judged(wave, name) for name, wave in waves.items()}
    if rings["steady"] and rings["shifted"]:
        result["supply_pct"] = abs(rings["shifted"]["frequency"] / rings["steady"]["frequency"] - 1) * 100
    if rings["steady"] and rings["stepped"]:
        edges = {}
        for name in ("steady", "stepped"):
            both = np.sort(np.concatenate([last_stage(waves[name], "rise"), last_stage(waves[name], "fall")]))
            edges[name] = both[both >= STEP_AT - STEP_LEAD]
        try:
            result.update(supply_step(edges["steady"], edges["stepped"], STEP_AT, STEP_SPAN))
        except MeasurementError as failure:
            result["failure"] = f"supply step: {failure}"
    return result


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    corner = Corner()
    levels = np.linspace(0.3, corner.vdd - 0.3, POINTS)
    points = bench.in_parallel(*[lambda index=index, level=level: forced_point(corner, index, float(level))
                                 for index, level in enumerate(levels)])
    write_curve(corner, points)
    running = [point for point in points if point["frequency"] is not None]
    missing = []

    # range
    for name, point in (("fmin_ghz", points[0]), ("fmax_ghz", points[-1])):
        if point["frequency"] is None:
            missing.append(f"{name} (the ring does not run at {point['vctrl']:.3f} V)")
        else:
            report(name, point["frequency"] / 1e9)
    report("stopped_points", len(points) - len(running), digits=6)
    if running:
        report("divide_errors", sum(point["divide"] for point in running), digits=6)
        report("least_swing_share", min(point["ring"]["least_share"] for point in running))
    else:
        missing += ["divide_errors (the ring runs at no point)", "least_swing_share"]

    # lock point
    tails = [point["tail"] for point in points]
    response = {}
    try:
        vlock, kvco = bench.solve(running, LOCK_FREQUENCY)
    except MeasurementError as failure:
        missing.append(f"vlock_v and the supply figures ({failure})")
    else:
        report("vlock_v", vlock)
        report("kvco_ghz_per_v", kvco / 1e9)
        response = supply_response(corner, vlock)
        tails.append(response["tail"])
        for name, key, scale in (("supply_pct_per_30mv", "supply_pct", 1), ("step_phase_ps", "phase", 1e12),
                                 ("step_peak_pct", "peak_pct", 1)):
            if key in response:
                report(name, response[key] * scale)
            else:
                missing.append(f"{name} (see the notes of the lock-point runs)")
    report("tail_v", min(tails))
    report("cpu_s", bench.cpu_seconds())

    # A ring that does not run is a result: its figures stay unprinted, so
    # their rows fail as unmeasured while stopped_points is still judged.
    if "failure" in response:
        raise BenchError(response["failure"])
    if missing:
        note("not read: " + "; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, ValueError) as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
