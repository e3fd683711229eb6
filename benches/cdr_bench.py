# ----------------------------------------------------------------------
# cdr_bench.py  whole-macro ngspice runs for the loop benches
# ----------------------------------------------------------------------
import os
import pathlib
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.response import phase_advance, step_response  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

UI = 1e-9
EDGE = 60e-12
MCML_SWING = 0.3

# parents of the leaf cells, in dependency order
PARENTS = ["vco", "qrate", "wavcdr"]


class BenchError(Exception):
    """A simulation that failed or left no usable output."""


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------
class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this bench through signoff")
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (self.folder / ".spiceinit").write_text(kit.read_text())

    def preamble(self, klu=True):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in PARENTS]
        # KLU takes a fifth less CPU than the default solver on the whole
        # macro with the extracted detector; run() falls back to the
        # default where KLU finds no operating point
        lines.append(".options method=gear reltol=1e-3" + (" klu" if klu else ""))
        return "\n".join(lines)


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------
def pwl(points):
    text = " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in points)
    return f"pwl({text})"


def data_points(bits, start, high, low, edge=EDGE, shift=0.0):
    """Piecewise-linear data waveform, transitions centred at start + n UI.

    Transitions due at RELEASE or later come shift later, so that the data
    before release, and with it the forced ring, stays that of the trim's
    check run while the loop starts at a chosen phase.
    """
    if not 0.0 <= shift < UI:
        raise ValueError(f"data shift {shift * 1e12:.1f} ps is outside one UI")
    level = high if bits[0] else low
    points = [(0.0, level)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = start + index * UI
        if centre >= RELEASE:
            centre += shift
        new = high if bits[index] else low
        points.append((centre - edge / 2, level))
        points.append((centre + edge / 2, new))
        level = new
    return points


def transition_points(centres, high, low, edge=EDGE):
    """Piecewise-linear waveform that starts low and toggles at each centre."""
    points, level = [(0.0, low)], low
    for centre in centres:
        new = high if level == low else low
        points += [(centre - edge / 2, level), (centre + edge / 2, new)]
        level = new
    return points


def data_sources(corner, bits, start, centres=None, shift=0.0):
    """Differential MCML-level data through two 50 ohm sources.

    The data is the PRBS bits from start, with those from release on
    shift later, or a toggle at each of the given transition centres.
    """
    high, low = corner.vdd, corner.vdd - MCML_SWING
    if centres is None:
        positive = pwl(data_points(bits, start, high, low, shift=shift))
        negative = pwl(data_points(1 - np.asarray(bits), start, high, low, shift=shift))
    else:
        positive = pwl(transition_points(centres, high, low))
        negative = pwl(transition_points(centres, low, high))
    return "\n".join([
        f"vdp dsp 0 {positive}",
        f"vdn dsn 0 {negative}",
        "rdp dsp din_p 50",
        "rdn dsn din_n 50",
    ])


def supply(corner, ripple=None):
    """Supply through the bond wire: 0.2 ohm and 1 nH, 1 pF at the pin."""
    if ripple is None:
        source = f"vsup vext 0 {corner.vdd}"
    else:
        amplitude, frequency, edge = ripple
        period = 1 / frequency
        low, high = corner.vdd - amplitude / 2, corner.vdd + amplitude / 2
        source = (f"vsup vext 0 pulse({low} {high} 0 {edge} {edge} "
                  f"{period / 2 - edge} {period})")
    return "\n".join([
        source,
        "rbond vext vbond 0.2",
        "lbond vbond vdd 1n",
        "cpin vdd 0 1p",
    ])


def cmos_step(name, node, start_level, end_level, when, edge=100e-12):
    points = [(0.0, start_level), (when, start_level), (when + edge, end_level)]
    return f"v{name} {name}_src 0 {pwl(points)}\nr{name} {name}_src {node} 50"


def macro(outputs_load=50e-15):
    return "\n".join([
        "xdut vdd 0 din_p din_n en test_en vctrl_force rclk rdata clk_q data_q wavcdr",
        f"crclk rclk 0 {outputs_load}",
        f"crdata rdata 0 {outputs_load}",
        "cclkq clk_q 0 10f",
        "cdataq data_q 0 10f",
    ])


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------
# ngspice runs at once within one bench, one thread each; WAVCDR_WORKERS
# lowers it where the machine is shared
WORKERS = int(os.environ.get("WAVCDR_WORKERS", "3"))
OPERATING_POINT_FAILED = "The operating point could not be simulated successfully"


def run(corner, name, netlist, control, klu=True):
    """Write and run one deck in the corner's folder; return the folder."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name} at {corner.name}",
        corner.preamble(klu),
        netlist,
        ".control",
        "set num_threads=1",
        control,
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = corner.folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if klu and OPERATING_POINT_FAILED in text:
        # KLU misses some operating points that the default solver finds
        log.rename(corner.folder / f"{name}_klu.log")
        note(f"{name}: no operating point with KLU; the deck runs again with the default solver")
        return run(corner, name, netlist, control, klu=False)
    if result.returncode != 0 or "Error" in text and "simulation(s) aborted" in text:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    if "timestep too small" in text:
        raise BenchError(f"ngspice stopped with 'timestep too small' on {deck}; see {log}")
    return corner.folder


def in_parallel(*tasks):
    """Call each task (a function of no arguments) at once and return their results in order.

    Each task runs its ngspice decks one after another, so WORKERS tasks
    take WORKERS threads. The first failure is raised after all have
    ended.
    """
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def deck_parts(path):
    """Netlist and control lines of a block deck, without its title line and .end."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        begin, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise BenchError(f"{path} has no .control section")
    return "\n".join(lines[1:begin]), "\n".join(lines[begin + 1:end])


def printed_figures(log, names):
    """Figures that a deck printed as "name = number", by name."""
    figures = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise MeasurementError(f"{log} printed {line.strip()!r}")
    return figures


def ring_frequency(time, clock_p, clock_n, start, stop, least=4):
    """Mean ring frequency from the differential rising crossings in a window."""
    edges = crossings(time, clock_p - clock_n, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasurementError(f"only {edges.size} ring edges between {start:.3g} and {stop:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def report(name, value, digits=4):
    """One figure line for signoff."""
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of every ngspice, Icarus and Verilator run that this bench waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------
# Trim through the test path
# ----------------------------------------------------------------------
# The control node starts at the forced value from the operating point, so
# no run waits for C1 to charge through the force switch. Every forced
# run carries the same data as the loop run up to release, because the
# ring's rate depends on the integration steps that the data sets.
EN_RISE = 3e-9
RELEASE = 30e-9
DATA_START = 0.55e-9        # first data transition centre of every run up to release
CHECK_WINDOW = 12e-9
FORCE_IMPEDANCE = 100
SWEEP_LEVELS = (0.35, 0.5, 0.65)

# Position of the ring's rising edge (ckp) at lock after the data source's
# transition centre, in UI, per corner; the loop bench prints it as
# lock_ckp_phase_ui and fails when its start misses the planned distance.
LOCK_PHASE_UI = {
    "tt":      0.034,
    "ss_hot":  0.045,
    "ss_cold": 0.040,
    "ff_cold": 0.022,
}


def forced_run(corner, name, vforce, bits, nodes=(), stop=RELEASE):
    """The ring from rest with the control node forced, up to release or an earlier stop.

    Returns the control voltage and ring frequency over the last
    CHECK_WINDOW before release, the rising ckp crossings and the last of
    them, and the waveform with any extra nodes; a ring too slow to
    count, or a run that stops short of release, gives no frequency.
    """
    netlist = "\n".join([
        supply(corner),
        macro(),
        data_sources(corner, bits[:int(RELEASE / UI) + 2], DATA_START),
        cmos_step("en", "en", 0.0, corner.vdd, EN_RISE),
        # test_en as the loop run drives it, falling only at RELEASE: with a
        # DC source here the ring started 0.58 ns later than in the loop
        # run at ss_cold, and the start phase missed its window
        cmos_step("test", "test_en", corner.vdd, 0.0, RELEASE),
        f"vforce force_src 0 {vforce:.5f}",
        f"rforce force_src vctrl_force {FORCE_IMPEDANCE}",
    ])
    vectors = ["xdut.ckp", "xdut.ckn", "xdut.vctrl"] + list(nodes)
    control = "\n".join([
        "save " + " ".join(vectors),
        f"tran 5p {stop:.4g} 0 20p",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in vectors),
    ])
    folder = run(corner, name, netlist, control)
    names = ["ckp", "ckn", "vctrl"] + [node.replace(".", "_") for node in nodes]
    wave = read_wrdata(folder / f"{name}.txt", names)
    late = wave["time"] >= RELEASE - CHECK_WINDOW
    rises = crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0, "rise")
    result = {"vforce": vforce, "wave": wave, "rises": rises, "frequency": None}
    if stop < RELEASE:
        return result
    result["vctrl"] = float(np.mean(wave["vctrl"][late]))
    try:
        result["frequency"] = ring_frequency(wave["time"], wave["ckp"], wave["ckn"],
                                             RELEASE - CHECK_WINDOW, RELEASE, least=3)
    except MeasurementError as failure:
        note(f"{name}: vforce {vforce:.4f} V gives no frequency, {failure}")
        return result
    result["last_rise"] = float(rises[-1])
    note(f"{name}: vctrl {result['vctrl']:.4f} V gives {result['frequency'] / 1e9:.5f} GHz")
    return result


def sweep(corner, levels, bits, tag="sweep"):
    """Forced runs at several control voltages at once; those whose ring runs."""
    count = len(list(corner.folder.glob(f"{tag}*_0.sp")))
    tasks = [lambda level=level, index=index: forced_run(corner, f"{tag}{count}_{index}", level, bits)
             for index, level in enumerate(levels)]
    return [point for point in in_parallel(*tasks) if point["frequency"] is not None]


def solve(points, target):
    """Control voltage and slope for the target frequency from swept points."""
    points = sorted((p["vctrl"], p["frequency"]) for p in points)
    if len(points) < 2:
        raise MeasurementError(f"only {len(points)} usable sweep points")
    voltages = np.array([p[0] for p in points])
    frequencies = np.array([p[1] for p in points])
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("ring frequency does not rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"{target / 1e9:.4f} GHz is outside the swept "
                               f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    above = int(np.searchsorted(frequencies, target))
    pick = slice(max(0, above - 2), min(len(points), above + 1))
    fit = np.polyfit(voltages[pick], frequencies[pick] - target, min(2, len(voltages[pick]) - 1))
    low, high = voltages[max(0, above - 1)], voltages[min(len(points) - 1, above)]
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and low - 1e-3 <= r.real <= high + 1e-3]
    if not roots:
        raise MeasurementError("no control voltage in the swept range gives the target frequency")
    return float(roots[0]), float(np.polyval(np.polyder(fit), roots[0]))


def swept_point(corner, offset, bits):
    """Control voltage and slope for (1 + offset) times the data rate from a sweep alone.

    Three levels over the lock points of all corners, widened to the
    window ends when they miss.
    """
    points = sweep(corner, SWEEP_LEVELS, bits)
    target = (1 + offset) / UI
    frequencies = sorted(p["frequency"] for p in points)
    if not frequencies or not frequencies[0] <= target <= frequencies[-1]:
        points += sweep(corner, [0.3, corner.vdd - 0.3], bits)
    return solve(points, target)


def trim(corner, offset, bits, checks=5, tolerance=0.0002):
    """Forced control voltage that puts the ring at (1 + offset) times the data rate.

    A sweep, then check runs that repeat the forced part of the loop run,
    each followed by a step along the swept slope. Returns the voltage,
    the swept slope, and the accepted check run's frequency and last
    rising ckp crossing.
    """
    vforce, slope = swept_point(corner, offset, bits)
    target = (1 + offset) / UI
    for index in range(checks):
        checked = forced_run(corner, f"check{index}", vforce, bits)
        if checked["frequency"] is None:
            raise MeasurementError(f"the ring does not run in the check at {vforce:.4f} V")
        measured = checked["frequency"] * UI - 1
        note(f"check: free-running offset {measured * 100:.4f} % at vctrl_force {vforce:.4f} V")
        if abs(measured - offset) <= tolerance:
            return {"vforce": vforce, "kvco": slope, "frequency": checked["frequency"],
                    "last_rise": checked["last_rise"]}
        vforce += (target - checked["frequency"]) / slope
    raise MeasurementError(f"free-running offset {measured * 100:.3f} % after {checks} check runs")


def start_shift(corner, last_rise, distance):
    """Shift of the data after release that puts ckp distance UI late of its lock phase.

    The ring's rising edges after release continue from last_rise, and at
    lock ckp's rising edge sits LOCK_PHASE_UI after the data's transition
    centre. Returns the shift in seconds, within one UI.
    """
    if corner.name not in LOCK_PHASE_UI:
        raise BenchError(f"no lock phase is known for corner {corner.name}")
    start = last_rise - (LOCK_PHASE_UI[corner.name] + distance) * UI
    return float((start - DATA_START) % UI)


# ----------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------
WAVE_NAMES = ["rclk", "rdata", "vdd", "idd", "ckp", "ckn", "vctrl"]


def released_macro(corner, vforce, data, ripple=None, held=False):
    """The macro on its supply with the ring started by en and vctrl forced until RELEASE.

    With held the control node stays forced for the whole run.
    """
    test = cmos_step("test", "test_en", corner.vdd, corner.vdd if held else 0.0, RELEASE)
    return "\n".join([
        supply(corner, ripple),
        macro(),
        data,
        cmos_step("en", "en", 0.0, corner.vdd, EN_RISE),
        test,
        f"vforce force_src 0 {vforce:.5f}",
        f"rforce force_src vctrl_force {FORCE_IMPEDANCE}",
    ])


def loop_run(corner, name, vforce, bits, stop, shift=0.0, ripple=None, nodes=(), max_step=20e-12):
    """Ring from rest, forced until RELEASE, then the closed loop on PRBS data.

    The data from release on comes shift later than in the forced runs.
    nodes are saved beside WAVE_NAMES, each under its name with dots as
    underscores. max_step bounds ngspice's time step.
    """
    netlist = released_macro(corner, vforce, data_sources(corner, bits, DATA_START, shift=shift), ripple)
    control = "\n".join([
        "save rclk rdata vdd xdut.ckp xdut.ckn xdut.vctrl lbond#branch " + " ".join(nodes),
        f"tran 5p {stop:.5g} 0 {max_step * 1e12:.4g}p",
        "wrdata {}.txt v(rclk) v(rdata) v(vdd) i(lbond) v(xdut.ckp) v(xdut.ckn) v(xdut.vctrl) {}".format(
            name, " ".join(f"v({node})" for node in nodes)),
    ])
    folder = run(corner, name, netlist, control)
    return read_wrdata(folder / f"{name}.txt", WAVE_NAMES + [node.replace(".", "_") for node in nodes])


def trimmed_run(corner, offset, bits, stop, distance, **options):
    """Trim, then run the loop from the trimmed point.

    The data after release is shifted so that ckp starts distance UI late
    of its lock phase. The forced part of the run is measured again for
    the record. The returned data_start is the data's reference after
    release.
    """
    trimmed = trim(corner, offset, bits)
    shift = start_shift(corner, trimmed["last_rise"], distance)
    # the data start after release, which doc/curves.py reads
    note(f"trim: vctrl_force {trimmed['vforce']:.4f} V, KVCO {trimmed['kvco'] / 1e9:.3f} GHz/V, "
         f"data start {(DATA_START + shift) * 1e12:.1f} ps")
    wave = loop_run(corner, "main", trimmed["vforce"], bits, stop, shift=shift, **options)
    free = ring_frequency(wave["time"], wave["ckp"], wave["ckn"], RELEASE - CHECK_WINDOW, RELEASE)
    return wave, dict(trimmed, free_offset=free * UI - 1, data_start=DATA_START + shift, shift=shift)


# ----------------------------------------------------------------------
# Proportional step and loop delay
# ----------------------------------------------------------------------
# One data transition after release, early or late of a chosen rising ring
# edge, gives exactly one up or one down pulse through the whole macro. The
# ring phase against a run with no transition gives the proportional step
# and the delay from the sampling edge to half of the ring's response.
PULSE_EDGE_AFTER = 3e-9
PULSE_SETTLE = (3e-9, 11e-9)
PULSE_STOP_AFTER = 13.5e-9
PULSE_BIT = 20
RING_STAGES = ("r1", "r2", "r3", "r4")


def ring_crossings(wave, after=RELEASE - 5e-9):
    """Every zero crossing of the four differential ring stages after a time, in time order.

    The start from rest gives crossings a few femtoseconds apart, which
    the window leaves out.
    """
    times = []
    for stage in RING_STAGES:
        difference = wave[f"{stage}p"] - wave[f"{stage}n"]
        for direction in ("rise", "fall"):
            times.append(crossings(wave["time"], difference, 0.0, direction))
    times = np.sort(np.concatenate(times))
    return times[times >= after]


def pulse_run(corner, name, vforce, transition):
    """Loop released at RELEASE with constant data, then one transition (or none)."""
    count = PULSE_BIT + int(PULSE_STOP_AFTER / UI) + int(PULSE_EDGE_AFTER / UI) + 4
    bits = np.zeros(count, dtype=int)
    if transition is None:
        start = RELEASE
    else:
        bits[PULSE_BIT:] = 1
        start = transition - PULSE_BIT * UI
    stop = RELEASE + PULSE_EDGE_AFTER + PULSE_STOP_AFTER
    netlist = released_macro(corner, vforce, data_sources(corner, bits, start))
    nodes = [f"xdut.xvco.{stage}{side}" for stage in RING_STAGES for side in "pn"]
    control = "\n".join([
        "save xdut.ckp xdut.ckn xdut.vctrl " + " ".join(nodes),
        f"tran 5p {stop:.5g} 0 10p",
        f"wrdata {name}.txt v(xdut.ckp) v(xdut.ckn) v(xdut.vctrl) " + " ".join(f"v({n})" for n in nodes),
    ])
    folder = run(corner, name, netlist, control)
    names = ["ckp", "ckn", "vctrl"] + [f"{stage}{side}" for stage in RING_STAGES for side in "pn"]
    return read_wrdata(folder / f"{name}.txt", names)


def loop_response(corner, vforce):
    """Ring phase step, control-node step and loop delay of one up and one down pulse.

    The phase step over the half-UI pulse is given as a share of that half
    UI, so it is the proportional step that the ring shows within the
    settling window. The control node's step after the pulse gives the
    pulse's charge. The loop delay runs from the deciding clock edge at the
    detector's input (rising for up, falling for down) to half of the
    ring's phase response.
    """
    reference = pulse_run(corner, "pulse_none", vforce, None)
    clock = reference["ckp"] - reference["ckn"]
    rises = crossings(reference["time"], clock, 0.0, "rise")
    rises = rises[rises >= RELEASE + PULSE_EDGE_AFTER]
    if rises.size < 2:
        raise MeasurementError("the ring gives no clock edge after release")
    sample = float(rises[0])
    falls = crossings(reference["time"], clock, 0.0, "fall")
    falls = falls[falls > sample]
    base = ring_crossings(reference)
    pulses = (("up", sample - 0.25 * UI, sample), ("down", sample + 0.25 * UI, float(falls[0])))
    waves = in_parallel(*[lambda direction=direction, transition=transition:
                          pulse_run(corner, f"pulse_{direction}", vforce, transition)
                          for direction, transition, _ in pulses])
    result = {}
    for (direction, transition, decision), wave in zip(pulses, waves):
        times, advance = phase_advance(base, ring_crossings(wave))
        response = step_response(times, advance, decision,
                                 decision + PULSE_SETTLE[0], decision + PULSE_SETTLE[1])
        sign = 1 if direction == "up" else -1
        if sign * response["step"] <= 0:
            raise MeasurementError(f"a {direction} pulse moved the ring phase the wrong way "
                                   f"({response['step'] * 1e12:+.2f} ps)")
        end = reference["time"][-1]
        late = [np.mean(run["vctrl"][run["time"] >= end - 1e-9]) for run in (wave, reference)]
        result[direction] = {
            "step_pct": abs(response["step"]) / (0.5 * UI) * 100,
            "delay_ui": (response["half_time"] - decision) / UI,
            "dv_mv": float(late[0] - late[1]) * 1e3,
        }
        note(f"{direction} pulse: phase step {result[direction]['step_pct']:.3f} %, delay "
             f"{result[direction]['delay_ui']:.3f} UI, vctrl {result[direction]['dv_mv']:+.3f} mV")
    return result


def filter_figures(corner, vctrl):
    """R1, C1 and C2 at the control node from its admittance at this corner.

    The node carries the filter, the converter's gate, the pump's switches
    and dummy buffer, the force switch and its wire load, as in the macro,
    and is held at the lock voltage through a choke.
    """
    high, low = corner.vdd, corner.vdd - MCML_SWING
    netlist = "\n".join([
        f"vsup vdd 0 {corner.vdd}",
        "xbias vdd 0 ib_mcml ib_ring ib_conv ib_pump bias",
        "xmb ib_mcml ib_mcml 0 0 sg13_lv_nmos w=2u l=1u",
        "xmr ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u",
        "xv2i lf ib_conv vtn vtp vcp vdd 0 v2i",
        "xpump upp upn dnp dnn vtn vtp vcp lf test_en ib_pump vdd 0 pump",
        "xforce force lf test_en vdd 0 force_switch",
        "xfilter lf 0 loop_filter",
        "xwire lf 0 cparasitic c=10f",
        "vtest test_en 0 0",
        "vforce force 0 0",
        f"vupp upp 0 {low}", f"vupn upn 0 {high}", f"vdnp dnp 0 {low}", f"vdnn dnn 0 {high}",
        f"vhold hold 0 {vctrl:.5f}",
        "lhold hold lf 1meg",
        "vac lf_ac 0 dc 0 ac 1",
        "cac lf_ac lf 1",
    ])
    steps = []
    for label, frequency in (("low", "100k"), ("high", "500meg")):
        steps += [f"ac lin 1 {frequency} {frequency}",
                  f"let g_{label} = real(-i(vac) / v(lf))",
                  f"let b_{label} = imag(-i(vac) / v(lf))",
                  f"echo \"filter_g_{label} $&g_{label}\"", f"echo \"filter_b_{label} $&b_{label}\""]
    run(corner, "filter", netlist, "\n".join(steps))
    values = {}
    for line in (corner.folder / "filter.log").read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("filter_"):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"filter deck printed {line!r}")
    keys = ["filter_g_low", "filter_b_low", "filter_g_high", "filter_b_high"]
    if not all(key in values for key in keys):
        raise MeasurementError(f"filter deck gave only {sorted(values)}")
    # Y = 1 / (R1 + 1 / (j w C1)) + j w C2, solved by fixed-point steps
    low = complex(values["filter_g_low"], values["filter_b_low"])
    high = complex(values["filter_g_high"], values["filter_b_high"])
    w_low, w_high = 2 * np.pi * 100e3, 2 * np.pi * 500e6
    c2 = high.imag / w_high
    for _ in range(20):
        series = 1 / (low - 1j * w_low * c2)
        c1 = -1 / (w_low * series.imag)
        r1 = (1 / (high - 1j * w_high * c2)).real
        c2 = (high - 1 / (r1 + 1 / (1j * w_high * c1))).imag / w_high
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasurementError(f"filter values out of sign: R1 {r1:.3g}, C1 {c1:.3g}, C2 {c2:.3g}")
    return {"r1_ohm": r1, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
            "r1c1_ui": r1 * c1 / UI, "r1c2_ui": r1 * c2 / UI}
