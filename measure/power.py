# ----------------------------------------------------------------------
# power.py  mean supply power over a window
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError
from .waveform import check_time


def mean_power(time, voltage, current, start, stop):
    """Time-averaged product of voltage and current between start and stop."""
    time = np.asarray(time, dtype=float)
    check_time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.3g} to {stop:.3g} s is outside the waveform")
    grid = np.linspace(start, stop, 20001)
    product = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(product, grid) / (stop - start))
