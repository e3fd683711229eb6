# ----------------------------------------------------------------------
# waveform.py  reading and checking ngspice wrdata files
# ----------------------------------------------------------------------
import math
import pathlib

import numpy as np

from . import MeasurementError


def read_wrdata(path, names):
    """Read a file written by ngspice 'wrdata' with one vector per name.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Returns a dict with 'time' and one array per name. A
    row that repeats the time of the row before it is dropped.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no such waveform file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)} for {names}")
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()[:60]!r}")
            if not all(math.isfinite(v) for v in values):
                raise MeasurementError(f"{path}:{number}: non-finite value")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    # ngspice can write the last point of a run twice; keep the first of
    # each run of equal times, and let check_time refuse any step back
    data = data[np.concatenate([[True], np.diff(data[:, 0]) != 0])]
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    check_time(result["time"], str(path))
    return result


def check_time(time, label="waveform"):
    """Time must rise strictly; a reversed or shuffled file is refused."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError(f"{label}: fewer than two time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{label}: time does not rise at point {first} ({time[first]:.4g} s)")
