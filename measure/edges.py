# ----------------------------------------------------------------------
# edges.py  threshold crossings with linear interpolation
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError
from .waveform import check_time


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, interpolated between samples.

    direction is 'rise' or 'fall'.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasurementError("time and signal differ in length")
    check_time(time)
    above = signal > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bits_at(time, signal, level, instants):
    """Logic value of signal at each instant (1 above level)."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasurementError("sampling instants fall outside the waveform")
    return (np.interp(instants, time, signal) > level).astype(int)
