# ----------------------------------------------------------------------
# test_cosim.py  co-simulated lane_test and its scan reader
# ----------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

VDD = 1.2
CASE = ROOT / "tests" / "cases" / "cosim_scan.sp"


def scan_wave(value, rises=8, period=2e-9, start=4e-9, unknown_bit=None):
    """scan_clk and scan_out of a scan of value, most significant bit first."""
    time = np.arange(0.0, start + (rises + 2) * period, 5e-12)
    clock = np.zeros_like(time)
    data = np.zeros_like(time)
    for index in range(rises):
        edge = start + index * period
        clock[(time >= edge) & (time < edge + period / 2)] = VDD
        level = VDD * (value >> (7 - index) & 1) if index < 8 else 0.0
        if index == unknown_bit:
            level = VDD / 2
        data[time >= edge + 10e-12] = level
    return time, clock, data


# ----------------------------------------------------------------------
# Scan reader
# ----------------------------------------------------------------------
def test_reader_known_value():
    assert cosim.read_scan(*scan_wave(0x35), VDD) == 0x35


def test_reader_bit_order():
    assert cosim.read_scan(*scan_wave(0x01), VDD) == 1
    assert cosim.read_scan(*scan_wave(0x80), VDD) == 128


def test_reader_refuses_a_missing_edge():
    with pytest.raises(MeasurementError, match="7 rising edges"):
        cosim.read_scan(*scan_wave(0x35, rises=7), VDD)


def test_reader_refuses_an_extra_edge():
    with pytest.raises(MeasurementError, match="9 rising edges"):
        cosim.read_scan(*scan_wave(0x35, rises=9), VDD)


def test_reader_refuses_an_unknown_bit():
    with pytest.raises(MeasurementError, match="unknown"):
        cosim.read_scan(*scan_wave(0x35, unknown_bit=3), VDD)


def test_reader_refuses_a_truncated_scan():
    time, clock, data = scan_wave(0x35)
    keep = time < 4e-9 + 7.2 * 2e-9
    with pytest.raises(MeasurementError, match="does not fall"):
        cosim.read_scan(time[keep], clock[keep], data[keep], VDD)


def test_reader_refuses_reversed_time():
    time, clock, data = scan_wave(0x35)
    with pytest.raises(MeasurementError, match="does not rise"):
        cosim.read_scan(time[::-1], clock, data, VDD)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        cosim.read_scan_file(tmp_path / "lane.txt", VDD)


# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------
def test_loop_schedule_is_valid():
    cosim.Schedule().validate(490e-9)


def test_scan_before_the_counter_freezes_fails():
    with pytest.raises(ValueError, match="freeze"):
        cosim.Schedule(check_stop=465e-9, scan_start=470e-9).validate(490e-9)


def test_scan_after_the_run_fails():
    with pytest.raises(ValueError, match="after the run"):
        cosim.Schedule().validate(480e-9)


def test_chk_en_before_reset_fails():
    with pytest.raises(ValueError, match="rst_n"):
        cosim.Schedule(reset_release=340e-9).validate(490e-9)


# ----------------------------------------------------------------------
# Co-simulation in ngspice
# ----------------------------------------------------------------------
def test_case_deck_is_current():
    assert CASE.read_text() == cosim.case_deck(), "regenerate with python3 benches/cosim.py --case"


def test_scan_count_in_ngspice(tmp_path):
    cosim.build(tmp_path)
    shutil.copy(CASE, tmp_path)
    result = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    wave = tmp_path / "cosim_scan.txt"
    assert cosim.read_scan_file(wave, VDD) == cosim.CASE_COUNT

    divider = read_wrdata(wave, list(cosim.SAVED))
    rises = crossings(divider["time"], divider["div64_out"], VDD / 2, "rise")
    assert rises.size >= 6
    assert np.diff(rises) == pytest.approx(64e-9, abs=0.1e-9)


def test_build_refuses_a_broken_source(tmp_path, monkeypatch):
    broken = tmp_path / "lane_test.sv"
    broken.write_text("module lane_test (input logic clk_q\n")
    monkeypatch.setattr(cosim, "SOURCES", [broken, cosim.SOURCES[1]])
    with pytest.raises(cosim.CosimError, match="iverilog exited"):
        cosim.build(tmp_path)
