# ----------------------------------------------------------------------
# test_clock.py  lock and jitter on synthetic clocks
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.clock import (NotLocked, drift_ui, jitter_pp, lock, lock_error_pct, phase_ui, release_state,
                           window_jitter)

UI = 1e-9
REFERENCE = 0.2e-9


def clock(count, displacement):
    """Edges at the ideal times plus a displacement in UI per edge."""
    index = np.arange(count)
    return REFERENCE + (index + np.asarray(displacement)) * UI


def settling(count, start, settle_at, final=0.0):
    """Phase that ramps from start to final by edge settle_at, then holds."""
    index = np.arange(count)
    return np.where(index < settle_at, start + (final - start) * index / settle_at, final)


# Jitter
def test_jitter_of_square_displacement():
    displacement = np.where(np.arange(600) % 2, 0.012, -0.008)
    assert jitter_pp(clock(600, displacement), UI, REFERENCE) == pytest.approx(20e-12, abs=1e-15)


def test_jitter_reads_last_window_only():
    displacement = np.zeros(600)
    displacement[:400] = np.where(np.arange(400) % 2, 0.1, -0.1)
    displacement[-150:] = np.linspace(-0.005, 0.005, 150)
    assert jitter_pp(clock(600, displacement), UI, REFERENCE) == pytest.approx(10e-12, rel=1e-6)


def test_jitter_independent_of_constant_phase_sign():
    displacement = 0.3 + 0.01 * np.sin(np.arange(600))
    early = jitter_pp(clock(600, displacement), UI, REFERENCE)
    late = jitter_pp(clock(600, -displacement), UI, REFERENCE)
    assert early == pytest.approx(late, rel=1e-9)
    assert early == pytest.approx(20e-12, rel=0.01)


def test_jitter_refuses_clock_off_rate():
    edges = REFERENCE + np.arange(600) * UI * 1.02
    with pytest.raises(MeasurementError):
        jitter_pp(edges, UI, REFERENCE)


def test_jitter_refuses_reversed_edges():
    edges = clock(600, np.zeros(600))[::-1]
    with pytest.raises(MeasurementError):
        jitter_pp(edges, UI, REFERENCE)


def test_jitter_refuses_truncated_clock():
    with pytest.raises(MeasurementError):
        jitter_pp(clock(100, np.zeros(100)), UI, REFERENCE)


# Phase
def test_phase_unwraps_a_slip():
    displacement = np.linspace(0, 1.5, 601)
    phase = phase_ui(clock(601, displacement), UI, REFERENCE)
    assert phase[-1] - phase[0] == pytest.approx(1.5, abs=1e-9)


def test_phase_sign_follows_late_edges():
    late = phase_ui(clock(10, np.full(10, 0.2)), UI, REFERENCE)
    early = phase_ui(clock(10, np.full(10, -0.2)), UI, REFERENCE)
    assert np.allclose(late, 0.2) and np.allclose(early, -0.2)


# Lock
def test_lock_of_known_settling():
    edges = clock(700, settling(700, 0.45, 100))
    result = lock(edges, UI, REFERENCE, release=REFERENCE - 0.5 * UI)
    # Edge 67 is the first inside 0.15 UI, at a phase of 0.1485 UI.
    assert result["lock_ui"] == pytest.approx(67.6485, abs=1e-6)
    assert result["final_phase_ui"] == pytest.approx(0.0, abs=1e-9)


def test_lock_counts_from_release():
    edges = clock(700, settling(700, 0.45, 100))
    early = lock(edges, UI, REFERENCE, release=REFERENCE - 0.5 * UI)["lock_ui"]
    later = lock(edges, UI, REFERENCE, release=REFERENCE - 40.5 * UI)["lock_ui"]
    assert later - early == pytest.approx(40, abs=1e-6)


def test_lock_takes_last_excursion_in_both_orders():
    base = np.zeros(700)
    first = base.copy()
    first[50], first[200] = 0.3, -0.2
    second = base.copy()
    second[50], second[200] = -0.2, 0.3
    for displacement in (first, second):
        result = lock(clock(700, displacement), UI, REFERENCE, release=REFERENCE - 0.5 * UI)
        assert result["lock_ui"] == pytest.approx(201.5, abs=1e-6)


def test_lock_with_negative_start_phase():
    edges = clock(700, settling(700, -0.45, 100))
    result = lock(edges, UI, REFERENCE, release=REFERENCE - 0.5 * UI)
    assert result["lock_ui"] == pytest.approx(67.3515, abs=1e-6)


def test_lock_refuses_short_run():
    with pytest.raises(MeasurementError):
        lock(clock(300, np.zeros(300)), UI, REFERENCE, release=REFERENCE)


def test_lock_refuses_unlocked_final_window():
    displacement = np.linspace(0, 3, 700)
    with pytest.raises(NotLocked):
        lock(clock(700, displacement), UI, REFERENCE, release=REFERENCE)


# Drift
def test_lock_refuses_clock_off_by_a_tenth_of_a_percent():
    edges = REFERENCE + np.arange(700) * UI * 1.001
    with pytest.raises(NotLocked):
        lock(edges, UI, REFERENCE, release=REFERENCE)


def test_lock_refuses_slow_drift_in_both_directions():
    for sign in (1, -1):
        edges = REFERENCE + np.arange(700) * UI * (1 + sign * 0.0006)
        with pytest.raises(NotLocked):
            lock(edges, UI, REFERENCE, release=REFERENCE)


def test_drift_of_known_offset():
    edges = REFERENCE + np.arange(700) * UI * 1.0004
    assert drift_ui(edges, UI, REFERENCE) == pytest.approx(0.0596, abs=1e-3)
    edges = REFERENCE + np.arange(700) * UI * 0.9996
    assert drift_ui(edges, UI, REFERENCE) == pytest.approx(-0.0596, abs=1e-3)


