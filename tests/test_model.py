# ----------------------------------------------------------------------
# test_model.py  built loop model against hand-set loop figures
# ----------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402
from measure.clock import NotLocked, lock, phase_ui  # noqa: E402
from measure.prbs import prbs7  # noqa: E402

UI = 1e-9
CASE = ROOT / "tests" / "cases" / "model_basic.par"
D = 0.024                  # 3 GHz/V x 4 fC / 0.5 ns x 1 kohm / 1 GHz, from the case file
CLOCK_RISE = 0.5e-9
BIT_INDEX = 30


@pytest.fixture(scope="module")
def params():
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    return model_run.read_params(CASE)


def start(phase_ui_late, offset=0.0):
    """Clock phase_ui_late UI after the data transitions, ring offset from the data rate."""
    return {"clock_rise_s": CLOCK_RISE, "data_start_s": CLOCK_RISE - phase_ui_late * UI,
            "bit_index": BIT_INDEX, "frequency_offset": offset, "vctrl_v": None}


def test_case_file_gives_the_stated_d(params):
    assert model_run.proportional_step(params, 0.48) == pytest.approx(D, rel=1e-6)


@pytest.mark.parametrize("late", [0.3, -0.3])
def test_phase_moves_to_lock_from_either_side(params, tmp_path, late):
    result = model_run.simulate(tmp_path, params, start(late), 460, name="toward")
    phase = phase_ui(result["clock_rise"], UI, result["data_start"])
    assert phase[0] == pytest.approx(late, abs=1e-6)
    assert abs(phase[20]) < abs(phase[0]) - 0.1
    acquired = lock(result["clock_rise"], UI, result["data_start"], 0.0)
    assert abs(acquired["final_phase_ui"]) < 0.03
    assert acquired["lock_ui"] < 60


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_each_early_transition_moves_the_phase_by_half_d(params, tmp_path, gain):
    # transitions a quarter UI ahead of the rising edges, so each gives
    # one full up pulse of half a UI at d, times the ring's gain about
    # its lock point
    stretched = dict(params, ring_gain=gain, ring_gain_v=0.48)
    result = model_run.simulate(tmp_path, stretched, start(0.25), 40, name="steps")
    phase = phase_ui(result["clock_rise"], UI, result["data_start"])
    bits = prbs7(BIT_INDEX + 40)[BIT_INDEX:]
    first, last = 1, 15
    # edge k decides transition k, between data bits k - 1 and k
    pulses = int(np.count_nonzero(bits[first:last] != bits[first - 1:last - 1]))
    assert pulses >= 5
    # the pulse lasts one half period of the faster ring, 0.5 UI / (1 + d)
    step = gain * D
    assert phase[first] - phase[last] == pytest.approx(pulses * step / (1 + step) / 2, rel=0.02)


def test_offset_within_d_over_4_locks_and_above_does_not(params, tmp_path):
    held = model_run.simulate(tmp_path, params, start(0.1, -D / 8), 460, name="within")
    lock(held["clock_rise"], UI, held["data_start"], 0.0)
    slipping = model_run.simulate(tmp_path, params, start(0.1, -D / 2), 460, name="beyond")
    with pytest.raises(NotLocked):
        lock(slipping["clock_rise"], UI, slipping["data_start"], 0.0)


def test_retimed_bits_and_quarter_rate(params, tmp_path):
    clean = model_run.simulate(tmp_path, params, start(0.3), 2000, name="clean", errors_after_ui=500)
    assert clean["errors"] == 0 and clean["checked"] == pytest.approx(1500, abs=2)
    assert clean["quarter_errors"] == 0 and clean["quarter_checked"] == pytest.approx(1500 / 4, abs=2)
    assert clean["quarter_edges"] == pytest.approx(clean["clock_rise"].size / 4, abs=1)
    # 3 UIpp at 10 MHz needs a 9 % slope, far beyond d / 4
    jittered = model_run.simulate(tmp_path, params, start(0.3), 2000, jitter=(3.0, 10e6), name="jittered",
                                  errors_after_ui=500, clock=False)
    assert jittered["errors"] > 100
    assert jittered["clock_rise"] is None and not (tmp_path / "jittered_clock.txt").exists()
    assert jittered["edges"] == pytest.approx(clean["edges"], abs=30)


def test_step_size_moves_no_edge_by_a_tenth_of_a_ps(params, tmp_path):
    # only while the edges are far from the decision point; near it a few
    # fs may flip a decision, after which the runs part ways
    coarse = model_run.simulate(tmp_path, params, start(0.3, -0.002), 60, name="coarse")
    fine = model_run.simulate(tmp_path, params, start(0.3, -0.002), 60, name="fine", step=2e-12)
    phase = phase_ui(fine["clock_rise"], UI, fine["data_start"])
    far = int(np.argmax(phase < 0.1))
    assert far > 10
    assert np.max(np.abs(coarse["clock_rise"][:far] - fine["clock_rise"][:far])) < 0.1e-12


def test_ring_follows_its_drift_from_its_age(params, tmp_path):
    # pulses too small to matter, and a drift of -1 % from 100 ns to 200 ns
    # after the enable; released at 100 ns, the ring ends 1 % slower
    quiet = dict(params)
    for name in params:
        if name.startswith(("pump_up_c_", "pump_down_c_")):
            quiet[name] = 1e-21
    model_run.add_table(quiet, "ring_drift", "t", "f", [0.0, 100e-9, 200e-9], [0.0, 0.0, -0.01])
    begin = dict(start(0.3), ring_age_s=100e-9)
    result = model_run.simulate(tmp_path, quiet, begin, 300, name="drift")
    periods = np.diff(result["clock_rise"])
    assert np.mean(periods[:20]) == pytest.approx(UI, rel=1e-4)
    assert np.mean(periods[-50:]) == pytest.approx(UI / 0.99, rel=1e-4)
    # without an age the ring keeps its start rate
    steady = model_run.simulate(tmp_path, quiet, start(0.3), 300, name="steady")
    assert np.mean(np.diff(steady["clock_rise"])[-50:]) == pytest.approx(UI, rel=1e-4)


def test_missing_parameter_stops_the_model(params, tmp_path):
    broken = dict(params)
    del broken["filter_r1_ohm"]
    with pytest.raises(model_run.ModelError, match="exited"):
        model_run.simulate(tmp_path, broken, start(0.3), 100, name="broken")
