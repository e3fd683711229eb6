# ----------------------------------------------------------------------
# model_run.py  parameter files and runs of the loop model
# ----------------------------------------------------------------------
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402

UI = 1e-9
BINARY = ROOT / "build" / "model" / "wavcdr_model"
STEP = 20e-12              # filter update step; edges move by under 0.01 ps against a 1 ps step
TRACE_UI = 10
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class ModelError(MeasurementError):
    """A model run that failed or left output that cannot be read."""


# ----------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------
def write_params(path, params):
    """Write one 'name value' line per parameter, in the order given."""
    lines = []
    for name, value in params.items():
        if not NAME.match(name):
            raise ModelError(f"parameter name {name!r} is not a lower-case identifier")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file back; a line that is not 'name number' fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not NAME.match(fields[0]):
            raise ModelError(f"{path}:{number}: not 'name value': {line.strip()[:60]!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not finite")
        params[fields[0]] = value
    return params


def table(params, prefix, x_name, y_name):
    """Points of one characterised curve from the flat parameter set."""
    try:
        count = int(params[f"{prefix}_points"])
        x = np.array([params[f"{prefix}_{x_name}_{i}"] for i in range(count)], dtype=float)
        y = np.array([params[f"{prefix}_{y_name}_{i}"] for i in range(count)], dtype=float)
    except KeyError as missing:
        raise ModelError(f"parameter {missing} is missing")
    return x, y


