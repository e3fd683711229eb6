# ----------------------------------------------------------------------
# ring_clock.py  the ring's own clock replayed into the clock path
# ----------------------------------------------------------------------
import numpy as np

import cdr_bench as bench
from cdr_bench import MCML_SWING, UI, MeasurementError, note
from measure.edges import crossings
from measure.replay import check_grid, clock_swing, evaluate, grid_offset, harmonics, misfit
from measure.waveform import read_wrdata

# ----------------------------------------------------------------------
# Ring loaded as in the macro
# ----------------------------------------------------------------------
# The ring with its bias, converter and replica loop, its control node
# driven through a 100 ohm source and en rising from rest. The clock users
# on ckp and ckn are those of the macro.
RING_EN = 1e-9
RING_STOP = 16e-9
RING_WINDOW = 6e-9          # frequency over the last stretch of every run
RING_WIDE_WINDOW = 12e-9    # for a ring too slow to show three rising edges in RING_WINDOW
WINDOW_MARGIN = 0.3         # control window ends, from 0 and from vdd
HARMONICS = 6
PERIODS = 4                 # whole periods averaged into the harmonics
MISFIT = 0.03               # of the differential swing, largest
RATE_STEP = 0.01            # the level run against 1 GHz, beyond which it is run again
RATE_TOLERANCE = 0.02       # beyond which the bench fails


def ring_netlist(corner, control="{level}"):
    """The ring at the corner; control is the source value of the control node."""
    high, low = corner.vdd, corner.vdd - MCML_SWING
    return "\n".join([
        ".param level=0.5",
        bench.supply(corner),
        "xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias",
        "xmb ib_mcml vbn vdd 0 mcml_bias",
        "xv2i vctrl ib_conv vtn vtp vcp vdd 0 v2i",
        "xringb vctrl vtn vtp ib_ring vpl vcn vdd 0 vco_bias",
        "xvco vtn vcn vpl vbn en ckp ckn vdd 0 vco",
        "xpump upp upn dnp dnn vtn vtp vcp vctrl test_en ib_pump vdd 0 pump",
        "vtest test_en 0 0",
        f"vupp upp 0 {low}", f"vupn upn 0 {high}", f"vdnp dnp 0 {low}", f"vdnn dnn 0 {high}",
        bench.cmos_step("en", "en", 0.0, corner.vdd, RING_EN),
        f"vcontrol csrc 0 {control}",
        f"rcontrol csrc vctrl {bench.FORCE_IMPEDANCE}",
        # clock users: detector buffers, divider and rclk buffer
        *[f"xl{k} ckp ckn l{k}p l{k}n vbn vdd 0 mcml_buf" for k in range(1, 6)],
        "xdiv halfn half ckp ckn half halfn vbn vdd 0 mcml_dff",
        "xrclk ckp ckn rclk vbn vdd 0 mcml2cmos",
        "crclk rclk 0 50f",
        *[f"xw_{node} {node} 0 cparasitic c={load}" for node, load in
          (("ckp", "20f"), ("ckn", "20f"), ("vctrl", "10f"), ("vbn", "30f"), ("vtn", "15f"),
           ("vtp", "10f"), ("vpl", "15f"), ("vcn", "15f"))],
    ])


def ring_run(corner, name, level):
    """The ring from rest at one control level; the last stage's nodes and vctrl."""
    control = "\n".join([
        "save xvco.r4p xvco.r4n vctrl",
        f"alterparam level={level:.5f}",
        "reset",
        f"tran 5p {RING_STOP:.4g} 0 5p",
        f"wrdata {name}.txt v(xvco.r4p) v(xvco.r4n) v(vctrl)",
    ])
    folder = bench.run(corner, name, ring_netlist(corner), control, klu=False)
    wave = read_wrdata(folder / f"{name}.txt", ["r4p", "r4n", "vctrl"])
    late = wave["time"] >= RING_STOP - RING_WINDOW
    vctrl = float(np.mean(wave["vctrl"][late]))
    crossed = crossings(wave["time"], wave["r4p"] - wave["r4n"], 0.0, "rise")
    for window in (RING_WINDOW, RING_WIDE_WINDOW):
        rises = crossed[crossed >= RING_STOP - window]
        if rises.size >= 3:
            break
    else:
        raise MeasurementError(f"the ring does not run at vctrl {vctrl:.4f} V "
                               f"({rises.size} rising crossings in its last {window * 1e9:.0f} ns)")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    note(f"{name}: vctrl {vctrl:.4f} V gives {frequency / 1e9:.5f} GHz")
    return {"vctrl": vctrl, "frequency": frequency, "wave": wave, "rises": rises}


