# ----------------------------------------------------------------------
# test_ring.py  ring frequency and supply response on synthetic rings
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from measure.ring import NotRunning, running_frequency, supply_step

STEP = 5e-12
TIME = np.arange(0, 40e-9, STEP)
VDD = 1.2
REFERENCE = 0.4             # vdd - vref
START, STOP = 10e-9, 38e-9


def stage(lag, frequency=1e9, swing=0.15, decay=None):
    """One differential stage whose rising crossing comes lag periods after r1's."""
    amplitude = np.full(TIME.size, swing / 2)
    if decay is not None:
        amplitude = amplitude * np.exp(-TIME / decay)
    wave = amplitude * np.sin(2 * np.pi * (frequency * TIME - lag))
    middle = VDD - REFERENCE / 2
    return middle + wave, middle - wave


def ring(frequency=1e9, swings=(0.15, 0.15, 0.15, 0.15), lags=(0, 1, 2, 3), step=1 / 8, **options):
    return [stage(lag * step, frequency, swing, **options) for lag, swing in zip(lags, swings)]


# ----------------------------------------------------------------------
# Running rings
# ----------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [0.23e9, 1e9, 1.6e9])
def test_known_frequency(frequency):
    result = running_frequency(TIME, ring(frequency), REFERENCE, START, STOP)
    assert result["frequency"] == pytest.approx(frequency, rel=1e-4)
    assert result["least_share"] == pytest.approx(0.375, rel=0.01)
    assert (STOP - START) * frequency - 2 < result["periods"] <= (STOP - START) * frequency


def test_reference_waveform_and_share_boundary():
    reference = np.full(TIME.size, REFERENCE)
    assert running_frequency(TIME, ring(swings=[0.105] * 4), reference, START, STOP)["least_share"] > 0.25
    with pytest.raises(NotRunning, match="swings"):
        running_frequency(TIME, ring(swings=[0.095] * 4), reference, START, STOP)
    # the same swing against half the reference runs
    assert running_frequency(TIME, ring(swings=[0.095] * 4), reference / 2, START, STOP)["least_share"] > 0.45


@pytest.mark.parametrize("swings, least", [((0.15, 0.12, 0.16, 0.15), 0.30), ((0.15, 0.16, 0.12, 0.15), 0.30),
                                           ((0.11, 0.15, 0.15, 0.15), 0.275), ((0.15, 0.15, 0.15, 0.11), 0.275)])
def test_unequal_stages_give_the_least(swings, least):
    result = running_frequency(TIME, ring(swings=swings), REFERENCE, START, STOP)
    assert result["least_share"] == pytest.approx(least, rel=0.01)


def test_unequal_sides_give_the_least():
    stages = ring()
    positive, negative = stages[2]
    middle = VDD - REFERENCE / 2
    for shrunk in ((middle + 0.8 * (positive - middle), negative), (positive, middle + 0.8 * (negative - middle))):
        stages[2] = shrunk
        result = running_frequency(TIME, stages, REFERENCE, START, STOP)
        assert result["least_share"] == pytest.approx(0.3, rel=0.01)


# ----------------------------------------------------------------------
# Rings that do not run
# ----------------------------------------------------------------------
def test_stages_out_of_order():
    with pytest.raises(NotRunning, match="order"):
        running_frequency(TIME, ring(lags=(0, 2, 1, 3)), REFERENCE, START, STOP)
    # reversed direction of travel
    with pytest.raises(NotRunning, match="order"):
        running_frequency(TIME, ring(lags=(0, 3, 2, 1)), REFERENCE, START, STOP)


def test_stage_that_stops():
    stages = ring()
    positive, negative = stages[2]
    still = TIME >= 20e-9
    stages[2] = (np.where(still, VDD - 0.1, positive), np.where(still, VDD - 0.3, negative))
    with pytest.raises(NotRunning, match="order"):
        running_frequency(TIME, stages, REFERENCE, START, STOP)
    assert running_frequency(TIME, stages, REFERENCE, START, 19e-9)["frequency"] == pytest.approx(1e9, rel=1e-4)


def test_stage_stopped_throughout():
    stages = ring()
    stages[3] = (np.full(TIME.size, VDD - 0.1), np.full(TIME.size, VDD - 0.3))
    with pytest.raises(NotRunning):
        running_frequency(TIME, stages, REFERENCE, START, STOP)


def test_ring_that_decays_below_the_share():
    # 0.375 of the reference at 0 ns, 0.25 at 20.3 ns
    stages = ring(decay=50e-9)
    with pytest.raises(NotRunning, match="swings"):
        running_frequency(TIME, stages, REFERENCE, START, STOP)
    assert running_frequency(TIME, stages, REFERENCE, START, 19e-9)["least_share"] > 0.25


