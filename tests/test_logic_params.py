# ----------------------------------------------------------------------
# test_logic_params.py  logic bench's model parameter file and generator
# ----------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.clock import NotLocked  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_basic.par"
SOURCE = "signoff sim signoff/wavcdr.toml jtol --corner tt"

# The hand-set model moves the phase by d / 2 = 1.2 % of a UI per
# transition, one every two UI, and the ring 0.2 % slow adds 0.2 % a UI.
# From 0.375 UI late to the 0.15 UI band that is 0.225 / 0.008 = 28 UI;
# a ring 0.2 % fast would take 0.225 / 0.004 = 56 UI.
BASIC_LOCK_UI = 28


@pytest.fixture(scope="module")
def model():
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]


# ----------------------------------------------------------------------
# Committed file
# ----------------------------------------------------------------------
def test_committed_file_says_how_it_was_made():
    text = logic.PARAMS.read_text()
    head = "\n".join(text.splitlines()[:12])
    assert "benches/logic/model_params.py" in head
    assert SOURCE in head
    assert re.search(r"corner tt on commit [0-9a-f]{7,40}\.", head)
    assert re.search(r"locks \d+ UI after release", head)


def test_committed_file_holds_the_start_and_the_blocks():
    params = model_run.read_params(logic.PARAMS)
    assert params["frequency_offset"] == pytest.approx(-0.002)
    for key in ("ui_s", "step_s", "clock_rise_s", "data_start_s", "bit_index", "vctrl_v",
                "filter_r1_ohm", "filter_c1_f", "filter_c2_f", "pump_leak_a", "pd_offset_s", "ring_delay_s"):
        assert key in params
    assert not set(model_params.HARNESS_KEYS) & set(params)
    lock_ui = int(re.search(r"locks (\d+) UI", logic.PARAMS.read_text()).group(1))
    assert lock_ui < model_params.LATEST_LOCK_UI


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------
def test_hand_set_model_locks_at_the_known_time(model, tmp_path):
    lines, lock_ui = model_params.build(CASE, SOURCE, "tt", "1da5f39", tmp_path)
    assert lock_ui == pytest.approx(BASIC_LOCK_UI, abs=5)
    params = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split()
            params[name] = float(value)
    assert params["data_start_s"] == model_params.START["data_start_s"]
    assert params["filter_r1_ohm"] == 1000
    assert "# at corner tt on commit 1da5f39." in lines


def test_fast_ring_takes_twice_as_long(model, tmp_path, monkeypatch):
    monkeypatch.setitem(model_params.START, "frequency_offset", 0.002)
    _, lock_ui = model_params.build(CASE, SOURCE, "tt", "1da5f39", tmp_path)
    assert lock_ui == pytest.approx(2 * BASIC_LOCK_UI, abs=5)


def test_start_that_never_locks_is_refused(model, tmp_path, monkeypatch):
    monkeypatch.setitem(model_params.START, "frequency_offset", -0.012)
    with pytest.raises(NotLocked):
        model_params.build(CASE, SOURCE, "tt", "1da5f39", tmp_path)


def test_late_lock_is_refused(model, tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "LATEST_LOCK_UI", 10)
    with pytest.raises(MeasurementError, match="later than 10 UI"):
        model_params.build(CASE, SOURCE, "tt", "1da5f39", tmp_path)


def test_missing_curve_is_refused(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("pump_down_c_1")]
    broken = tmp_path / "broken.par"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="pump_down_c_1"):
        model_params.build(broken, SOURCE, "tt", "1da5f39", tmp_path)


def test_garbled_file_is_refused(tmp_path):
    broken = tmp_path / "broken.par"
    broken.write_text(CASE.read_text().replace("filter_r1_ohm          1000", "filter_r1_ohm one"))
    with pytest.raises(MeasurementError, match="not a number"):
        model_params.build(broken, SOURCE, "tt", "1da5f39", tmp_path)


def test_commit_must_be_a_hash(tmp_path):
    with pytest.raises(MeasurementError, match="commit"):
        model_params.build(CASE, SOURCE, "tt", "latest", tmp_path)
