# ----------------------------------------------------------------------
# test_ring_clock.py  replay sources and placement of the ring's clock
# ----------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring_clock  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402

PERIOD = 0.979e-9
FIRST = 0.37e-9


def ring_wave(shape=np.sin):
    """Last stage of a ring at 1.021 GHz, rising differentially at FIRST + n PERIOD."""
    time = np.arange(0.0, 20e-9, 2e-12)
    angle = 2 * np.pi * (time - FIRST) / PERIOD
    common = 1.10 + 0.003 * np.cos(2 * angle)
    positive = common + 0.06 * shape(angle) + 0.006 * np.sin(3 * angle + 0.5)
    negative = common - 0.062 * shape(angle) - 0.005 * np.sin(3 * angle + 0.5)
    wave = {"time": time, "r4p": positive, "r4n": negative}
    return wave, crossings(time, positive - negative, 0.0, "rise")


def source_sum(text, time):
    """Node voltages of the series sine sources in a replay, each chain from ground up."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"v\S+ (\S+) (\S+) sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$", line)
        if not match:
            continue
        top, bottom, offset, amplitude, frequency, phase = match.groups()
        values[top] = (bottom, float(offset) + float(amplitude)
                       * np.sin(2 * np.pi * float(frequency) * time + np.radians(float(phase))))

    def node(name):
        if name == "0":
            return 0.0
        bottom, value = values[name]
        return value + node(bottom)

    return node("r4p"), node("r4n")


def test_last_stage_copies_whole_periods_from_a_rising_crossing():
    wave, rises = ring_wave()
    replay = ring_clock.last_stage(wave, rises)
    assert replay["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert replay["misfit"] < 1e-3
    positive, negative = replay["sides"]
    assert positive["terms"][0][0] == pytest.approx(0.06, abs=1e-4)
    assert negative["terms"][0][0] == pytest.approx(0.062, abs=1e-4)


@pytest.mark.parametrize("shift", [0.0, -213e-12, 0.4e-9])
def test_sources_rise_at_the_shift_and_reproduce_the_shape(shift):
    wave, rises = ring_wave()
    replay = ring_clock.last_stage(wave, rises)
    text = ring_clock.clock_path(replay, shift)
    assert text.splitlines()[-1] == "xclock r4p r4n ckp ckn vbn vdd 0 vco_buf"
    time = np.arange(0.0, 6e-9, 1e-12)
    positive, negative = source_sum(text, time)
    assert np.max(np.abs(positive - negative - ring_clock.replayed(replay, time, shift))) < 1e-5

    # the shape of the ring's own periods, stretched to exactly 1 GHz
    stretched = np.interp(rises[5] + (time - shift) % 1e-9 * PERIOD / 1e-9,
                          wave["time"], wave["r4p"] - wave["r4n"])
    assert np.max(np.abs(positive - negative - stretched)) < 1e-3
    edges = crossings(time, positive - negative, 0.0, "rise")
    assert np.allclose((edges - shift) / 1e-9, np.round((edges - shift) / 1e-9), atol=1e-3)


def test_last_stage_refuses_a_shape_the_harmonics_miss():
    wave, rises = ring_wave(shape=lambda angle: np.sign(np.sin(angle)))
    with pytest.raises(MeasurementError, match="harmonics miss"):
        ring_clock.last_stage(wave, rises)


def test_last_stage_needs_whole_periods():
    wave, rises = ring_wave()
    with pytest.raises(MeasurementError):
        ring_clock.last_stage(wave, rises[:ring_clock.PERIODS])


def test_path_delay_from_the_clock_at_the_pins():
    time = np.arange(0.0, 4e-9, 2e-12)
    clock = 0.13 * np.sin(2 * np.pi * (time - 0.2131e-9) / 1e-9)
    delay = ring_clock.path_delay({"time": time, "ckp": 1.0 + clock, "ckn": 1.0 - clock})
    assert delay == pytest.approx(213.1e-12, abs=0.2e-12)
    # an inverted clock path is half a period later, not early
    delay = ring_clock.path_delay({"time": time, "ckp": 1.0 - clock, "ckn": 1.0 + clock})
    assert delay == pytest.approx(713.1e-12, abs=0.2e-12)


def test_path_delay_refuses_a_dead_clock_path():
    time = np.arange(0.0, 4e-9, 2e-12)
    with pytest.raises(MeasurementError):
        ring_clock.path_delay({"time": time, "ckp": np.full_like(time, 1.0), "ckn": np.full_like(time, 0.9)})


def test_pin_clock_checks_the_placement():
    time = np.arange(0.0, 10e-9, 2e-12)
    for late, passes in ((2e-12, True), (9e-12, False)):
        clock = 0.13 * np.sin(2 * np.pi * (time - late) / 1e-9)
        wave = {"time": time, "ckp": 1.0 + clock, "ckn": 1.0 - clock}
        if passes:
            figures = ring_clock.pin_clock(wave, 1.5e-9, 9.9e-9)
            assert figures["swing"] == pytest.approx(0.52, rel=1e-3)
            assert figures["placement"] == pytest.approx(2e-12, abs=0.1e-12)
        else:
            with pytest.raises(MeasurementError):
                ring_clock.pin_clock(wave, 1.5e-9, 9.9e-9)
