# ----------------------------------------------------------------------
# test_model_run.py  model parameter files, curves and output reading
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402
from model_run import Curve, ModelError  # noqa: E402


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------
def test_curve_through_a_line_is_the_line():
    curve = Curve([0.3, 0.4, 0.6, 0.9], [0.46e9, 0.76e9, 1.36e9, 2.26e9])
    assert float(curve(0.5)) == pytest.approx(1.06e9, rel=1e-12)
    assert curve.slope(0.45) == pytest.approx(3e9, rel=1e-6)
    # held at the end values outside
    assert float(curve(0.2)) == pytest.approx(0.46e9, rel=1e-12)
    assert float(curve(1.0)) == pytest.approx(2.26e9, rel=1e-12)


def test_curve_follows_a_bend_and_keeps_its_points():
    x = np.linspace(0.3, 0.9, 7)
    y = 1e9 * (0.5 + 4 * (x - 0.3) - 2 * (x - 0.3) ** 2)
    curve = Curve(x, y)
    assert np.allclose(curve(x), y, rtol=1e-12)
    between = np.linspace(0.31, 0.89, 40)
    exact = 1e9 * (0.5 + 4 * (between - 0.3) - 2 * (between - 0.3) ** 2)
    assert np.max(np.abs(curve(between) / exact - 1)) < 5e-3
    # slope at 0.6 V is 4 - 4 x 0.3 = 2.8 GHz/V; twice or half would be far off
    assert curve.slope(0.6) == pytest.approx(2.8e9, rel=0.03)


def test_curve_never_overshoots_a_flat_stretch():
    curve = Curve([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 2.0])
    values = curve(np.linspace(1.0, 2.0, 21))
    assert np.all(values <= 1.0 + 1e-12) and np.all(values >= 1.0 - 1e-12)


def test_curve_inverse_finds_the_voltage():
    curve = Curve([0.3, 0.48, 0.9], [0.46e9, 1.0e9, 2.26e9])
    assert curve.inverse(0.998e9) == pytest.approx(0.48 - 0.002e9 / 3e9, abs=1e-9)


def test_curve_refuses_bad_points_and_targets():
    with pytest.raises(ModelError):
        Curve([0.3, 0.3, 0.9], [1, 2, 3])
    with pytest.raises(ModelError):
        Curve([0.3], [1])
    with pytest.raises(ModelError):
        Curve([0.3, 0.6, 0.9], [1.0, 2.0, 3.0]).inverse(3.5)
    with pytest.raises(ModelError):
        Curve([0.3, 0.6, 0.9], [3.0, 2.0, 1.0]).inverse(1.5)


def test_curve_inverse_below_a_flat_top():
    # a ring that stops rising, or falls a little, above its lock point
    curve = Curve([0.3, 0.42, 0.54, 0.66, 0.78], [0.53e9, 1.04e9, 1.86e9, 3.63e9, 3.62e9])
    point = curve.inverse(1e9)
    assert 0.3 < point < 0.42
    assert float(curve(point)) == pytest.approx(1e9, rel=1e-9)


# ----------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    params = {"ring_points": 2, "ring_v_0": 0.3, "ring_f_0": 459612345.678901,
              "pd_offset_s": -5.96911e-11, "filter_c1_f": 1.25e-10}
    model_run.write_params(tmp_path / "model.par", params)
    assert model_run.read_params(tmp_path / "model.par") == params


def test_parameter_file_refuses_garbled_lines(tmp_path):
    path = tmp_path / "model.par"
    for text in ("ring_v_0 0.3 0.4\n", "ring_v_0 zero\n", "ring_v_0\n", "Ring 0.3\n", "ring_v_0 nan\n"):
        path.write_text("# comment\nui_s 1e-9\n" + text)
        with pytest.raises(ModelError):
            model_run.read_params(path)
    with pytest.raises(ModelError):
        model_run.read_params(tmp_path / "missing.par")


def test_parameter_file_refuses_bad_values(tmp_path):
    with pytest.raises(ModelError):
        model_run.write_params(tmp_path / "model.par", {"ring_v_0": float("nan")})
    with pytest.raises(ModelError):
        model_run.write_params(tmp_path / "model.par", {"ring v": 0.3})


def test_table_round_trip_and_missing_point():
    params = {}
    model_run.add_table(params, "pump", "v", "up_c", [0.3, 0.6], [1e-15, 4e-15])
    x, y = model_run.table(params, "pump", "v", "up_c")
    assert list(x) == [0.3, 0.6] and list(y) == [1e-15, 4e-15]
    del params["pump_up_c_1"]
    with pytest.raises(ModelError):
        model_run.table(params, "pump", "v", "up_c")


# ----------------------------------------------------------------------
# Model outputs
# ----------------------------------------------------------------------
def test_clock_file_in_ps_reads_as_seconds(tmp_path):
    path = tmp_path / "run_clock.txt"
    path.write_text("200.0000\n1202.0040\n2204.0080\n")
    assert np.allclose(model_run.read_clock(path), [200e-12, 1202.004e-12, 2204.008e-12], rtol=1e-12)


@pytest.mark.parametrize("text", ["200.0\n1202.0\nabc\n", "200.0\n150.0\n", "200.0\n", ""])
def test_clock_file_refuses_garbled_or_short_input(tmp_path, text):
    path = tmp_path / "run_clock.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model_run.read_clock(path)


def test_clock_file_missing(tmp_path):
    with pytest.raises(ModelError):
        model_run.read_clock(tmp_path / "run_clock.txt")


def test_summary_needs_every_line_and_the_finished_mark(tmp_path):
    path = tmp_path / "run_summary.txt"
    whole = ("edges 500\nchecked 200\nerrors 3\nquarter_edges 125\nquarter_checked 50\n"
             "quarter_errors 0\nvctrl_end 0.48\nfinished 1\n")
    path.write_text(whole)
    assert model_run.read_summary(path)["errors"] == 3
    for text in (whole.replace("errors 3\n", ""), whole.replace("finished 1", "finished 0"),
                 whole + "extra 1\n", whole.replace("errors 3", "errors three")):
        path.write_text(text)
        with pytest.raises(ModelError):
            model_run.read_summary(path)
    with pytest.raises(ModelError):
        model_run.read_summary(tmp_path / "missing.txt")


def test_missing_model_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "BINARY", tmp_path / "no_model")
    params = model_run.read_params(ROOT / "tests" / "cases" / "model_basic.par")
    start = {"clock_rise_s": 0.5e-9, "data_start_s": 0.3e-9, "bit_index": 30, "frequency_offset": 0.0}
    with pytest.raises(ModelError, match="make model"):
        model_run.simulate(tmp_path, params, start, 460)


def test_start_state_must_be_whole():
    params = model_run.read_params(ROOT / "tests" / "cases" / "model_basic.par")
    with pytest.raises(ModelError):
        model_run.run_params(params, {"clock_rise_s": 0.5e-9, "bit_index": 30, "frequency_offset": 0.0}, 460)


def test_start_voltage_from_the_ring_curve():
    params = model_run.read_params(ROOT / "tests" / "cases" / "model_basic.par")
    start = {"clock_rise_s": 0.5e-9, "data_start_s": 0.3e-9, "bit_index": 30, "frequency_offset": -0.002}
    merged = model_run.run_params(params, start, 460)
    # 2 MHz below 1 GHz on a 3 GHz/V line
    assert merged["vctrl_v"] == pytest.approx(0.48 - 2e6 / 3e9, abs=1e-9)
