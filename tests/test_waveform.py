# ----------------------------------------------------------------------
# test_waveform.py  wrdata reading, crossings, offset and power
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.edges import bits_at, crossings
from measure.offset import decision_point, sampling_offset_ui
from measure.power import mean_power
from measure.waveform import read_wrdata

UI = 1e-9


def write(path, time, *vectors):
    with open(path, "w") as handle:
        for row in zip(time, *vectors):
            t, values = row[0], row[1:]
            handle.write(" ".join(f"{t:.6e} {v:.6e}" for v in values) + "\n")


def test_read_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write(tmp_path / "w.txt", time, time * 1e9, -time * 1e9)
    data = read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert data["a"][-1] == pytest.approx(1.0) and data["b"][-1] == pytest.approx(-1.0)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_refuses_garbled_file(tmp_path):
    (tmp_path / "g.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "g.txt", ["a"])


def test_read_wrdata_refuses_wrong_column_count(tmp_path):
    (tmp_path / "c.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "c.txt", ["a"])


def test_read_wrdata_refuses_reversed_time(tmp_path):
    time = np.linspace(0, 1e-9, 11)[::-1]
    write(tmp_path / "r.txt", time, time)
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "r.txt", ["a"])


def test_read_wrdata_drops_a_repeated_last_point(tmp_path):
    time = np.concatenate([np.linspace(0, 1e-9, 11), [1e-9]])
    values = np.concatenate([np.arange(11.0), [99.0]])
    write(tmp_path / "d.txt", time, values)
    data = read_wrdata(tmp_path / "d.txt", ["a"])
    assert data["time"].size == 11 and data["a"][-1] == pytest.approx(10.0)


def test_read_wrdata_refuses_a_step_back_after_a_repeat(tmp_path):
    time = np.array([0.0, 1e-9, 1e-9, 0.5e-9, 2e-9])
    write(tmp_path / "b.txt", time, time)
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "b.txt", ["a"])


def test_read_wrdata_refuses_truncated_file(tmp_path):
    (tmp_path / "t.txt").write_text("0 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "t.txt", ["a"])


def test_crossings_interpolate_rise_and_fall():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.sin(2 * np.pi * time / 2e-9 - 0.3)
    rises = crossings(time, signal, 0.0, "rise")
    falls = crossings(time, signal, 0.0, "fall")
    shift = 0.3 / (2 * np.pi) * 2e-9
    assert rises[0] == pytest.approx(shift, abs=1e-14)
    assert falls[0] == pytest.approx(shift + 1e-9, abs=1e-14)


def test_bits_at_sample_levels():
    time = np.array([0, 1, 2, 3]) * 1e-9
    signal = np.array([0, 1, 1, 0])
    assert list(bits_at(time, signal, 0.5, [0.9e-9, 2.5e-9])) == [1, 1]
    with pytest.raises(MeasurementError):
        bits_at(time, signal, 0.5, [4e-9])


def test_sampling_offset_sign_and_size():
    data = np.arange(100) * UI
    late = sampling_offset_ui(data + 0.6 * UI, data, UI)
    early = sampling_offset_ui(data + 0.45 * UI, data, UI)
    assert late == pytest.approx(0.1, abs=1e-9)
    assert early == pytest.approx(-0.05, abs=1e-9)


def test_sampling_offset_refuses_empty_input():
    with pytest.raises(MeasurementError):
        sampling_offset_ui([], np.arange(10) * UI, UI)


def test_mean_power_of_known_waveform():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 2e-3, 4e-3)
    assert mean_power(time, np.full_like(time, 1.2), current, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert mean_power(time, np.full_like(time, 1.2), current, 5.5e-9, 10e-9) == pytest.approx(4.8e-3, rel=1e-6)


def test_mean_power_refuses_window_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        mean_power(time, time, time, 0, 2e-9)


# Decision point
def test_decision_point_of_known_flip_flop():
    delay = np.arange(-30, 31, 3) * 1e-12
    captured = (delay < 7.5e-12).astype(int)
    assert decision_point(delay, captured, 4e-12) == pytest.approx(7.5e-12, abs=1e-15)


def test_decision_point_in_any_order():
    delay = np.arange(-30, 31, 3) * 1e-12
    captured = (delay < -4.5e-12).astype(int)
    order = np.random.default_rng(3).permutation(delay.size)
    assert decision_point(delay[order], captured[order], 4e-12) == pytest.approx(-4.5e-12, abs=1e-15)


def test_decision_point_refuses_reversed_sense():
    delay = np.arange(-30, 31, 3) * 1e-12
    with pytest.raises(MeasurementError):
        decision_point(delay, (delay > 0).astype(int), 4e-12)


def test_decision_point_refuses_sweep_that_misses_it():
    delay = np.arange(-30, 31, 3) * 1e-12
    with pytest.raises(MeasurementError):
        decision_point(delay, np.ones(delay.size, dtype=int), 4e-12)


def test_decision_point_refuses_coarse_gap():
    delay = np.array([-30, -20, 20, 30]) * 1e-12
    with pytest.raises(MeasurementError):
        decision_point(delay, np.array([1, 1, 0, 0]), 4e-12)


def test_decision_point_in_the_middle_of_an_uncertain_zone():
    delay = np.arange(-30, 31, 3) * 1e-12
    captured = (delay < 0).astype(int)
    captured[delay == 3e-12] = 1
    captured[delay == -6e-12] = 0
    # earliest miss -6 ps, latest capture +3 ps
    assert decision_point(delay, captured, 4e-12) == pytest.approx(-1.5e-12, abs=1e-15)
    assert decision_point(delay[::-1], captured[::-1], 4e-12) == pytest.approx(-1.5e-12, abs=1e-15)


def test_decision_point_refuses_a_wide_uncertain_zone():
    delay = np.arange(-30, 31, 3) * 1e-12
    captured = (delay < 0).astype(int)
    captured[delay == 15e-12] = 1
    captured[delay == -15e-12] = 0
    with pytest.raises(MeasurementError):
        decision_point(delay, captured, 4e-12)