def lock_level(corner, tag):
    """Control level of the 1 GHz point from three levels run at once, and the swept points.

    The levels span the lock points of every corner; where they miss
    1 GHz the window ends are run as well.
    """
    def counted(name, level):
        # A sweep level whose ring gives too few crossings to count (0.35 V
        # at ss_cold runs near 0.1 GHz) is dropped, as in the loop bench's
        # sweep. The ring at the solved level must run, and a ring that
        # stops anywhere in the window fails the vco bench's ring_running.
        try:
            return ring_run(corner, name, level)
        except MeasurementError as failure:
            note(f"{name}: dropped from the sweep, {failure}")
            return None

    def sweep(levels, first):
        tasks = [lambda level=level, index=index: counted(f"{tag}_sweep{first + index}", level)
                 for index, level in enumerate(levels)]
        return [point for point in bench.in_parallel(*tasks) if point is not None]

    def reached(points):
        frequencies = [p["frequency"] for p in points]
        return bool(frequencies) and min(frequencies) <= 1 / UI <= max(frequencies)

    points = sweep(bench.SWEEP_LEVELS, 0)
    if not reached(points):
        points += sweep((WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN), len(points))
    if not reached(points):
        frequencies = [p["frequency"] for p in points] or [0.0]
        raise MeasurementError(f"the ring does not reach {1 / UI / 1e9:.0f} GHz inside the control window: "
                               f"{min(frequencies) / 1e9:.4f} to {max(frequencies) / 1e9:.4f} GHz")
    level, _ = bench.solve(points, 1 / UI)
    return level, points


# ----------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------
def last_stage(wave, rises):
    """Harmonics of r4p and r4n over the last PERIODS whole periods of a run.

    The periods run between rising crossings of r4p - r4n, so the
    harmonics put one such crossing at every whole period.
    """
    if rises.size < PERIODS + 1:
        raise MeasurementError(f"only {rises.size} rising ring crossings to copy {PERIODS} periods from")
    first, last = float(rises[-PERIODS - 1]), float(rises[-1])
    period = (last - first) / PERIODS
    sides = [harmonics(wave["time"], wave[node], first, period, HARMONICS, PERIODS) for node in ("r4p", "r4n")]
    swing = clock_swing(wave["time"], wave["r4p"], wave["r4n"], first, last)["swing"]
    worst = max(misfit(wave["time"], wave[node], side, first, period, PERIODS)
                for node, side in zip(("r4p", "r4n"), sides))
    if worst > MISFIT * swing:
        raise MeasurementError(f"{HARMONICS} harmonics miss the ring's last stage by {worst * 1e3:.1f} mV "
                               f"of a {swing * 1e3:.0f} mV swing")
    return {"sides": sides, "period": period, "swing": swing, "misfit": worst}


def ring_replay(corner, tag="ring"):
    """The ring's last stage at the 1 GHz point of the corner, as harmonics of each side."""
    level, points = lock_level(corner, tag)
    run = ring_run(corner, f"{tag}_lock", level)

    # The three levels leave a curved ring a few % off, and its own point
    # between them corrects that in one more run.
    if abs(run["frequency"] * UI - 1) > RATE_STEP:
        level, _ = bench.solve(points + [run], 1 / UI)
        run = ring_run(corner, f"{tag}_lock1", level)

    # The replay stretches the copied periods to exactly 1 GHz, which
    # within this tolerance moves the edges by less than 5 ps.
    if abs(run["frequency"] * UI - 1) > RATE_TOLERANCE:
        raise MeasurementError(f"the ring runs at {run['frequency'] / 1e9:.4f} GHz at the solved level "
                               f"{level:.4f} V, outside {RATE_TOLERANCE * 100:.0f} % of 1 GHz")
    replay = last_stage(run["wave"], run["rises"])
    replay.update(level=level, vctrl=run["vctrl"], frequency=run["frequency"])
    note(f"{tag}: replay of r4p and r4n at {level:.4f} V, {replay['swing']:.3f} V differential, "
         f"{HARMONICS} harmonics within {replay['misfit'] * 1e3:.1f} mV")
    return replay