def add_table(params, prefix, x_name, y_name, x, y):
    params[f"{prefix}_points"] = len(x)
    for i, (xi, yi) in enumerate(zip(x, y)):
        params[f"{prefix}_{x_name}_{i}"] = float(xi)
        params[f"{prefix}_{y_name}_{i}"] = float(yi)


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------
class Curve:
    """Monotone cubic through points (Fritsch and Carlson), as the model's own.

    Outside the end points the curve holds its end values.
    """

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        if self.x.size < 2 or self.x.size != self.y.size:
            raise ModelError("a curve needs two points or more, with as many values")
        if np.any(np.diff(self.x) <= 0):
            raise ModelError("curve points do not rise")
        step = np.diff(self.y) / np.diff(self.x)
        width = np.diff(self.x)
        slopes = [step[0]]
        for i in range(1, self.x.size - 1):
            if step[i - 1] * step[i] <= 0:
                slopes.append(0.0)
            else:
                w1 = 2 * width[i] + width[i - 1]
                w2 = width[i] + 2 * width[i - 1]
                slopes.append((w1 + w2) / (w1 / step[i - 1] + w2 / step[i]))
        slopes.append(step[-1])
        self.m = np.array(slopes)

    def __call__(self, xq):
        xq = np.asarray(xq, dtype=float)
        x, y, m = self.x, self.y, self.m
        i = np.clip(np.searchsorted(x, xq) - 1, 0, x.size - 2)
        h = x[i + 1] - x[i]
        s = (xq - x[i]) / h
        inside = ((2 * s**3 - 3 * s**2 + 1) * y[i] + (s**3 - 2 * s**2 + s) * h * m[i]
                  + (-2 * s**3 + 3 * s**2) * y[i + 1] + (s**3 - s**2) * h * m[i + 1])
        return np.where(xq <= x[0], y[0], np.where(xq >= x[-1], y[-1], inside))

    def slope(self, xq, delta=1e-6):
        return float((self(xq + delta) - self(xq - delta)) / (2 * delta))

    def inverse(self, target, steps=60):
        """x at which the curve first rises through target, by bisection within that interval."""
        for i in range(self.x.size - 1):
            if self.y[i] <= target <= self.y[i + 1] and self.y[i + 1] > self.y[i]:
                low, high = self.x[i], self.x[i + 1]
                break
        else:
            raise ModelError(f"the curve does not rise through {target:.6g} between its points")
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if self(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def ring_curve(params):
    return Curve(*table(params, "ring", "v", "f"))


def start_vctrl(params, frequency_offset):
    """Control voltage at which the swept ring runs at (1 + offset) times the data rate."""
    return ring_curve(params).inverse((1 + frequency_offset) / UI)


def ring_gain(params):
    """The ring's small-signal gain in Hz/V at the point where its pulse response was taken."""
    point = params.get("ring_gain_v", 0.0)
    return ring_curve(params).slope(point) * params.get("ring_gain", 1.0)


def proportional_step(params, vctrl):
    """d: the ring's step for the weaker full pulse through R1, as a share of its rate."""
    ring = ring_curve(params)
    charge = min(float(Curve(*table(params, "pump", "v", "up_c"))(vctrl)),
                 float(Curve(*table(params, "pump", "v", "down_c"))(vctrl)))
    gain = ring.slope(vctrl) * params.get("ring_gain", 1.0)
    return gain * charge / (0.5 * UI) * params["filter_r1_ohm"] / float(ring(vctrl))


# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------
def read_clock(path):
    """Rising sampling-clock edges in seconds; the model writes ps."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path}: the model wrote no clock file")
    edges = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            edges.append(float(line))
        except ValueError:
            raise ModelError(f"{path}:{number}: {line.strip()[:40]!r} is not a time")
    edges = np.array(edges) * 1e-12
    if edges.size < 2:
        raise ModelError(f"{path}: {edges.size} clock edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ModelError(f"{path}: clock edges are not finite and rising")
    return edges


def read_trace(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path}: the model wrote no vctrl trace")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise ModelError(f"{path}: {failure}")
    if data.shape[1] != 2 or data.shape[0] < 1:
        raise ModelError(f"{path}: expected two columns")
    return data[:, 0] * 1e-12, data[:, 1]


SUMMARY_KEYS = ("edges", "checked", "errors", "quarter_edges", "quarter_checked", "quarter_errors",
                "vctrl_end", "finished")


def read_summary(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path}: the model wrote no summary, so the run did not finish")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SUMMARY_KEYS:
            raise ModelError(f"{path}:{number}: unexpected line {line.strip()[:40]!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number")
    missing = [key for key in SUMMARY_KEYS if key not in values]
    if missing or values["finished"] != 1:
        raise ModelError(f"{path}: summary lacks {', '.join(missing) or 'the finished mark'}")
    return values


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def run_params(params, start, length_ui, jitter=None, errors_after_ui=None, step=STEP, clock=True):
    """The characterised parameters with one run's start, length and source."""
    merged = dict(params)
    for key in ("clock_rise_s", "data_start_s", "bit_index", "frequency_offset"):
        if key not in start:
            raise ModelError(f"the start state lacks {key}")
    vctrl = start.get("vctrl_v")
    if vctrl is None:
        vctrl = start_vctrl(params, start["frequency_offset"])
    amplitude, frequency = jitter if jitter is not None else (0.0, 0.0)
    merged.update({
        "ui_s": UI,
        "run_ui": float(length_ui),
        "step_s": step,
        "trace_ui": TRACE_UI,
        "write_clock": 1 if clock else 0,
        "errors_after_ui": -1.0 if errors_after_ui is None else float(errors_after_ui),
        "clock_rise_s": start["clock_rise_s"],
        "data_start_s": start["data_start_s"],
        "bit_index": int(start["bit_index"]),
        "frequency_offset": start["frequency_offset"],
        "vctrl_v": vctrl,
        "ring_age_s": -1.0 if start.get("ring_age_s") is None else start["ring_age_s"],
        "sj_uipp": amplitude,
        "sj_hz": frequency,
    })
    return merged


def simulate(folder, params, start, length_ui, jitter=None, name="model", errors_after_ui=None, step=STEP,
             clock=True):
    """Run the model from a start state and return its clock edges and figures.

    start holds clock_rise_s, data_start_s, bit_index, frequency_offset and
    vctrl_v (None for the voltage at which the swept ring runs at the
    offset), all relative to release, and may hold ring_age_s, the time
    from the ring's enable to release, after which the ring follows the
    rest of its characterised drift. jitter is (UIpp, Hz) of sinusoidal
    jitter on the data, and errors_after_ui starts the retimed-bit count.
    Without clock the edges are counted but not written or returned.
    """
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing; build it with 'make model'")
    if not NAME.match(name):
        raise ModelError(f"run name {name!r} is not a lower-case identifier")
    folder = pathlib.Path(folder)
    merged = run_params(params, start, length_ui, jitter, errors_after_ui, step, clock)
    parameter_file = folder / f"{name}.par"
    write_params(parameter_file, merged)
    for suffix in ("clock", "vctrl", "summary"):
        (folder / f"{name}_{suffix}.txt").unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run([str(BINARY), f"+params={parameter_file.name}", f"+prefix={name}"],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = " ".join(log.read_text(errors="replace").split()[-30:])
        raise ModelError(f"model run {name} exited with {result.returncode}: {tail}")
    summary = read_summary(folder / f"{name}_summary.txt")
    edges = None
    if clock:
        edges = read_clock(folder / f"{name}_clock.txt")
        if edges.size != int(summary["edges"]):
            raise ModelError(f"model run {name}: {edges.size} clock edges in the file, "
                             f"{int(summary['edges'])} counted")
    trace_time, trace_vctrl = read_trace(folder / f"{name}_vctrl.txt")
    output = {
        "clock_rise": edges,
        "edges": int(summary["edges"]),
        "data_start": float(merged["data_start_s"]),
        "vctrl_start": float(merged["vctrl_v"]),
        "vctrl_end": summary["vctrl_end"],
        "trace_time": trace_time,
        "trace_vctrl": trace_vctrl,
    }
    if errors_after_ui is not None:
        output["errors"] = int(summary["errors"])
        output["checked"] = int(summary["checked"])
        output["quarter_errors"] = int(summary["quarter_errors"])
        output["quarter_checked"] = int(summary["quarter_checked"])
    output["quarter_edges"] = int(summary["quarter_edges"])
    return output
