# ----------------------------------------------------------------------
# test_replay.py  harmonic replay, clock placement, swing and edges
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.replay import check_grid, clock_swing, evaluate, grid_offset, harmonics, misfit

PERIOD = 1.02e-9
START = 3.1e-9


def ring_side(time, sign, skew=0.0):
    """A low-swing ring node: fundamental, a third harmonic and a common second."""
    angle = 2 * np.pi * (time - START) / PERIOD
    return (1.10 + sign * 0.06 * np.sin(angle + skew) + sign * 0.008 * np.sin(3 * angle + 0.4)
            + 0.003 * np.cos(2 * angle))


# ----------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------
def test_harmonics_give_each_term_back():
    time = np.arange(0.0, 12e-9, 2e-12)
    side = harmonics(time, ring_side(time, 1), START, PERIOD, 6, periods=4)
    amplitudes = [a for a, _ in side["terms"]]
    phases = [p for _, p in side["terms"]]
    assert side["mean"] == pytest.approx(1.10, abs=1e-5)
    assert amplitudes[:3] == pytest.approx([0.06, 0.003, 0.008], abs=1e-5)
    assert phases[0] == pytest.approx(0.0, abs=0.1)
    assert phases[1] == pytest.approx(90.0, abs=0.5)
    assert phases[2] == pytest.approx(np.degrees(0.4), abs=0.5)
    assert max(amplitudes[3:]) < 1e-5


def test_replay_reproduces_a_periodic_waveform_at_another_rate():
    time = np.arange(0.0, 12e-9, 2e-12)
    signal = ring_side(time, -1, skew=0.3)
    side = harmonics(time, signal, START, PERIOD, 6, periods=4)
    assert misfit(time, signal, side, START, PERIOD, periods=4) < 1e-4

    # the same shape at exactly 1 GHz, from its own start
    later = np.arange(0.0, 2e-9, 1e-12)
    replay = evaluate(side, later, 1e-9)
    stretched = ring_side(START + later * PERIOD / 1e-9, -1, skew=0.3)
    assert np.max(np.abs(replay - stretched)) < 1e-4


def test_too_few_harmonics_show_as_misfit():
    time = np.arange(0.0, 12e-9, 2e-12)
    signal = ring_side(time, 1)
    side = harmonics(time, signal, START, PERIOD, 2, periods=4)
    assert misfit(time, signal, side, START, PERIOD, periods=4) == pytest.approx(0.008, rel=0.05)


def test_harmonics_need_whole_periods_inside_the_waveform():
    time = np.arange(0.0, 6e-9, 2e-12)
    with pytest.raises(MeasurementError):
        harmonics(time, ring_side(time, 1), START, PERIOD, 6, periods=4)
    with pytest.raises(MeasurementError):
        harmonics(time, ring_side(time, 1), START, -PERIOD, 6)


def test_harmonics_refuse_garbled_input():
    time = np.arange(0.0, 12e-9, 2e-12)
    signal = ring_side(time, 1)
    signal[500] = np.nan
    with pytest.raises(MeasurementError):
        harmonics(time, signal, START, PERIOD, 6)
    with pytest.raises(MeasurementError):
        harmonics(time[::-1], ring_side(time, 1), START, PERIOD, 6)
    with pytest.raises(MeasurementError):
        harmonics(time, ring_side(time, 1)[:-3], START, PERIOD, 6)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
GRID = 1e-9


def test_grid_offset_of_a_delayed_clock():
    edges = 0.2134e-9 + GRID * np.arange(3, 9)
    assert grid_offset(edges, GRID) == pytest.approx(213.4e-12, abs=1e-15)


def test_grid_offset_wraps_to_the_nearest_point():
    # edges 40 ps early of the grid, and a spread either side of a point
    assert grid_offset(-40e-12 + GRID * np.arange(2, 7), GRID) == pytest.approx(-40e-12, abs=1e-15)
    edges = GRID * np.arange(2, 8) + np.array([-3, 3, -3, 3, -3, 3]) * 1e-12
    assert grid_offset(edges, GRID) == pytest.approx(0.0, abs=1e-15)


def test_grid_offset_refuses_edges_of_no_one_grid():
    with pytest.raises(MeasurementError):
        grid_offset(GRID * np.array([2.0, 3.0, 4.5]), GRID)
    with pytest.raises(MeasurementError):
        grid_offset([], GRID)
    with pytest.raises(MeasurementError):
        grid_offset([2e-9, np.nan], GRID)


