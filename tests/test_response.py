# ----------------------------------------------------------------------
# test_response.py  phase response to one pulse on synthetic rings
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.response import phase_advance, step_response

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
