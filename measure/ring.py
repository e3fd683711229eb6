# ----------------------------------------------------------------------
# ring.py  ring frequency and supply response on its stage nodes
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError
from .edges import crossings
from .response import phase_advance
from .waveform import check_time

RUNNING_SHARE = 0.25        # least node swing, peak to peak, over the replica's swing
LEAST_PERIODS = 3


class NotRunning(MeasurementError):
    """A ring that does not cross in ring order at the replica's swing."""


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------
def _waveforms(time, stages, reference):
    time = np.asarray(time, dtype=float)
    check_time(time, "ring waveform")
    if len(stages) < 2:
        raise MeasurementError(f"a ring of {len(stages)} stages cannot be judged")
    nodes = []
    for index, stage in enumerate(stages, 1):
        if len(stage) != 2:
            raise MeasurementError(f"stage {index} is not a pair of nodes")
        for side, values in zip("pn", stage):
            values = np.asarray(values, dtype=float)
            if values.shape != time.shape:
                raise MeasurementError(f"r{index}{side} has {values.size} points against {time.size} time points")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"r{index}{side} holds a value that is not finite")
            nodes.append(values)
    reference = np.broadcast_to(np.asarray(reference, dtype=float), time.shape)
    if not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise MeasurementError("the swing reference is not a positive voltage throughout")
    return time, nodes, reference


def ring_events(time, stages, start, stop):
    """Differential crossings of every stage in a window, in time order.

    Returns the times and, for each, its place in the ring's cycle: stage
    k (from 0) rising is k and falling is k plus the stage count.
    """
    times, places = [], []
    count = len(stages)
    for index, (positive, negative) in enumerate(stages):
        difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
        for offset, direction in ((0, "rise"), (count, "fall")):
            edges = crossings(time, difference, 0.0, direction)
            edges = edges[(edges >= start) & (edges <= stop)]
            times.append(edges)
            places.append(np.full(edges.size, index + offset))
    times, places = np.concatenate(times), np.concatenate(places)
    order = np.argsort(times, kind="stable")
    return times[order], places[order]


# ----------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------
def running_frequency(time, stages, reference, start, stop, share=RUNNING_SHARE, least=LEAST_PERIODS):
    """Ring frequency over a window in which it runs, period by period.

    stages holds the (positive, negative) node waveforms in ring order,
    non-inverting stages crossed once at the last, so the differential
    crossings go r1 rise to rN rise, then r1 fall to rN fall. A period runs
    from one rising crossing of the first stage to the next. Every
    crossing in the window must come in ring order, and every node must
    swing at least share of the reference (its mean over the period) peak
    to peak in every period, or NotRunning is raised.
    """
    if not stop > start:
        raise MeasurementError("the window is empty")
    time, nodes, reference = _waveforms(time, stages, reference)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    cycle = 2 * len(stages)

    # ring order
    times, places = ring_events(time, stages, start, stop)
    if times.size < cycle:
        raise NotRunning(f"only {times.size} stage crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    wrong = np.nonzero(places[1:] != (places[:-1] + 1) % cycle)[0]
    if wrong.size:
        at = int(wrong[0]) + 1
        raise NotRunning(f"stage crossings out of ring order at {times[at] * 1e9:.3f} ns "
                         f"(place {places[at]} after {places[at - 1]})")
    rises = times[places == 0]
    if rises.size < least + 1:
        raise NotRunning(f"only {max(rises.size - 1, 0)} whole periods between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns, need {least}")

    # swing in every period
    shares = np.empty((rises.size - 1, len(nodes)))
    for period, (first, second) in enumerate(zip(rises[:-1], rises[1:])):
        inside = (time >= first) & (time <= second)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"the period from {first * 1e9:.3f} ns holds fewer than two samples")
        level = float(np.mean(reference[inside]))
        shares[period] = [np.ptp(node[inside]) / level for node in nodes]
    low = np.unravel_index(int(np.argmin(shares)), shares.shape)
    if shares[low] < share:
        stage, side = divmod(int(low[1]), 2)
        raise NotRunning(f"r{stage + 1}{'pn'[side]} swings {shares[low]:.3f} of the reference in the period "
                         f"from {rises[low[0]] * 1e9:.3f} ns, under {share}")
    return {"frequency": float((rises.size - 1) / (rises[-1] - rises[0])), "periods": int(rises.size - 1),
            "rises": rises, "least_share": float(shares[low])}


# ----------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------
def supply_step(reference, disturbed, step, span=10e-9, stretch=2e-9, alike=1e-12):
    """Extra ring phase after a supply step and the fastest stretch that follows.

    reference and disturbed are the ring's crossing times from a run
    without and a run with the step at time step, alike up to it. The
    phase is the largest advance of a crossing within span after the
    step; the stretch rate is the largest change of advance over about
    stretch, as a percentage of the time it took, inside the same span.
    """
    times, advance = phase_advance(reference, disturbed)
    if times[0] >= step or times[-1] < step + span:
        raise MeasurementError(f"the crossings from {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns do not "
                               f"cover the step at {step * 1e9:.3f} ns and the {span * 1e9:.0f} ns after it")
    before = np.abs(advance[times < step])
    if before.max() > alike:
        raise MeasurementError(f"the runs differ by {before.max() * 1e12:.3f} ps before the step")
    after = (times >= step) & (times <= step + span)
    phase = float(np.max(np.abs(advance[after])))

    gap = int(round(stretch / np.median(np.diff(times))))
    if gap < 1:
        raise MeasurementError("the crossings are further apart than the stretch")
    peak = 0.0
    for index in np.nonzero(after)[0]:
        end = index + gap
        if end >= times.size or times[end] > step + span:
            break
        rate = abs(advance[end] - advance[index]) / (times[end] - times[index]) * 100
        peak = max(peak, rate)
    return {"phase": phase, "peak_pct": float(peak)}
