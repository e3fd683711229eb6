#!/usr/bin/env python3
# ----------------------------------------------------------------------
# curves.py  datasheet curves from the bench files of a run
# ----------------------------------------------------------------------
"""Usage: python3 doc/curves.py CURVE RUN OUT_PNG [CORNER ...]

CURVE is one of vco, pump, lock, tie or jtol. RUN is the root of a run
(holding build/signoff/wavcdr/spec) or a signoff output folder (holding
spec). The corners default to all four, and the lock curve is drawn at tt.
"""

import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from cdr_bench import RELEASE, UI, WAVE_NAMES  # noqa: E402
from lane_replay import SAVED as LANE_NETS  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.clock import FINAL_WINDOW_UI, NotLocked, jitter_pp, lock, phase_ui  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100
PULSE = 0.5 * UI
DATA_START = re.compile(r"data start (-?\d+(?:\.\d+)?) ps")
SUPPLY = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)


class CurveError(Exception):
    """A run folder or bench file that cannot give its curve."""


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------
def spec_folder(run):
    run = pathlib.Path(run)
    for folder in (run / "build" / "signoff" / "wavcdr" / "spec", run / "spec"):
        if folder.is_dir():
            return folder
    raise CurveError(f"{run}: neither build/signoff/wavcdr/spec nor spec is a folder")


def bench_folder(spec, bench, corner):
    folder = pathlib.Path(spec) / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder}: no {bench} run at {corner}")
    return folder


def has_bench(spec, bench, corners=CORNERS):
    return all((pathlib.Path(spec) / bench / corner).is_dir() for corner in corners)


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------
def read_table(path, columns, least=1):
    """Rows of numbers, '#' comments and blank lines allowed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != columns:
            raise CurveError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {text[:60]!r}")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < least:
        raise CurveError(f"{path}: {len(rows)} rows, expected at least {least}")
    return np.array(rows)


def read_vco(folder):
    """Ring frequency at the forced points of the vco bench, sorted by vctrl.

    The bench writes 0 for a point at which the ring does not run; those
    points come back with running false.
    """
    path = pathlib.Path(folder) / "vco_curve.txt"
    table = read_table(path, 3, least=4)
    if sorted(table[:, 0].tolist()) != list(range(len(table))):
        raise CurveError(f"{path}: expected one row for each of the points 0 to {len(table) - 1}")
    if np.any(table[:, 2] < 0):
        raise CurveError(f"{path}: a negative frequency")
    order = np.argsort(table[:, 1])
    return {"vctrl": table[order, 1], "frequency": table[order, 2] * 1e9, "running": table[order, 2] > 0}


def read_pump(folder):
    """Static Ip over the window and the mean current of each half-UI pulse."""
    folder = pathlib.Path(folder)
    try:
        window = read_wrdata(folder / "pump_window.txt", ["vctrl", "ip"])
    except MeasurementError as failure:
        raise CurveError(str(failure))
    pulses = read_table(folder / "pump_pulses.txt", 4, least=3)
    if np.any(pulses[:, 1:] <= 0):
        raise CurveError(f"{folder / 'pump_pulses.txt'}: a pulse charge is not positive")
    if np.any(window["ip"] <= 0):
        raise CurveError(f"{folder / 'pump_window.txt'}: Ip is not positive over the window")
    return {"vctrl": window["vctrl"], "ip": window["ip"],
            "points": pulses[:, 0], "up": pulses[:, 1] * 1e-15 / PULSE,
            "down": pulses[:, 2] * 1e-15 / PULSE, "expected": pulses[:, 3] * 1e-15 / PULSE}


def data_start(folder):
    """First data transition centre, from the bench's trim note."""
    path = pathlib.Path(folder) / "command.log"
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    found = DATA_START.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} trim notes with a data start, expected one")
    return float(found[0]) * 1e-12


def corner_vdd(folder):
    """Nominal supply of the run, from the header that signoff wrote."""
    path = pathlib.Path(folder) / "header.spice"
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    found = SUPPLY.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} supply parameters, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise CurveError(f"{path}: supply {found[0]!r} is not a number")