def test_lock_of_exponential_settling():
    # phase 0.5 exp(-n / 60) is inside 0.15 UI from n = 60 ln(0.5 / 0.15) = 72.24,
    # so edge 73 is the first, half a UI after release plus its own phase
    index = np.arange(700)
    edges = clock(700, 0.5 * np.exp(-index / 60.0))
    result = lock(edges, UI, REFERENCE, release=REFERENCE - 0.5 * UI)
    assert result["lock_ui"] == pytest.approx(73.5 + 0.5 * np.exp(-73 / 60.0), abs=1e-6)
    assert abs(result["drift_ui"]) < 1e-4


def test_lock_accepts_dither_and_pattern_wander():
    # 16 ps of dither and a 20 ps peak wander at the PRBS7 period, inside the
    # 40 ps jitter row, at the phase where the line fit moves most
    index = np.arange(700)
    worst = 0.0
    for start in np.linspace(0, 2 * np.pi, 16, endpoint=False):
        displacement = 0.008 * np.where(index % 2, 1, -1) + 0.012 * np.sin(2 * np.pi * index / 127 + start)
        edges = clock(700, displacement)
        result = lock(edges, UI, REFERENCE, release=REFERENCE - 0.5 * UI)
        assert result["lock_ui"] < 0.55
        worst = max(worst, abs(result["drift_ui"]))
    assert 0.005 < worst < 0.07


# ----------------------------------------------------------------------
# State at release and lock agreement
# ----------------------------------------------------------------------
def test_release_state_of_known_grid():
    edges = np.arange(0, 40e-9, UI) + 0.3e-9
    state = release_state(edges, UI, 0.55e-9, 30e-9)
    assert state["clock_rise_s"] == pytest.approx(0.3e-9)
    assert state["bit_index"] == 29
    assert state["data_start_s"] == pytest.approx(-0.45e-9)
    assert state["frequency_offset"] == pytest.approx(0.0, abs=1e-9)


def test_release_rate_of_a_slow_clock_is_negative():
    edges = np.arange(40) * 1.002e-9 + 0.3e-9
    state = release_state(edges, UI, 0.55e-9, 30e-9)
    assert state["frequency_offset"] == pytest.approx(1 / 1.002 - 1, rel=1e-6)


def test_release_state_refuses_missing_edges_and_late_data():
    with pytest.raises(MeasurementError):
        release_state(np.array([1e-9, 2e-9]), UI, 0.0, 30e-9)
    with pytest.raises(MeasurementError):
        release_state(np.array([29.5e-9, 30.5e-9]), UI, 0.0, 30e-9)
    with pytest.raises(MeasurementError):
        release_state(np.arange(0, 40e-9, UI), UI, 31e-9, 30e-9)


def test_lock_error_in_both_orders():
    assert lock_error_pct(50.0, 40.0) == pytest.approx(25.0)
    assert lock_error_pct(30.0, 40.0) == pytest.approx(25.0)
    assert lock_error_pct(40.0, 20.0) == pytest.approx(100.0)


def test_lock_error_refuses_what_it_cannot_judge():
    for model, transistor in ((float("nan"), 40.0), (40.0, 0.0), (-1.0, 40.0)):
        with pytest.raises(MeasurementError):
            lock_error_pct(model, transistor)


# Worst window
def burst(count, at, height):
    """Flat phase with one 20-edge burst of the given height starting at edge at."""
    displacement = np.zeros(count)
    displacement[at:at + 20] = height
    return displacement


def test_window_jitter_finds_the_worst_window_not_the_last():
    edges = clock(900, burst(900, 300, 0.05))
    result = window_jitter(edges, UI, REFERENCE, edges[100])
    assert result["worst"] == pytest.approx(50e-12, rel=1e-6)
    assert result["median"] == pytest.approx(0.0, abs=1e-15)
    assert result["windows"] == 900 - 100 - 150 + 1
    # the first window that holds the burst's first edge starts 149 edges before it
    assert result["worst_start"] == pytest.approx(edges[300 - 149], abs=0.5 * UI)
    assert jitter_pp(edges, UI, REFERENCE) == pytest.approx(0.0, abs=1e-15)


def test_window_jitter_picks_the_larger_burst_in_both_orders():
    first = burst(900, 250, 0.03) + burst(900, 600, -0.06)
    second = burst(900, 250, -0.06) + burst(900, 600, 0.03)
    for displacement in (first, second):
        edges = clock(900, displacement)
        assert window_jitter(edges, UI, REFERENCE, edges[50])["worst"] == pytest.approx(60e-12, rel=1e-6)


def test_window_jitter_leaves_out_edges_before_start():
    edges = clock(900, burst(900, 50, 0.2))
    assert window_jitter(edges, UI, REFERENCE, edges[100])["worst"] == pytest.approx(0.0, abs=1e-15)


def test_window_jitter_refuses_too_few_windows():
    edges = clock(500, np.zeros(500))
    with pytest.raises(MeasurementError):
        window_jitter(edges, UI, REFERENCE, edges[100])


def test_window_jitter_refuses_clock_off_rate():
    edges = REFERENCE + np.arange(900) * 1.02 * UI
    with pytest.raises(MeasurementError):
        window_jitter(edges, UI, REFERENCE, edges[10])


def test_window_jitter_refuses_reversed_edges():
    edges = clock(900, np.zeros(900))
    with pytest.raises(MeasurementError):
        window_jitter(edges[::-1], UI, REFERENCE, edges[10])
