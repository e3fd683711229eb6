# ----------------------------------------------------------------------
# test_divide.py  ring periods in each divided-clock period
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.divide import divide_errors

PERIOD = 1e-9
RING = 0.3e-9 + PERIOD * np.arange(200)
START, STOP = 20e-9, 180e-9
DUE = 38                    # 159 whole ring periods in the window, over 4, less one


def divided(ratio, first=3):
    """Rising edges of a divider that counts ring edges from index first."""
    return RING[first::ratio] + 50e-12


def test_divide_by_four_is_clean():
    result = divide_errors(RING, divided(4), 4, START, STOP)
    assert result["errors"] == 0
    assert result["due"] == DUE and result["periods"] == DUE + 1
    assert set(result["counts"]) == {4}


def test_divide_by_two_is_caught():
    result = divide_errors(RING, divided(2), 4, START, STOP)
    assert result["wrong"] == result["periods"] == 79
    assert result["errors"] == 79


@pytest.mark.parametrize("ratio", [3, 5, 8])
def test_other_ratios_fail_every_period(ratio):
    result = divide_errors(RING, divided(ratio), 4, START, STOP)
    assert result["wrong"] == result["periods"]
    assert result["errors"] == max(result["periods"], DUE)


def test_stuck_output_leaves_every_period_missing():
    result = divide_errors(RING, [], 4, START, STOP)
    assert result["periods"] == 0
    assert result["errors"] == result["missing"] == DUE


def test_one_dropped_divided_edge_is_caught():
    edges = np.delete(divided(4), 20)
    result = divide_errors(RING, edges, 4, START, STOP)
    assert result["wrong"] == 1 and 8 in result["counts"]
    assert result["errors"] == 1


def test_missing_ring_edge_is_caught():
    ring = np.delete(RING, 101)
    result = divide_errors(ring, divided(4), 4, START, STOP)
    assert result["wrong"] == 1 and 3 in result["counts"]


def test_extra_divided_edge_is_caught():
    edges = np.sort(np.append(divided(4), RING[100] + 0.5e-9))
    result = divide_errors(RING, edges, 4, START, STOP)
    assert result["wrong"] == 2
    assert result["errors"] == 2


def test_divider_running_without_ring_is_caught():
    # a divider that toggles on its own at 1.3 GHz over a still ring
    ring = RING[RING < 60e-9]
    edges = 20e-9 + np.arange(0, 160e-9, 0.77e-9)
    result = divide_errors(ring, edges, 4, START, STOP)
    assert result["errors"] > 100


def test_garbled_and_missing_input_fail():
    with pytest.raises(MeasurementError):
        divide_errors(RING[::-1], divided(4), 4, START, STOP)
    with pytest.raises(MeasurementError):
        divide_errors(RING, np.append(divided(4), np.nan), 4, START, STOP)
    with pytest.raises(MeasurementError):
        divide_errors([], divided(4), 4, START, STOP)
    with pytest.raises(MeasurementError):
        divide_errors(RING, divided(4), 4, STOP, START)
    with pytest.raises(MeasurementError):
        divide_errors(RING, divided(4), 2.5, START, STOP)
