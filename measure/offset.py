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


def decision_point(delay, captured, resolution, zone=20e-12):
    """Data-to-clock delay at which a flip-flop stops capturing the new bit.

    delay is data crossing minus clock crossing at the flip-flop inputs,
    captured is 1 where the bit after that transition was taken. Earlier
    data must be captured and later data missed. Near the boundary the
    flip-flop may decide either way; the decision point is then the middle
    of that zone, from the earliest miss to the latest capture, and a zone
    wider than zone is refused, as is a boundary outside the swept delays
    or a gap wider than the sweep's resolution.
    """
    delay = np.asarray(delay, dtype=float)
    captured = np.asarray(captured, dtype=int)
    if delay.size != captured.size or delay.size < 4:
        raise MeasurementError("too few transitions to find the decision point")
    taken = delay[captured == 1]
    missed = delay[captured == 0]
    if taken.size == 0 or missed.size == 0:
        raise MeasurementError("the decision point lies outside the swept delays")
    if taken.min() >= missed.max():
        raise MeasurementError("later data is captured and earlier data missed")
    if taken.max() >= missed.min():
        if taken.max() - missed.min() > zone:
            raise MeasurementError(
                f"captures and misses overlap from {missed.min() * 1e12:.1f} to {taken.max() * 1e12:.1f} ps")
        return float((taken.max() + missed.min()) / 2)
    if missed.min() - taken.max() > resolution:
        raise MeasurementError(
            f"the sweep leaves a {1e12 * (missed.min() - taken.max()):.1f} ps gap at the decision point")
    return float((taken.max() + missed.min()) / 2)