def wave_names(folder):
    """Vectors of a run's main.txt; the loop bench adds the co-simulated lane logic's nets."""
    return WAVE_NAMES + list(LANE_NETS) if pathlib.Path(folder).parent.name == "loop" else WAVE_NAMES


def read_loop(folder):
    """Waveform of a whole-loop run and its rclk rising edges after release."""
    folder = pathlib.Path(folder)
    vdd = corner_vdd(folder)
    try:
        wave = read_wrdata(folder / "main.txt", wave_names(folder))
        edges = crossings(wave["time"], wave["rclk"], vdd / 2, "rise")
    except MeasurementError as failure:
        raise CurveError(str(failure))
    edges = edges[edges >= RELEASE]
    if edges.size < FINAL_WINDOW_UI + 1:
        raise CurveError(f"{folder / 'main.txt'}: only {edges.size} rclk edges after release")
    return {"wave": wave, "edges": edges, "data_start": data_start(folder)}


def lock_curve(run):
    """Phase in UI of each rclk edge against the data, and vctrl, after release."""
    edges, reference = run["edges"], run["data_start"]
    try:
        phase = phase_ui(edges, UI, reference)
        acquired = lock(edges, UI, reference, RELEASE)
        lock_time, final = acquired["lock_time"] - RELEASE, acquired["final_phase_ui"]
    except NotLocked:
        lock_time, final = None, float(np.mean(phase[-FINAL_WINDOW_UI:]))
    except MeasurementError as failure:
        raise CurveError(str(failure))
    wave = run["wave"]
    shown = wave["time"] >= RELEASE
    return {"edge_time": edges - RELEASE, "phase": phase,
            "time": wave["time"][shown] - RELEASE, "vctrl": wave["vctrl"][shown],
            "lock_time": lock_time, "final": final}


def tie_curve(run, window=FINAL_WINDOW_UI):
    """Time interval error of the last window edges about its mean, and its peak to peak."""
    final = run["edges"][-window:]
    try:
        phase = phase_ui(final, UI, run["data_start"])
        spread = jitter_pp(final, UI, run["data_start"], window)
    except MeasurementError as failure:
        raise CurveError(str(failure))
    return {"ui": np.arange(final.size), "tie": (phase - phase.mean()) * UI, "pp": spread}


def read_jtol(path):
    """Largest zero-error sinusoidal amplitude against frequency."""
    table = read_table(path, 2, least=2)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path}: frequencies must be positive and rise")
    if np.any(table[:, 1] < 0):
        raise CurveError(f"{path}: a negative amplitude")
    return {"frequency": table[:, 0], "amplitude": table[:, 1]}


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shape, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI, squeeze=False)
    return plt, shape, [row[0] for row in axes]


