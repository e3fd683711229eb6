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


def errors(received, index, sent, latency):
    """Number of received bits that differ from the sent pattern at that latency."""
    received = np.asarray(received, dtype=int)
    position = np.asarray(index, dtype=int) - latency
    if position.size and (position.min() < 0 or position.max() >= len(sent)):
        raise MeasurementError("received bits lie outside the sent pattern")
    return int(np.count_nonzero(received != np.asarray(sent)[position]))
