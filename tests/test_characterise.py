# ----------------------------------------------------------------------
# test_characterise.py  block measurements for the model on known inputs
# ----------------------------------------------------------------------
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from measure import MeasurementError  # noqa: E402

PULSE = (20e-9, 20.5e-9)
HEIGHT = 0.02


# ----------------------------------------------------------------------
# Ring pulse response
# ----------------------------------------------------------------------
def lag_integral(s, lag):
    """Time integral of a first-order lag of the rectangular control pulse."""
    t1, t2 = PULSE
    width = t2 - t1
    during = (s - t1) - lag * (1 - np.exp(-(s - t1) / lag))
    reached = 1 - np.exp(-width / lag)
    after = width - lag * reached + reached * lag * (1 - np.exp(-(s - t2) / lag))
    return HEIGHT * np.where(s < t1, 0.0, np.where(s < t2, during, after))


def synthetic_ring(gain, lag, delay):
    grid = np.arange(15e-9, 45e-9, 2e-12)
    step = np.where((grid >= PULSE[0]) & (grid < PULSE[1]), HEIGHT, 0.0)
    times = np.arange(15e-9, 45e-9, 125e-12)
    return times, gain * lag_integral(times - delay, lag), grid, step


def test_ring_fit_finds_dead_time_and_gain():
    # 3 GHz/V on a 1 GHz ring through a 0.8 ns lag after 0.2 ns
    times, advance, grid, step = synthetic_ring(3.0, 0.8e-9, 0.2e-9)
    fit = characterise.fit_ring_response(times, advance, grid, step, PULSE[0])
    assert fit["delay"] == pytest.approx(0.2e-9, abs=50e-12)
    assert np.sum(fit["gains"]) == pytest.approx(3.0, rel=0.05)
    assert fit["rms"] < 0.01 * fit["peak"]


def test_ring_fit_keeps_the_sign_of_a_dip():
    # fast rise, then a slower negative part that takes back a third
    times, fast, grid, step = synthetic_ring(4.5, 0.5e-9, 0.1e-9)
    _, slow, _, _ = synthetic_ring(-1.5, 3e-9, 0.1e-9)
    fit = characterise.fit_ring_response(times, fast + slow, grid, step, PULSE[0])
    assert np.sum(fit["gains"]) == pytest.approx(3.0, rel=0.05)
    assert fit["rms"] < 0.01 * fit["peak"]
    assert np.min(fit["gains"]) < -0.5


def test_ring_fit_refuses_noise():
    times, advance, grid, step = synthetic_ring(3.0, 0.8e-9, 0.2e-9)
    noise = np.random.default_rng(1).normal(0.0, np.max(advance), times.size)
    with pytest.raises(MeasurementError):
        characterise.fit_ring_response(times, noise, grid, step, PULSE[0])


