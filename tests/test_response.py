# ----------------------------------------------------------------------
# test_response.py  phase response to one pulse on synthetic rings
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.response import phase_advance, pulse_answer, step_response

STEP = 125e-12
START = 33e-9


def ring(advance_of):
    reference = np.arange(200, 360) * STEP
    return reference, reference - advance_of(reference)


def ramp(height, delay, width=0.5e-9, slope=0.0):
    def advance(t):
        share = np.clip((t - START - delay) / width, 0.0, 1.0)
        tail = np.where(t > START + delay + width, slope * (t - START - delay - width), 0.0)
        return height * share + tail
    return advance


def response(advance_of):
    reference, disturbed = ring(advance_of)
    times, advance = phase_advance(reference, disturbed)
    return step_response(times, advance, START, START + 3e-9, START + 10e-9)


def test_known_step_and_half_time():
    result = response(ramp(12e-12, 0.4e-9))
    assert result["step"] == pytest.approx(12e-12, rel=1e-6)
    # ramp from 0.4 to 0.9 ns after the edge is half way at 0.65 ns
    assert result["half_time"] - START == pytest.approx(0.65e-9, abs=1e-12)


def test_retarding_step_has_negative_sign_and_same_delay():
    early = response(ramp(12e-12, 0.4e-9))
    late = response(ramp(-12e-12, 0.4e-9))
    assert late["step"] == pytest.approx(-early["step"], rel=1e-6)
    assert late["half_time"] == pytest.approx(early["half_time"], abs=1e-13)


def test_integral_slope_is_not_counted_as_step():
    result = response(ramp(12e-12, 0.4e-9, slope=0.05e-3))
    assert result["slope"] == pytest.approx(0.05e-3, rel=1e-3)
    assert result["step"] == pytest.approx(12e-12 - 0.05e-3 * 0.9e-9, rel=1e-3)


def test_refuses_no_response():
    with pytest.raises(MeasurementError):
        response(lambda t: np.zeros_like(t))


def test_refuses_runs_that_differ_before_the_pulse():
    with pytest.raises(MeasurementError):
        response(lambda t: ramp(12e-12, 0.4e-9)(t) + 5e-12 * (t < START))


def test_refuses_reversed_crossings():
    reference, disturbed = ring(ramp(12e-12, 0.4e-9))
    with pytest.raises(MeasurementError):
        phase_advance(reference[::-1], disturbed[::-1])


def test_refuses_truncated_run():
    reference, disturbed = ring(ramp(12e-12, 0.4e-9))
    times, advance = phase_advance(reference[:60], disturbed[:60])
    with pytest.raises(MeasurementError):
        step_response(times, advance, START, START + 3e-9, START + 10e-9)


# ----------------------------------------------------------------------
# pulse_answer: give-back and settling of the answer to one pulse
# ----------------------------------------------------------------------
def answer(advance_of, settle=(START + 20e-9, START + 30e-9)):
    reference = np.arange(200, 560) * STEP
    times, advance = phase_advance(reference, reference - advance_of(reference))
    return pulse_answer(times, advance, START, *settle)


def given_back(height, low, regain):
    """Whole step at once, held 0.5 ns, a fall to low over 3 ns, then a regain with time constant regain."""
    def advance(t):
        rise = ramp(height, 0.2e-9)(t)
        later = t - START - 1.2e-9
        fall = np.clip(later / 3e-9, 0.0, 1.0) * (height - low)
        back = np.where(later > 3e-9, (height - low) * (1 - np.exp(-(later - 3e-9) / regain)), 0.0)
        return rise - fall + back
    return advance


def test_immediate_answer_gives_nothing_back_and_settles_in_its_ramp():
    result = answer(ramp(30e-12, 0.2e-9))
    assert result["step"] == pytest.approx(30e-12, rel=1e-6)
    assert result["giveback"] == pytest.approx(0.0, abs=1e-9)
    # the ramp from 0.2 to 0.7 ns reaches 0.9 of its height at 0.65 ns; the
    # crossings every 125 ps put it at 0.667 ns
    assert result["settle"] == pytest.approx(0.65e-9, abs=20e-12)


def test_answer_given_back_and_regained_fails_by_its_share():
    result = answer(given_back(30e-12, 7e-12, 2e-9))
    # the crossings every 125 ps miss the bottom of the fall by up to 0.6 ps
    assert result["giveback"] == pytest.approx(23 / 30, abs=0.02)
    # back within 10 % once exp(-t/2 ns) < 3/23, about 4.1 ns after the fall ends at 4.2 ns
    assert result["settle"] == pytest.approx(4.2e-9 + 2e-9 * np.log(23 / 3), abs=0.1e-9)


def test_overshoot_that_falls_back_counts_as_given_back():
    def advance(t):
        return ramp(39e-12, 0.2e-9)(t) - np.where(t > START + 1.2e-9, 9e-12, 0.0)
    result = answer(advance)
    assert result["step"] == pytest.approx(30e-12, rel=1e-6)
    assert result["giveback"] == pytest.approx(0.3, abs=1e-6)
    assert result["settle"] == pytest.approx(1.2e-9, abs=STEP)


def test_slow_lag_settles_late_without_give_back():
    def advance(t):
        return np.where(t > START, 30e-12 * (1 - np.exp(-(t - START) / 1e-9)), 0.0)
    result = answer(advance)
    assert result["giveback"] == pytest.approx(0.0, abs=1e-9)
    assert result["settle"] == pytest.approx(1e-9 * np.log(10), abs=20e-12)


def test_refuses_answer_the_wrong_way():
    with pytest.raises(MeasurementError):
        answer(ramp(-30e-12, 0.2e-9))


def test_refuses_phase_that_still_moves():
    with pytest.raises(MeasurementError):
        answer(ramp(30e-12, 0.2e-9, slope=0.2e-3))


def test_refuses_run_that_ends_before_the_settled_window():
    reference = np.arange(200, 360) * STEP
    times, advance = phase_advance(reference, reference - ramp(30e-12, 0.2e-9)(reference))
    with pytest.raises(MeasurementError):
        pulse_answer(times, advance, START, START + 20e-9, START + 30e-9)


def test_refuses_garbled_input():
    times = np.arange(200, 560) * STEP
    with pytest.raises(MeasurementError):
        pulse_answer(times[::-1], np.zeros_like(times), START, START + 20e-9, START + 30e-9)
    with pytest.raises(MeasurementError):
        pulse_answer(times, np.zeros(times.size - 1), START, START + 20e-9, START + 30e-9)
