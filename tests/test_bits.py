# ----------------------------------------------------------------------
# test_bits.py  pattern alignment and bit errors
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.bits import align, error_places, errors
from measure.clock import edge_index, last_period
from measure.prbs import prbs7

UI = 1e-9
REFERENCE = 0.55e-9


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs7_has_no_shorter_period():
    bits = prbs7(254)
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127])


def test_prbs7_refuses_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_align_finds_latency_and_counts_errors():
    sent = prbs7(400)
    index = np.arange(10, 300)
    received = sent[index - 3].copy()
    received[[20, 150]] ^= 1
    latency = align(received, index, sent)
    assert latency == 3
    assert errors(received, index, sent, latency, 10, 299) == 2


def test_inverted_data_counts_every_bit():
    sent = prbs7(400)
    index = np.arange(10, 300)
    received = 1 - sent[index - 2]
    latency = align(received, index, sent)
    assert errors(received, index, sent, latency, 10, 299) > 100


def test_errors_refuse_bits_outside_pattern():
    sent = prbs7(50)
    with pytest.raises(MeasurementError):
        errors(np.zeros(10, dtype=int), np.arange(45, 55), sent, 0, 45, 54)


def test_align_refuses_no_bits():
    with pytest.raises(MeasurementError):
        align(np.array([], dtype=int), np.array([], dtype=int), prbs7(10))


# ----------------------------------------------------------------------
# Every recovered bit accounted for
# ----------------------------------------------------------------------
def recovered(count, latency=2, phase=0.2):
    """Edges of a clean recovered clock and the bits it retimed."""
    sent = prbs7(count + 20)
    index = np.arange(10, count)
    edges = REFERENCE + (index + phase) * UI
    return sent, edges, sent[index - latency]


def places(sent, edges, received, latency=2, first=10, last=None):
    index = edge_index(edges, UI, REFERENCE)
    last = index[-1] if last is None else last
    return error_places(received, index, sent, latency, first, last)


def test_clean_clock_has_no_error():
    sent, edges, received = recovered(400)
    assert places(sent, edges, received).size == 0


def test_deleted_edge_is_an_error_at_its_period():
    sent, edges, received = recovered(400)
    keep = np.ones(edges.size, dtype=bool)
    keep[137 - 10] = False
    assert places(sent, edges[keep], received[keep], last=399).tolist() == [137]


def test_doubled_edge_is_an_error_at_its_period():
    sent, edges, received = recovered(400)
    # a second edge 0.3 UI after the edge of period 211, retiming the same bit
    slot = 211 - 10 + 1
    edges = np.insert(edges, slot, edges[slot - 1] + 0.3 * UI)
    received = np.insert(received, slot, received[slot - 1])
    assert places(sent, edges, received).tolist() == [211]


def test_wrong_bit_gap_and_repeat_each_counted_in_either_order():
    for wrong, gone in ((60, 300), (300, 60)):
        sent, edges, received = recovered(400)
        received = received.copy()
        received[wrong - 10] ^= 1
        keep = np.ones(edges.size, dtype=bool)
        keep[gone - 10] = False
        assert places(sent, edges[keep], received[keep], last=399).tolist() == sorted([wrong, gone])


def test_clock_that_stops_early_leaves_its_tail_missing():
    sent, edges, received = recovered(400)
    stop = edges[-1] + 0.6 * UI
    last = last_period(edges[:-30], UI, REFERENCE, stop)
    assert last == 399
    assert places(sent, edges[:-30], received[:-30], last=last).tolist() == list(range(370, 400))


def test_last_period_leaves_out_a_period_due_at_the_stop():
    sent, edges, received = recovered(400, phase=0.45)
    stop = edges[-1] + 0.1 * UI
    assert last_period(edges, UI, REFERENCE, stop) == 398


def test_error_places_refuse_what_they_cannot_judge():
    sent, edges, received = recovered(100)
    index = edge_index(edges, UI, REFERENCE)
    with pytest.raises(MeasurementError):
        error_places(received[:-1], index, sent, 2, 10, 99)
    with pytest.raises(MeasurementError):
        error_places(received, index, sent, 2, 50, 49)
    with pytest.raises(MeasurementError):
        error_places(received, index, sent, 2, 10, 200)