def test_ring_fit_needs_crossings_around_the_pulse():
    times, advance, grid, step = synthetic_ring(3.0, 0.8e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        characterise.fit_ring_response(times[:30], advance[:30], grid, step, PULSE[0])


# ----------------------------------------------------------------------
# Detector pulses
# ----------------------------------------------------------------------
def detector_wave(transitions, pulses, leak=1e-9):
    """Clock rising at whole ns, data crossing at each transition, rectangular pump current."""
    time = np.arange(0.0, 10e-9, 2.5e-12)
    clock = 0.15 * np.sin(2 * np.pi * time / 1e-9)
    level = np.zeros_like(time)
    for centre in transitions:
        level = np.where(time >= centre, 1 - level, level)
    data = 0.15 * (2 * level - 1)
    current = np.full_like(time, leak)
    for start, stop, amplitude in pulses:
        current += np.where((time >= start) & (time < stop), amplitude, 0.0)
    return {"time": time, "ckp": clock, "ckn": -clock, "dp": data, "dn": -data, "current": current}


def test_pulse_charge_error_and_delays():
    # up from a transition 100 ps early at 3 ns, down from one 100 ps late at 5 ns
    wave = detector_wave([2.9e-9 + 1.25e-12, 5.1e-9 + 1.25e-12],
                         [(3.5e-9, 4.0e-9, 10e-6), (6.0e-9, 6.5e-9, -8e-6)])
    result = characterise.pulse_charges(wave, [2.9e-9, 5.1e-9])
    up, down = result["pulses"]
    assert result["leak"] == pytest.approx(1e-9, rel=1e-6)
    assert up["error"] == pytest.approx(-100e-12, abs=2e-12)
    assert down["error"] == pytest.approx(100e-12, abs=2e-12)
    assert up["charge"] == pytest.approx(5e-15, rel=0.01)
    assert down["charge"] == pytest.approx(-4e-15, rel=0.01)
    # each pulse spans the half it belongs to, 0.5 ns after its clock edge
    assert up["up_delay"] == pytest.approx(0.5e-9, abs=3e-12)
    assert down["down_delay"] == pytest.approx(0.5e-9, abs=3e-12)


def test_pulse_charge_needs_the_data_crossing():
    wave = detector_wave([2.9e-9], [(3.5e-9, 4.0e-9, 10e-6)])
    with pytest.raises(MeasurementError):
        characterise.pulse_charges(wave, [2.9e-9, 5.1e-9])


LEAST = 0.4e-15


def test_decision_point_between_the_sign_change():
    errors = np.array([-30, -20, -10, 0, 10]) * 1e-12
    charges = np.array([4, 4, 2, -2, -4]) * 1e-15
    assert characterise.decision_point(errors, charges, LEAST) == pytest.approx(-5e-12, abs=1e-15)
    order = [3, 0, 4, 2, 1]
    assert characterise.decision_point(errors[order], charges[order], LEAST) == pytest.approx(-5e-12, abs=1e-15)
    # unequal sides put the point off centre
    assert characterise.decision_point([-10e-12, 0.0], [3e-15, -1e-15], LEAST) == pytest.approx(-2.5e-12, abs=1e-15)


def test_decision_point_splits_a_band_without_pulses():
    # almost no pulse from -10 to +10 ps, with noise of either sign
    errors = np.array([-30, -20, -10, 0, 10, 20, 30]) * 1e-12
    charges = np.array([4, 3, 0.1, -0.05, 0.1, -3, -4]) * 1e-15
    point = characterise.decision_point(errors, charges, LEAST)
    assert point == pytest.approx(-20e-12 + 3 / 6 * 40e-12, abs=1e-15)
    _, _, last_up, first_down = characterise.decision_bracket(errors, charges, LEAST)
    assert (last_up, first_down) == (1, 5)


@pytest.mark.parametrize("charges", [[4, 2, -2, 2, -4], [4, 4, 2, 1, 1], [-4, -2, 2, 4, 4], [0.1, 4, 2, -2, -4]])
def test_decision_point_refuses_a_detector_that_does_not_decide_once(charges):
    with pytest.raises(MeasurementError):
        characterise.decision_point(np.array([-30, -20, -10, 0, 10]) * 1e-12, np.array(charges) * 1e-15, LEAST)


def test_resolution_curve_scales_each_side_by_its_own_full_pulse():
    errors, shares = characterise.resolution_curve(np.array([30, -30, 5, -5]) * 1e-12,
                                                   np.array([-3, 4, -1, 2]) * 1e-15, -5e-12, 4e-15, 3e-15)
    assert np.allclose(errors, np.array([-25, 0, 10, 35]) * 1e-12)
    assert np.allclose(shares, [1.0, 0.5, -1 / 3, -1.0])


def test_resolution_curve_refuses_bad_full_pulses():
    with pytest.raises(MeasurementError):
        characterise.resolution_curve([-30e-12, 30e-12], [4e-15, -3e-15], 0.0, 4e-15, -3e-15)
    with pytest.raises(MeasurementError):
        characterise.resolution_curve([-30e-12, 30e-12], [8e-15, -3e-15], 0.0, 4e-15, 3e-15)


def ring_stage(time):
    """The ring's last stage; r4p - r4n crosses upwards where angle is a whole turn.

    The second harmonic is common to both sides.
    """
    angle = 2 * np.pi * (time - 0.3e-9) / 1.002e-9
    common = 0.004 * np.cos(2 * angle)
    return {"time": time,
            "r4p": 1.05 + 0.06 * np.sin(angle) + 0.005 * np.sin(3 * angle) + common,
            "r4n": 1.05 - 0.07 * np.sin(angle) + common}


def test_ring_clock_harmonics_from_the_rising_crossing():
    wave = ring_stage(np.arange(0.0, 20e-9, 2e-12))
    clock = characterise.ring_clock(wave)
    positive, negative = clock["sides"]
    assert clock["period"] == pytest.approx(1.002e-9, rel=1e-5)
    assert positive["mean"] == pytest.approx(1.05, abs=1e-4)
    assert negative["mean"] == pytest.approx(1.05, abs=1e-4)
    amplitudes = [[a for a, _ in side["terms"]] for side in (positive, negative)]
    phases = [[p for _, p in side["terms"]] for side in (positive, negative)]
    assert amplitudes[0][:3] == pytest.approx([0.06, 0.004, 0.005], abs=2e-4)
    assert amplitudes[1][:2] == pytest.approx([0.07, 0.004], abs=2e-4)
    assert phases[0][:3] == pytest.approx([0.0, 90.0, 0.0], abs=1.0)
    assert abs(phases[1][0]) == pytest.approx(180.0, abs=1.0)
    assert phases[1][1] == pytest.approx(90.0, abs=1.0)


def test_ring_clock_needs_a_whole_period():
    time = np.arange(0.0, 20e-9, 2e-12)
    wave = {"time": time, "r4p": np.full_like(time, 1.1), "r4n": np.full_like(time, 1.0)}
    with pytest.raises(MeasurementError):
        characterise.ring_clock(wave)


def test_detector_is_clocked_through_the_clock_path_with_every_clock_user():
    clock = characterise.ring_clock(ring_stage(np.arange(0.0, 20e-9, 2e-12)))
    corner = types.SimpleNamespace(vdd=1.2)
    netlist = characterise.detector_netlist(corner, [2.1e-9, 4.2e-9], 0.6, clock, shift=-0.2e-9)
    lines = netlist.splitlines()
    assert "xclock r4p r4n ckp ckn vbn vdd 0 vco_buf" in lines
    assert characterise.replay.clock_path(clock, -0.2e-9) in netlist
    users = [line.split()[0] for line in lines if line.startswith("x") and " ckp ckn " in f" {line} "]
    assert sorted(users) == ["xclock", "xpd", "xqrate", "xrclk"]
    assert not [line for line in lines if line.split()[1:3] in (["ckps", "ckp"], ["ckns", "ckn"])]


def test_ring_drift_follows_a_settling_ring():
    # 2 % fast at the enable, settling with 10 ns; the settled rate is 1 GHz
    time = np.arange(0.0, 60e-9, 2e-12)
    since = np.clip(time - characterise.RING_EN, 0.0, None)
    cycles = 1e9 * (since + 0.02 * 10e-9 * (1 - np.exp(-since / 10e-9)))
    wave = {"time": time, "ckp": 0.1 * np.sin(2 * np.pi * cycles), "ckn": -0.1 * np.sin(2 * np.pi * cycles)}
    points = characterise.ring_drift(wave, 1e9)
    times = np.array([t for t, _ in points])
    shares = np.array([f for _, f in points])
    assert times[0] == pytest.approx(characterise.DRIFT_WINDOW)
    expected = 0.02 * np.exp(-times / 10e-9)
    assert np.max(np.abs(shares - expected)) < 1e-3
