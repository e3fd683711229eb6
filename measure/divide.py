# ----------------------------------------------------------------------
# divide.py  ring periods in each period of a divided clock
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError


def _edges(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} is not a list of edge times")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a time that is not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} is not in rising time order")
    return values


def divide_errors(ring_edges, divided_edges, ratio, start, stop):
    """Divided-clock periods in a window that do not hold exactly ratio ring periods.

    Each pair of consecutive rising edges of the divided clock inside the
    window is one divided period, and the ring's rising edges after its
    first edge and up to its second are counted in it. A period with
    another count is wrong. A divided clock that stops or runs slow also
    leaves periods missing: the window's whole ring periods over ratio,
    less one for the phase of the first divided edge, are due, and each
    one not seen counts.
    """
    if int(ratio) != ratio or ratio < 1:
        raise MeasurementError(f"division ratio {ratio} is not a whole number")
    if not stop > start:
        raise MeasurementError("the window is empty")
    ring = _edges("ring edges", ring_edges)
    divided = _edges("divided edges", divided_edges)
    ring = ring[(ring >= start) & (ring <= stop)]
    divided = divided[(divided >= start) & (divided <= stop)]
    whole = ring.size - 1
    if whole < 2 * ratio:
        raise MeasurementError(f"only {ring.size} ring edges in the window, too few to judge a divide by {ratio}")

    counts = np.array([np.count_nonzero((ring > first) & (ring <= second))
                       for first, second in zip(divided[:-1], divided[1:])], dtype=int)
    due = whole // ratio - 1
    wrong = int(np.count_nonzero(counts != ratio))
    missing = max(0, due - counts.size)
    return {"errors": wrong + missing, "wrong": wrong, "missing": missing, "periods": int(counts.size),
            "due": int(due), "counts": counts}
