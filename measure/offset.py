# ----------------------------------------------------------------------
# offset.py  sampling-edge position against the eye centre
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError


def sampling_offset_ui(sample_edges, data_edges, ui):
    """Mean position of each sampling edge after the eye centre, in UI.

    The eye centre is half a UI after the data transition that precedes the
    sampling edge by less than one UI; edges with no such transition are
    skipped. Positive means the sampling edge is late.
    """
    sample_edges = np.asarray(sample_edges, dtype=float)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if data_edges.size == 0 or sample_edges.size == 0:
        raise MeasurementError("no sampling edges or no data transitions")
    slot = np.searchsorted(data_edges, sample_edges) - 1
    valid = slot >= 0
    delay = np.full(sample_edges.shape, np.inf)
    delay[valid] = (sample_edges[valid] - data_edges[slot[valid]]) / ui
    used = delay < 1.0
    if np.count_nonzero(used) < 10:
        raise MeasurementError(f"only {np.count_nonzero(used)} sampling edges follow a transition")
    return float(np.mean(delay[used] - 0.5))