def save(plt, shape, out):
    import io
    from PIL import Image
    shape.tight_layout()
    buffer = io.BytesIO()
    shape.savefig(buffer, format="png", dpi=DPI)
    plt.close(shape)

    # a 64-colour palette keeps a busy plot under 100 kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def draw_vco(spec, out, corners=CORNERS):
    curves = {corner: read_vco(bench_folder(spec, "vco", corner)) for corner in corners}
    plt, shape, (axis,) = figure()
    for corner, curve in curves.items():
        running = curve["running"]
        axis.plot(curve["vctrl"][running], curve["frequency"][running] / 1e9, "o-", color=COLOURS[corner],
                  markersize=3, linewidth=1, label=corner)
        axis.plot(curve["vctrl"][~running], np.zeros(np.count_nonzero(~running)), "x", color=COLOURS[corner],
                  markersize=6)
    if any(np.any(~curve["running"]) for curve in curves.values()):
        axis.plot([], [], "x", color="grey", label="ring stopped")
    for bound in (0.85, 1.15):
        axis.axhline(bound, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("vctrl forced through the test path (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    save(plt, shape, out)


def draw_pump(spec, out, corners=CORNERS):
    curves = {corner: read_pump(bench_folder(spec, "pump", corner)) for corner in corners}
    plt, shape, (axis,) = figure()
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        axis.plot(curve["vctrl"], curve["ip"] * 1e6, color=colour, linewidth=1, label=f"{corner} Ip")
        axis.plot(curve["points"], curve["up"] * 1e6, "^", color=colour, markersize=5)
        axis.plot(curve["points"], curve["down"] * 1e6, "v", color=colour, markersize=5)
    axis.plot([], [], "^", color="grey", label="up pulse")
    axis.plot([], [], "v", color="grey", label="down pulse")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("current (uA)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(linewidth=0.3)
    save(plt, shape, out)


def draw_lock(spec, out, corner="tt"):
    curve = lock_curve(read_loop(bench_folder(spec, "loop", corner)))
    plt, shape, (upper, lower) = figure(rows=2)
    upper.plot(curve["edge_time"] * 1e9, curve["phase"], ".", markersize=1.5)
    for offset in (-0.15, 0.15):
        upper.axhline(curve["final"] + offset, color="grey", linewidth=0.5, linestyle="--")
    if curve["lock_time"] is None:
        upper.set_title("not locked", fontsize=8)
    else:
        upper.axvline(curve["lock_time"] * 1e9, color="grey", linewidth=0.5)
        upper.annotate(f" lock at {curve['lock_time'] / UI:.1f} UI",
                       (curve["lock_time"] * 1e9, curve["final"] + 0.15), fontsize=7, va="bottom")
    upper.set_ylabel("rclk phase (UI)")
    lower.plot(curve["time"] * 1e9, curve["vctrl"] * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time after release (ns)")
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
    save(plt, shape, out)


def draw_tie(spec, out, corners=CORNERS):
    panels = []
    for bench in ("loop", "ripple"):
        panels.append({corner: tie_curve(read_loop(bench_folder(spec, bench, corner))) for corner in corners})
    plt, shape, axes = figure(rows=2)
    for axis, bench, curves in zip(axes, ("without ripple", "with ripple"), panels):
        for corner, curve in curves.items():
            axis.plot(curve["ui"], curve["tie"] * 1e12, color=COLOURS[corner], linewidth=0.7,
                      label=f"{corner} {curve['pp'] * 1e12:.1f} ps pp")
        axis.set_ylabel(f"TIE {bench} (ps)", fontsize=8)
        axis.legend(fontsize=6, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
        axis.grid(linewidth=0.3)
    axes[-1].set_xlabel(f"UI of the last {FINAL_WINDOW_UI}")
    save(plt, shape, out)


def draw_jtol(spec, out, corners=CORNERS):
    curves = {corner: read_jtol(bench_folder(spec, "jtol", corner) / "jtol_curve.txt") for corner in corners}
    plt, shape, (axis,) = figure()
    for corner, curve in curves.items():
        axis.loglog(curve["frequency"], curve["amplitude"], "o-", color=COLOURS[corner],
                    markersize=3, linewidth=1, label=corner)
    axis.plot([1e6], [0.5], "kx", markersize=8, label="0.5 UIpp at 1 MHz")
    axis.set_xlabel("sinusoidal jitter frequency (Hz)")
    axis.set_ylabel("tolerated amplitude (UIpp)")
    axis.legend(fontsize=8)
    axis.grid(which="both", linewidth=0.3)
    save(plt, shape, out)


# name: benches, drawing, PNG in doc/
CURVES = {
    "vco":  (["vco"], draw_vco, "curve_vco.png"),
    "pump": (["pump"], draw_pump, "curve_pump.png"),
    "lock": (["loop"], draw_lock, "curve_lock_tt.png"),
    "tie":  (["loop", "ripple"], draw_tie, "curve_tie.png"),
    "jtol": (["jtol"], draw_jtol, "curve_jtol.png"),
}


def draw(name, run, out, corners=None):
    if name not in CURVES:
        raise CurveError(f"no curve named {name!r}; the curves are {', '.join(CURVES)}")
    spec = spec_folder(run)
    function = CURVES[name][1]
    if name == "lock":
        function(spec, out, *(corners or ["tt"])[:1])
    else:
        function(spec, out, corners or CORNERS)


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    corners = sys.argv[4:] or None
    unknown = [corner for corner in corners or [] if corner not in CORNERS]
    if unknown:
        sys.exit(f"curves: unknown corner {', '.join(unknown)}")
    try:
        draw(sys.argv[1], sys.argv[2], sys.argv[3], corners)
    except CurveError as failure:
        sys.exit(f"curves: {failure}")


if __name__ == "__main__":
    main()
