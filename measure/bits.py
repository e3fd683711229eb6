# ----------------------------------------------------------------------
# bits.py  retimed-bit errors against the sent pattern
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError

LATENCIES = range(-2, 9)


def align(received, index, sent):
    """Pattern latency (in bits) that makes received[k] equal sent[index[k] - latency] best."""
    received = np.asarray(received, dtype=int)
    index = np.asarray(index, dtype=int)
    if received.size == 0:
        raise MeasurementError("no received bits")
    best = None
    for latency in LATENCIES:
        position = index - latency
        if position.min() < 0 or position.max() >= len(sent):
            continue
        errors = int(np.count_nonzero(received != np.asarray(sent)[position]))
        if best is None or errors < best[1]:
            best = (latency, errors)
    if best is None:
        raise MeasurementError("received bits lie outside the sent pattern")
    return best[0]


def error_places(received, index, sent, latency, first, last):
    """Clock period of every bit error from period first to period last.

    A period is in error once for each retimed bit that differs from the
    sent one, once when no recovered-clock edge fell in it, and once for
    each edge beyond the first that did. Edges outside the span are left
    out. The places come sorted, a repeated place once per error.
    """
    received = np.asarray(received, dtype=int)
    index = np.asarray(index, dtype=int)
    if received.shape != index.shape:
        raise MeasurementError("received bits and clock periods differ in length")
    if last < first:
        raise MeasurementError(f"the span from period {first} to {last} is empty")
    inside = (index >= first) & (index <= last)
    received, index = received[inside], index[inside]
    position = index - latency
    if first - latency < 0 or last - latency >= len(sent):
        raise MeasurementError("the span lies outside the sent pattern")

    wrong = index[received != np.asarray(sent)[position]]
    count = np.bincount(index - first, minlength=last - first + 1)
    missing = np.nonzero(count == 0)[0] + first
    extra = np.repeat(np.arange(first, last + 1), np.maximum(count - 1, 0))
    return np.sort(np.concatenate([wrong, missing, extra]))


def errors(received, index, sent, latency, first, last):
    """Number of bit errors from period first to period last, as error_places counts them."""
    return int(error_places(received, index, sent, latency, first, last).size)
