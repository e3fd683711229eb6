# ----------------------------------------------------------------------
# test_bits.py  pattern alignment and bit errors
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.bits import align, errors
from measure.prbs import prbs7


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
    assert errors(received, index, sent, latency) == 2


def test_inverted_data_counts_every_bit():
    sent = prbs7(400)
    index = np.arange(10, 300)
    received = 1 - sent[index - 2]
    latency = align(received, index, sent)
    assert errors(received, index, sent, latency) > 100


def test_errors_refuse_bits_outside_pattern():
    sent = prbs7(50)
    with pytest.raises(MeasurementError):
        errors(np.zeros(10, dtype=int), np.arange(45, 55), sent, 0)


def test_align_refuses_no_bits():
    with pytest.raises(MeasurementError):
        align(np.array([], dtype=int), np.array([], dtype=int), prbs7(10))