def clock_path(replay, shift=0.0, prefix="vring"):
    """Sine sources at exactly k GHz for r4p and r4n, and vco_buf from them to ckp and ckn.

    The replayed waveform is delayed by shift, so that r4p - r4n rises at
    shift + n UI.
    """
    # The sources replay the ring node's own loaded voltage into the same
    # first stage, so they need no impedance of their own.
    lines = []
    for node, side in zip(("r4p", "r4n"), replay["sides"]):
        nodes = [node] + [f"{node}_h{k}" for k in range(1, len(side["terms"]))] + ["0"]
        for k, (amplitude, phase) in enumerate(side["terms"], 1):
            offset = side["mean"] if k == 1 else 0.0
            shifted = (phase - 360.0 * k * shift / UI + 180.0) % 360.0 - 180.0
            lines.append(f"{prefix}{node}{k} {nodes[k - 1]} {nodes[k]} "
                         f"sin({offset:.6f} {amplitude:.6f} {k / UI:.6g} 0 0 {shifted:.4f})")
    lines.append("xclock r4p r4n ckp ckn vbn vdd 0 vco_buf")
    return "\n".join(lines)


def replayed(replay, time, shift=0.0):
    """The replayed r4p - r4n at each time."""
    positive, negative = (evaluate(side, np.asarray(time) - shift, UI) for side in replay["sides"])
    return positive - negative


# ----------------------------------------------------------------------
# Placement and checks at the clock users' pins
# ----------------------------------------------------------------------
PHASE_STOP = 4e-9
PHASE_FROM = 2e-9
PLACE_TOLERANCE = 5e-12


def phase_run(corner, name, netlist):
    """Shift that puts the rising crossings of ckp - ckn at whole UI.

    netlist(shift) gives the deck's netlist with the replay delayed by
    shift; a short run of it with no shift gives the clock path's delay.
    """
    control = "\n".join([
        "save ckp ckn",
        f"tran 5p {PHASE_STOP:.4g} 0 5p",
        f"wrdata {name}.txt v(ckp) v(ckn)",
    ])
    folder = bench.run(corner, name, netlist(0.0), control)
    delay = path_delay(read_wrdata(folder / f"{name}.txt", ["ckp", "ckn"]))
    note(f"{name}: ckp - ckn rises {delay * 1e12:.1f} ps after r4p - r4n")
    return -delay


def path_delay(wave):
    """Delay of the rising crossings of ckp - ckn after whole UI, within one UI."""
    rises = crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0, "rise")
    rises = rises[rises >= PHASE_FROM]
    if rises.size < 2:
        raise MeasurementError(f"ckp - ckn shows {rises.size} rising crossings after "
                               f"{PHASE_FROM * 1e9:.0f} ns; the clock path does not pass the ring's clock")
    return grid_offset(rises, UI) % UI


def pin_clock(wave, start, stop, tolerance=PLACE_TOLERANCE):
    """Swing and edge of ckp - ckn in a window, whose rising crossings must lie at whole UI."""
    rises = crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0, "rise")
    worst = check_grid(rises, UI, start, stop, tolerance)
    figures = clock_swing(wave["time"], wave["ckp"], wave["ckn"], start, stop)
    figures["placement"] = worst
    note(f"clock at the pins: {figures['swing']:.3f} V peak to peak, 20 to 80 % in "
         f"{figures['rise'] * 1e12:.0f} ps rising and {figures['fall'] * 1e12:.0f} ps falling, "
         f"rising crossings within {worst * 1e12:.1f} ps of whole UI")
    return figures
