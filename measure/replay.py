# ----------------------------------------------------------------------
# replay.py  harmonics of a periodic waveform and clock placement
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError
from .edges import crossings
from .waveform import check_time

SAMPLES = 256               # points a period in the transform


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the waveform holds a value that is not finite")
    check_time(time)
    return time, signal


# ----------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------
def harmonics(time, signal, start, period, count, periods=1):
    """Mean and the first count harmonics of a waveform over whole periods from start.

    Returns {"mean", "terms"} with terms as (amplitude, phase in degrees)
    of amplitude x sin(2 pi k (t - start) / period + phase), k from 1.
    The periods are averaged, so their spread does not reach the terms.
    """
    time, signal = _waveform(time, signal)
    if not period > 0 or count < 1 or periods < 1:
        raise MeasurementError("a replay needs a positive period and at least one harmonic")
    if count >= SAMPLES // 2:
        raise MeasurementError(f"{count} harmonics are more than {SAMPLES} points a period can hold")
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the waveform does not cover {periods} periods from {start * 1e9:.3f} ns")
    instants = start + period * np.arange(periods * SAMPLES) / SAMPLES
    spectrum = np.fft.rfft(np.interp(instants, time, signal)) / (periods * SAMPLES)
    terms = []
    for k in range(1, count + 1):
        value = spectrum[k * periods]
        terms.append((float(2 * abs(value)), float(np.degrees(np.arctan2(value.real, -value.imag)))))
    return {"mean": float(spectrum[0].real), "terms": terms}


def evaluate(side, time, period, start=0.0):
    """The waveform that a side's harmonics give at each time."""
    time = np.asarray(time, dtype=float)
    value = np.full_like(time, side["mean"])
    for k, (amplitude, phase) in enumerate(side["terms"], 1):
        value += amplitude * np.sin(2 * np.pi * k * (time - start) / period + np.radians(phase))
    return value


def misfit(time, signal, side, start, period, periods=1):
    """Largest difference between a waveform and its harmonics over whole periods from start."""
    time, signal = _waveform(time, signal)
    inside = (time >= start) & (time <= start + periods * period)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to compare a waveform with its harmonics")
    return float(np.max(np.abs(signal[inside] - evaluate(side, time[inside], period, start))))


# ----------------------------------------------------------------------
# Placement on a grid
# ----------------------------------------------------------------------
def grid_offset(edges, period, reference=0.0):
    """Mean offset of edges from the grid reference + n period, within half a period.

    The mean is taken on the circle, so edges either side of a grid
    point average to it. Edges spread by more than a tenth of the period
    do not belong to one grid and are refused.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError("no edges to place")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not finite")
    if not period > 0:
        raise MeasurementError("the grid period must be positive")
    angle = 2 * np.pi * (edges - reference) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    spread = np.abs(np.angle(np.exp(1j * (angle - mean))))
    if np.max(spread) > 2 * np.pi / 10:
        raise MeasurementError(f"edges spread {np.max(spread) / (2 * np.pi) * period * 1e12:.1f} ps "
                               "from their mean offset")
    return float(mean / (2 * np.pi) * period)


def check_grid(edges, period, start, stop, tolerance, reference=0.0):
    """Refuse a clock that misses a grid point in a window or strays from it.

    Each edge belongs to its nearest grid point reference + n period.
    Every grid point inside the window must have exactly one edge, within
    tolerance of it. Returns the largest distance of an edge from its
    point.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("the edge times are not a list of finite times")
    if not (period > 0 and stop > start):
        raise MeasurementError("the grid needs a positive period and a window")
    first = int(np.ceil((start - reference) / period - 1e-9))
    last = int(np.floor((stop - reference) / period + 1e-9))
    if last < first:
        raise MeasurementError("the window holds no grid point")
    index = np.round((edges - reference) / period).astype(int)
    inside = (index >= first) & (index <= last)
    edges, index = edges[inside], index[inside]
    counts = np.bincount(index - first, minlength=last - first + 1)
    if np.any(counts != 1):
        bad = int(np.argmax(counts != 1))
        raise MeasurementError(f"{counts[bad]} rising crossings at the grid point "
                               f"{(reference + (first + bad) * period) * 1e9:.3f} ns, "
                               f"{np.count_nonzero(counts != 1)} of {counts.size} points without exactly one")
    distance = edges - (reference + index * period)
    worst = int(np.argmax(np.abs(distance)))
    if abs(distance[worst]) > tolerance:
        raise MeasurementError(f"the crossing near {(reference + index[worst] * period) * 1e9:.3f} ns is "
                               f"{distance[worst] * 1e12:+.1f} ps off its grid point")
    return float(abs(distance[worst]))


# ----------------------------------------------------------------------
# Swing and edges of a differential clock
# ----------------------------------------------------------------------
def clock_swing(time, positive, negative, start, stop):
    """Peak-to-peak swing of positive - negative in a window, and the slower 20 to 80 % edge.

    The edge levels are 20 and 80 % of the window's own swing. Each
    rising edge runs from the last rise through 20 % to its rise through
    80 %, each falling edge likewise; the slowest of either kind is
    returned. A window without two whole edges of each kind is refused.
    """
    time, positive = _waveform(time, positive)
    _, negative = _waveform(time, negative)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points in the clock window")
    time, difference = time[inside], (positive - negative)[inside]
    low, high = float(np.min(difference)), float(np.max(difference))
    swing = high - low
    if not swing > 0:
        raise MeasurementError("the clock does not move")
    lower, upper = low + 0.2 * swing, low + 0.8 * swing
    edges = {}
    for direction, begin, end in (("rise", lower, upper), ("fall", upper, lower)):
        starts = crossings(time, difference, begin, direction)
        ends = crossings(time, difference, end, direction)
        durations = []
        for finish in ends:
            before = starts[starts < finish]
            if before.size:
                durations.append(finish - before[-1])
        if len(durations) < 2:
            raise MeasurementError(f"fewer than two whole {direction} edges in the clock window")
        edges[direction] = float(np.max(durations))
    return {"swing": swing, "edge": max(edges.values()), "rise": edges["rise"], "fall": edges["fall"]}