def test_still_ring_gives_no_periods():
    stages = [(np.full(TIME.size, VDD - 0.2), np.full(TIME.size, VDD - 0.2))] * 4
    with pytest.raises(NotRunning, match="crossings"):
        running_frequency(TIME, stages, REFERENCE, START, STOP)


def test_residue_at_three_times_the_rate():
    # the third mode of four stages moves 3/8 of its period a stage
    with pytest.raises(NotRunning, match="order"):
        running_frequency(TIME, ring(3.3e9, swings=[0.003] * 4, step=3 / 8), REFERENCE, START, STOP)
    with pytest.raises(NotRunning, match="order"):
        running_frequency(TIME, ring(3.3e9, step=3 / 8), REFERENCE, START, STOP)
    # residue in ring order still swings far too little
    with pytest.raises(NotRunning, match="swings"):
        running_frequency(TIME, ring(3.3e9, swings=[0.003] * 4), REFERENCE, START, STOP)


def test_too_few_periods():
    with pytest.raises(NotRunning, match="periods"):
        running_frequency(TIME, ring(0.1e9), REFERENCE, START, STOP)


# ----------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------
def test_garbled_and_missing_input_fail():
    stages = ring()
    with pytest.raises(MeasurementError):
        running_frequency(TIME[::-1], stages, REFERENCE, START, STOP)
    with pytest.raises(MeasurementError):
        running_frequency(TIME[:-1], stages, REFERENCE, START, STOP)
    spoiled = [list(pair) for pair in stages]
    spoiled[1][0] = spoiled[1][0].copy()
    spoiled[1][0][3000] = np.nan
    with pytest.raises(MeasurementError):
        running_frequency(TIME, spoiled, REFERENCE, START, STOP)
    with pytest.raises(MeasurementError):
        running_frequency(TIME, stages[:1], REFERENCE, START, STOP)
    with pytest.raises(MeasurementError):
        running_frequency(TIME, [pair[:1] for pair in stages], REFERENCE, START, STOP)
    with pytest.raises(MeasurementError):
        running_frequency(TIME, stages, -REFERENCE, START, STOP)
    with pytest.raises(MeasurementError):
        running_frequency(TIME, stages, REFERENCE, STOP, START)
    with pytest.raises(MeasurementError):
        running_frequency(TIME, stages, REFERENCE, START, 50e-9)
    with pytest.raises(MeasurementError):
        running_frequency([], [([], [])] * 4, REFERENCE, START, STOP)


def test_garbled_input_is_not_taken_as_a_stopped_ring():
    with pytest.raises(MeasurementError) as caught:
        running_frequency(TIME[::-1], ring(), REFERENCE, START, STOP)
    assert not isinstance(caught.value, NotRunning)


# ----------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------
CROSSINGS = 0.3e-9 + 0.5e-9 * np.arange(60)
TD = 10.3e-9                 # on a crossing, so the first stretch starts at the step


def advanced(size, tau=3e-9):
    """Crossings of a ring that gains size times (1 - exp(-t / tau)) after TD."""
    gain = np.where(CROSSINGS > TD, size * (1 - np.exp(-(CROSSINGS - TD) / tau)), 0.0)
    return CROSSINGS - gain


@pytest.mark.parametrize("size", [20e-12, -20e-12])
def test_step_phase_and_stretch_of_either_sign(size):
    result = supply_step(CROSSINGS, advanced(size), TD)
    assert result["phase"] == pytest.approx(20e-12 * (1 - np.exp(-10 / 3)), rel=0.01)
    assert result["peak_pct"] == pytest.approx(20e-12 * (1 - np.exp(-2 / 3)) / 2e-9 * 100, rel=0.03)


def test_step_reads_only_its_span():
    # a late gain of 1 ns after the 10 ns span is not seen
    late = advanced(20e-12) - np.where(CROSSINGS > TD + 11e-9, 50e-12, 0.0)
    assert supply_step(CROSSINGS, late, TD)["phase"] == pytest.approx(19.29e-12, rel=0.01)


def test_step_refuses_runs_that_differ_before_it_or_stop_short():
    early = advanced(20e-12) - np.where(CROSSINGS < 5e-9, 3e-12, 0.0)
    with pytest.raises(MeasurementError, match="before the step"):
        supply_step(CROSSINGS, early, TD)
    short = CROSSINGS[CROSSINGS < TD + 8e-9]
    with pytest.raises(MeasurementError, match="cover"):
        supply_step(CROSSINGS, advanced(20e-12)[:short.size], TD)
    with pytest.raises(MeasurementError):
        supply_step(CROSSINGS[::-1], advanced(20e-12), TD)
    with pytest.raises(MeasurementError):
        supply_step(CROSSINGS[:2], advanced(20e-12)[:2], TD)
