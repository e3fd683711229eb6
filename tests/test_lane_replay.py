# ----------------------------------------------------------------------
# test_lane_replay.py  lane_test replayed on synthetic clk_q and data_q
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane_replay  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.prbs import prbs7  # noqa: E402

VDD = 1.2
PERIOD = 4e-9
EDGE = 50e-12
LAUNCH = 0.16e-9
STOP = 490e-9
STEP = 5e-12
FS = 1e-15

CASE_FLIPS = (50, 95, 100, 108)     # quarter-rate bits captured at 204, 384, 404 and 436 ns
CASE_COUNT = 3                      # the first comes while chk_en is low

# rst_n rises at 5.025 ns and reaches the divider through two clk_q edges
# (8.025 and 12.025 ns); it counts from 16.025 ns and its top bit rises
# on the eighth edge, then every 16 clk_q periods
DIV64_FIRST = 44.025e-9
DIV64_SPACING = 16 * PERIOD
DIV64_RISES = 7


def clock_wave(time, missing=(), delay=0.0, periods=None):
    """clk_q from 0 V, rising at delay + k PERIOD, without the periods listed in missing."""
    points = [(0.0, 0.0)]
    for index in range(int(STOP / PERIOD) + 1 if periods is None else periods):
        if index in missing:
            continue
        start = delay + index * PERIOD
        points += [(start, 0.0), (start + EDGE, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + EDGE, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level)


def data_wave(time, flips=()):
    """Every fourth bit of PRBS7 from 0 V, each launched LAUNCH after a falling edge of clk_q."""
    bits = prbs7(4 * int(STOP / PERIOD))[::4].copy()
    bits[list(flips)] ^= 1
    points, level = [(0.0, 0.0)], 0.0
    for index, bit in enumerate(bits):
        launch = index * PERIOD + PERIOD / 2 + EDGE / 2 + LAUNCH
        new = VDD if bit else 0.0
        if new != level:
            points += [(launch, level), (launch + EDGE, new)]
            level = new
    at, level = zip(*points)
    return np.interp(time, at, level)


def wave(flips=(), missing=(), delay=0.0, stop=STOP):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, clock_wave(time, missing, delay), data_wave(time, flips)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane_replay")
    lane_replay.build(folder)
    return folder


def replay(folder, time, clk_q, data_q):
    return lane_replay.replay(folder, time, clk_q, data_q, VDD, lane_replay.Schedule())


# ----------------------------------------------------------------------
# Error count
# ----------------------------------------------------------------------
def test_clean_stream_counts_nothing(bench):
    assert replay(bench, *wave())["count"] == 0


def test_case_flips_count_three(bench):
    assert replay(bench, *wave(CASE_FLIPS))["count"] == CASE_COUNT


def test_flip_before_chk_en_is_not_counted(bench):
    assert replay(bench, *wave(flips=(50,)))["count"] == 0


def test_one_flip_counts_one(bench):
    assert replay(bench, *wave(flips=(95,)))["count"] == 1


def test_five_flips_scan_most_significant_bit_first(bench):
    # 00000101 read in reverse would be 160
    assert replay(bench, *wave(flips=(95, 100, 104, 108, 112)))["count"] == 5


def test_same_femtosecond_follows_file_order(bench):
    schedule = lane_replay.Schedule()
    pin_events = lane_replay.events(*wave(CASE_FLIPS), VDD, schedule)
    first_clock = next(at for at, name, level in pin_events if name == "scan_clk" and level == 1)
    moved = [event for event in pin_events if event[1:] != ("scan_en", 1)]
    place = moved.index((first_clock, "scan_clk", 1))

    # scan_clk first loads the counter, scan_en first shifts out zeros
    counts = []
    for order in (place + 1, place):
        path = bench / "ordered.txt"
        ordered = moved[:order] + [(first_clock, "scan_en", 1)] + moved[order:]
        lane_replay.write_events(path, ordered)
        counts.append(lane_replay.parse(lane_replay.run(bench, path), schedule, ordered)["count"])
    assert counts == [CASE_COUNT, 0]


# ----------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------
def test_div64_rises_every_16_clk_q_periods(bench):
    rises = replay(bench, *wave())["div64_rises"]
    expected = DIV64_FIRST + DIV64_SPACING * np.arange(DIV64_RISES)
    assert rises == pytest.approx(expected, abs=2 * FS)


def test_div64_keeps_femtoseconds(bench):
    rises = replay(bench, *wave(delay=0.3e-12))["div64_rises"]
    expected = DIV64_FIRST + 0.3e-12 + DIV64_SPACING * np.arange(DIV64_RISES)
    assert rises == pytest.approx(expected, abs=2 * FS)


def test_missing_clk_q_period_stretches_div64(bench):
    result = replay(bench, *wave(missing=(60,)))
    spacing = np.diff(result["div64_rises"]) / PERIOD
    assert spacing == pytest.approx([16, 16, 16, 17, 16, 16], abs=1e-6)
    assert result["count"] == 0


def test_swapped_outputs_are_not_clean(bench):
    time, clk_q, data_q = wave()
    result = replay(bench, time, data_q, clk_q)
    rises = result["div64_rises"]
    assert result["count"] != 0
    assert not (rises.size == DIV64_RISES and np.allclose(np.diff(rises), DIV64_SPACING, atol=1e-12))


# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------
def pin_times(pin_events, pin, level):
    return [at for at, name, value in pin_events if name == pin and value == level]


def test_events_start_with_every_pin_at_time_0():
    time, clk_q, data_q = wave()
    pin_events = lane_replay.events(time, VDD - clk_q, data_q, VDD, lane_replay.Schedule())
    assert pin_events[:6] == [(0, "rst_n", 0), (0, "chk_en", 0), (0, "scan_en", 0), (0, "scan_clk", 0),
                              (0, "clk_q", 1), (0, "data_q", 0)]


def test_events_are_in_time_order():
    pin_events = lane_replay.events(*wave(CASE_FLIPS), VDD, lane_replay.Schedule())
    times = [at for at, _, _ in pin_events]
    assert times == sorted(times)
    assert all(isinstance(at, int) and level in (0, 1) for at, _, level in pin_events)


def test_control_edges_at_the_middle_of_their_ramps():
    pin_events = lane_replay.events(*wave(), VDD, lane_replay.Schedule())
    assert pin_times(pin_events, "rst_n", 1) == [5_025_000]
    assert pin_times(pin_events, "chk_en", 1) == [330_025_000]
    assert pin_times(pin_events, "chk_en", 0) == [0, 460_025_000]
    assert pin_times(pin_events, "scan_en", 1) == [472_525_000]
    assert pin_times(pin_events, "scan_en", 0) == [0, 487_525_000]
    assert pin_times(pin_events, "scan_clk", 1) == [472_025_000 + 2_000_000 * bit for bit in range(8)]
    assert pin_times(pin_events, "scan_clk", 0) == [0] + [473_025_000 + 2_000_000 * bit for bit in range(8)]


def test_output_edges_at_vdd_half():
    pin_events = lane_replay.events(*wave(), VDD, lane_replay.Schedule())
    assert pin_times(pin_events, "clk_q", 1) == [25_000 + 4_000_000 * index for index in range(123)]
    assert pin_times(pin_events, "clk_q", 0) == [0] + [2_025_000 + 4_000_000 * index for index in range(122)]
    data = [at for at, name, _ in pin_events if name == "data_q"][1:]
    assert data[0] == 2_210_000
    assert all(at % 4_000_000 == 2_210_000 for at in data)


def test_replay_writes_the_events_file(bench):
    time, clk_q, data_q = wave()
    replay(bench, time, clk_q, data_q)
    lines = (bench / lane_replay.EVENTS).read_text().splitlines()
    pin_events = lane_replay.events(time, clk_q, data_q, VDD, lane_replay.Schedule())
    assert lines == [f"{at} {name} {level}" for at, name, level in pin_events]
    assert lines[6] == "25000 clk_q 1"


# ----------------------------------------------------------------------
# Refused waveforms
# ----------------------------------------------------------------------
def test_unequal_lengths_fail():
    time, clk_q, data_q = wave()
    with pytest.raises(MeasurementError, match="points"):
        lane_replay.events(time, clk_q, data_q[:-1], VDD, lane_replay.Schedule())


def test_reversed_time_fails():
    time, clk_q, data_q = wave()
    with pytest.raises(MeasurementError, match="does not rise"):
        lane_replay.events(time[::-1], clk_q, data_q, VDD, lane_replay.Schedule())


def test_late_start_fails():
    time, clk_q, data_q = wave()
    with pytest.raises(MeasurementError, match="not at 0"):
        lane_replay.events(time + 1e-9, clk_q, data_q, VDD, lane_replay.Schedule())


def test_non_finite_level_fails():
    time, clk_q, data_q = wave()
    data_q[1000] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        lane_replay.events(time, clk_q, data_q, VDD, lane_replay.Schedule())


def test_fifteen_clk_q_rises_fail_and_sixteen_pass():
    time, _, data_q = wave()
    with pytest.raises(MeasurementError, match="15 rising edges of clk_q"):
        lane_replay.events(time, clock_wave(time, periods=15), data_q, VDD, lane_replay.Schedule())
    pin_events = lane_replay.events(time, clock_wave(time, periods=16), data_q, VDD, lane_replay.Schedule())
    assert len(pin_times(pin_events, "clk_q", 1)) == 16


def test_truncated_waveform_fails():
    with pytest.raises(MeasurementError, match="after the waveform"):
        lane_replay.events(*wave(stop=480e-9), VDD, lane_replay.Schedule())
    lane_replay.events(*wave(stop=488e-9), VDD, lane_replay.Schedule())


@pytest.mark.parametrize("level", [VDD / 2, 0.5])
def test_clk_q_near_vdd_half_at_time_0_fails(level):
    time, clk_q, data_q = wave()
    clk_q[0] = level
    with pytest.raises(MeasurementError, match="clk_q is .* at time 0"):
        lane_replay.events(time, clk_q, data_q, VDD, lane_replay.Schedule())


def test_data_q_at_vdd_half_at_time_0_fails():
    time, clk_q, data_q = wave()
    data_q[0] = VDD / 2
    with pytest.raises(MeasurementError, match="data_q is .* at time 0"):
        lane_replay.events(time, clk_q, data_q, VDD, lane_replay.Schedule())


def test_level_outside_the_band_at_time_0_passes():
    time, clk_q, data_q = wave()
    clk_q[0] = 0.45
    assert lane_replay.events(time, clk_q, data_q, VDD, lane_replay.Schedule())[4] == (0, "clk_q", 0)


# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------
def test_loop_schedule_is_valid():
    lane_replay.Schedule().validate(490e-9)


def test_scan_before_the_counter_freezes_fails():
    with pytest.raises(ValueError, match="freeze"):
        lane_replay.Schedule(check_stop=465e-9, scan_start=470e-9).validate(490e-9)


def test_scan_after_the_run_fails():
    with pytest.raises(ValueError, match="after the run"):
        lane_replay.Schedule().validate(480e-9)


def test_chk_en_before_reset_fails():
    with pytest.raises(ValueError, match="rst_n"):
        lane_replay.Schedule(reset_release=340e-9).validate(490e-9)


# ----------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------
FALLS = lane_replay.scan_falls(lane_replay.Schedule())
SCAN_EVENTS = [(0, "rst_n", 0)] * 99 + [(FALLS[-1], "scan_clk", 0)]


def scan_text(bits, end_count=100, end_time=FALLS[-1] + 1):
    lines = ["div64 0 0"] + [f"scan {at} {bit}" for at, bit in zip(FALLS, bits)]
    return "\n".join(lines + [f"end {end_time} {end_count}"]) + "\n"


def test_parse_reads_the_scan():
    result = lane_replay.parse(scan_text("00110101"), lane_replay.Schedule(), SCAN_EVENTS)
    assert result["count"] == 0x35
    assert result["div64_rises"].size == 0


def test_parse_refuses_an_unknown_bit():
    with pytest.raises(MeasurementError, match="unknown"):
        lane_replay.parse(scan_text("0011x101"), lane_replay.Schedule(), SCAN_EVENTS)


def test_parse_refuses_a_missing_bit():
    with pytest.raises(MeasurementError, match="7 falling edges"):
        lane_replay.parse(scan_text("0011010"), lane_replay.Schedule(), SCAN_EVENTS)


def test_parse_refuses_a_garbled_line():
    text = scan_text("00110101").replace("scan 477025000", "scan 477O25000")
    with pytest.raises(MeasurementError, match="unreadable"):
        lane_replay.parse(text, lane_replay.Schedule(), SCAN_EVENTS)


def test_parse_refuses_a_missing_end():
    text = "\n".join(scan_text("00110101").splitlines()[:-1])
    with pytest.raises(MeasurementError, match="end line"):
        lane_replay.parse(text, lane_replay.Schedule(), SCAN_EVENTS)


def test_parse_refuses_missing_events():
    with pytest.raises(MeasurementError, match="applied 99 of 100"):
        lane_replay.parse(scan_text("00110101", end_count=99), lane_replay.Schedule(), SCAN_EVENTS)


def test_parse_refuses_a_late_end():
    text = scan_text("00110101", end_time=(FALLS[-1] + 1) * 1000)
    with pytest.raises(MeasurementError, match="not 1 fs after"):
        lane_replay.parse(text, lane_replay.Schedule(), SCAN_EVENTS)


def test_parse_refuses_an_unknown_divider():
    text = scan_text("00110101").replace("div64 0 0", "div64 0 0\ndiv64 9000 x")
    with pytest.raises(MeasurementError, match="div64_out is x"):
        lane_replay.parse(text, lane_replay.Schedule(), SCAN_EVENTS)


# ----------------------------------------------------------------------
# Build and run failures
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text, reason", [
    ("0 rst_n 0\n0 chk_en 0\n", "no level at time 0"),
    ("0 rst_n 0\n0 chk_en 0\n0 scan_en 0\n0 scan_clk 0\n0 clk_q 0\n25000 clk_q 1\n", "no level at time 0"),
    ("0 rst_n 0\n0 chk_en 0\n0 scan_en 0\n0 scan_clk 0\n0 clk_q 0\n0 data_q 2\n", "level 2"),
    ("0 rst_n 0\n0 chk_en 0\n0 scan_en 0\n0 scan_clk 0\n0 clk_q 0\n0 data 0\n", "unknown pin data"),
    ("0 rst_n 0\n0 chk_en 0\n0 scan_en 0\n0 scan_clk 0\n0 clk_q 0\n0 data_q 0\n9 clk_q 1\n8 clk_q 0\n",
     "back in time"),
    ("0 rst_n 0\n25000 clk_q\n", "not a time, a pin and a level"),
    ("", "no events"),
])
def test_run_refuses_a_bad_events_file(bench, text, reason):
    path = bench / "bad.txt"
    path.write_text(text)
    with pytest.raises(lane_replay.ReplayError, match=reason):
        lane_replay.run(bench, path)


def test_run_refuses_a_missing_events_file(bench):
    with pytest.raises(lane_replay.ReplayError, match="cannot open"):
        lane_replay.run(bench, bench / "none.txt")


def test_replay_without_a_build_fails(tmp_path):
    with pytest.raises(lane_replay.ReplayError, match="not built"):
        replay(tmp_path, *wave())


def test_build_refuses_a_broken_source(tmp_path, monkeypatch):
    broken = tmp_path / "lane_test.sv"
    broken.write_text("module lane_test (input logic clk_q\n")
    monkeypatch.setattr(lane_replay, "SOURCES", [broken, lane_replay.SOURCES[1]])
    with pytest.raises(lane_replay.ReplayError, match="iverilog exited"):
        lane_replay.build(tmp_path)
    assert "error" in (tmp_path / "iverilog.log").read_text().lower()


def test_build_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lane_replay.ReplayError, match="not installed"):
        lane_replay.build(tmp_path)
