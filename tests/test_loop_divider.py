# ----------------------------------------------------------------------
# test_loop_divider.py  loop bench divider counts on synthetic clocks
# ----------------------------------------------------------------------
import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
from measure import MeasurementError  # noqa: E402

VDD = 1.2
CORNER = SimpleNamespace(vdd=VDD)
TIME = np.arange(0, 490e-9, 10e-12)
RING = 1e9
START = 110e-9


def clock_wave(ratio):
    """Ring clock on ckp and ckn and clk_q at the ring rate over ratio, CMOS levels."""
    phase = RING * TIME - 0.3
    ring = 0.15 * np.sin(2 * np.pi * phase)
    divided = np.where((np.floor((phase - 0.25) / ratio * 2) % 2) == 0, VDD, 0.0)
    return {"time": TIME, "ckp": VDD - 0.15 + ring, "ckn": VDD - 0.15 - ring, "clk_q": divided}


def div64_rises(ratio, start=20.4e-9):
    return np.arange(start, TIME[-1], ratio / RING)


def test_clean_dividers_count_nothing():
    assert loop.divider_errors(CORNER, clock_wave(4), div64_rises(64), START) == (0, 0)


def test_divide_by_two_is_counted_in_both():
    quarter, div64 = loop.divider_errors(CORNER, clock_wave(2), div64_rises(32), START)
    assert quarter == pytest.approx(190, abs=1)
    assert div64 == pytest.approx(11, abs=1)


def test_stopped_div64_counts_every_period_missing():
    quarter, div64 = loop.divider_errors(CORNER, clock_wave(4), np.array([]), START)
    assert quarter == 0
    assert div64 == (TIME[-1] - START) * RING // 64 - 1


def test_window_too_short_for_div64_is_not_judged():
    # 150 ring periods hold one due div64_out period, fewer than DIV64_LEAST
    quarter, div64 = loop.divider_errors(CORNER, clock_wave(4), div64_rises(64), TIME[-1] - 150e-9)
    assert quarter == 0
    assert div64 is None
    quarter, div64 = loop.divider_errors(CORNER, clock_wave(4), div64_rises(64), TIME[-1] - 100e-9)
    assert div64 is None


def test_garbled_div64_edges_fail():
    with pytest.raises(MeasurementError):
        loop.divider_errors(CORNER, clock_wave(4), div64_rises(64)[::-1], START)