def test_check_grid_accepts_a_placed_clock():
    edges = GRID * np.arange(1, 11) + np.array([1, -2, 0, 3, -1, 2, 0, 1, -4, 2]) * 1e-12
    assert check_grid(edges, GRID, 1.5e-9, 9.9e-9, 5e-12) == pytest.approx(4e-12, abs=1e-16)
    # a window that starts or ends on a grid point keeps an edge just outside it
    assert check_grid(edges, GRID, 2e-9, 9e-9, 5e-12) == pytest.approx(4e-12, abs=1e-16)


def test_check_grid_refuses_a_stray_missing_or_extra_edge():
    edges = GRID * np.arange(1, 11)
    late = edges.copy()
    late[5] += 8e-12
    with pytest.raises(MeasurementError, match="off its grid point"):
        check_grid(late, GRID, 1.5e-9, 9.9e-9, 5e-12)
    with pytest.raises(MeasurementError):
        check_grid(np.delete(edges, 4), GRID, 1.5e-9, 9.9e-9, 5e-12)
    with pytest.raises(MeasurementError):
        check_grid(np.sort(np.append(edges, 5.3e-9)), GRID, 1.5e-9, 9.9e-9, 5e-12)
    with pytest.raises(MeasurementError):
        check_grid([], GRID, 1.5e-9, 9.9e-9, 5e-12)


# ----------------------------------------------------------------------
# Swing and edges
# ----------------------------------------------------------------------
def trapezoid(time, swing, rise, fall, period=1e-9):
    """Differential clock rising from 0 for rise, high to half period, falling for fall."""
    phase = np.mod(time, period)
    high = period / 2
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return swing * (value - 0.5)


def test_swing_and_edge_of_a_trapezoid():
    time = np.arange(0.0, 8e-9, 1e-12)
    difference = trapezoid(time, 0.4, 100e-12, 100e-12)
    figures = clock_swing(time, 1.0 + difference / 2, 1.0 - difference / 2, 1e-9, 7e-9)
    assert figures["swing"] == pytest.approx(0.4, abs=1e-9)
    assert figures["rise"] == pytest.approx(60e-12, abs=0.5e-12)
    assert figures["edge"] == pytest.approx(60e-12, abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_edge_is_the_slower_of_rise_and_fall(rise, fall):
    time = np.arange(0.0, 8e-9, 1e-12)
    difference = trapezoid(time, 0.25, rise, fall)
    figures = clock_swing(time, difference, np.zeros_like(time), 1e-9, 7e-9)
    assert figures["rise"] == pytest.approx(0.6 * rise, abs=0.5e-12)
    assert figures["fall"] == pytest.approx(0.6 * fall, abs=0.5e-12)
    assert figures["edge"] == pytest.approx(120e-12, abs=0.5e-12)


def test_edge_of_a_sine():
    # from -0.6 to +0.6 of the amplitude: 2 asin(0.6) / (2 pi) of a period
    time = np.arange(0.0, 8e-9, 1e-12)
    wave = 0.12 * np.sin(2 * np.pi * time / 1e-9)
    figures = clock_swing(time, 1.1 + wave, 1.1 - wave, 1e-9, 7e-9)
    assert figures["swing"] == pytest.approx(0.48, rel=1e-4)
    assert figures["edge"] == pytest.approx(2 * np.arcsin(0.6) / (2 * np.pi) * 1e-9, abs=1e-12)


def test_swing_refuses_a_stopped_or_garbled_clock():
    time = np.arange(0.0, 8e-9, 1e-12)
    with pytest.raises(MeasurementError):
        clock_swing(time, np.full_like(time, 1.1), np.full_like(time, 1.0), 1e-9, 7e-9)
    # one edge only
    step = np.where(time > 4e-9, 0.3, 0.0)
    with pytest.raises(MeasurementError):
        clock_swing(time, step, np.zeros_like(time), 1e-9, 7e-9)
    difference = trapezoid(time, 0.4, 100e-12, 100e-12)
    broken = difference.copy()
    broken[3000] = np.inf
    with pytest.raises(MeasurementError):
        clock_swing(time, broken, np.zeros_like(time), 1e-9, 7e-9)
    with pytest.raises(MeasurementError):
        clock_swing(time[::-1], difference, np.zeros_like(time), 1e-9, 7e-9)
    with pytest.raises(MeasurementError):
        clock_swing(time, difference, np.zeros_like(time), 7e-9, 7.001e-9)
