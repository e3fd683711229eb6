# ----------------------------------------------------------------------
# response.py  ring phase response to one pump pulse
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError


def phase_advance(reference, disturbed):
    """Advance of each crossing of a disturbed run over the same crossing of a reference run.

    Both runs are identical up to the disturbance, so crossings pair by
    index. Positive means the disturbed ring runs ahead.
    """
    reference = np.asarray(reference, dtype=float)
    disturbed = np.asarray(disturbed, dtype=float)
    for name, edges in (("reference", reference), ("disturbed", disturbed)):
        if edges.size < 4:
            raise MeasurementError(f"only {edges.size} crossings in the {name} run")
        if np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"crossings of the {name} run are not in time order")
    count = min(reference.size, disturbed.size)
    advance = reference[:count] - disturbed[:count]
    if np.any(np.abs(advance) >= 0.5 * np.median(np.diff(reference[:count]))):
        raise MeasurementError("the runs moved apart by half a crossing interval; pairing is lost")
    return reference[:count], advance


def step_response(times, advance, start, settle_from, settle_to, least=0.2e-12):
    """Proportional phase step and its half-response time.

    The advance after settle_from is fitted with a straight line, whose
    slope is the integral path; its value at start is the proportional
    step. The half-response time is the first instant after start at which
    the advance reaches half of that step, interpolated between crossings.
    """
    times = np.asarray(times, dtype=float)
    advance = np.asarray(advance, dtype=float)
    if times.size != advance.size:
        raise MeasurementError("times and advances differ in length")
    before = advance[times < start]
    settled = (times >= settle_from) & (times <= settle_to)
    if before.size < 2 or np.count_nonzero(settled) < 4:
        raise MeasurementError("too few crossings before the pulse or in the settled window")
    if not times[0] < start < settle_from < settle_to <= times[-1]:
        raise MeasurementError("pulse and settled window are outside the run")
    slope, intercept = np.polyfit(times[settled], advance[settled], 1)
    step = slope * start + intercept
    if abs(step) < least:
        raise MeasurementError(f"no phase response: step {step * 1e12:.3f} ps")
    if np.max(np.abs(before)) > 0.1 * abs(step):
        raise MeasurementError("the runs differ before the pulse")
    relative = advance / step
    after = np.nonzero((times > start) & (relative >= 0.5))[0]
    if after.size == 0:
        raise MeasurementError("the advance never reaches half its step")
    index = int(after[0])
    t0, t1 = times[index - 1], times[index]
    r0, r1 = relative[index - 1], relative[index]
    half = t0 + (0.5 - r0) * (t1 - t0) / (r1 - r0) if r1 != r0 else t1
    return {"step": float(step), "slope": float(slope), "half_time": float(max(half, start))}


def pulse_answer(times, advance, start, settle_from, settle_to, band=0.1, drift=0.05):
    """Final step, give-back and settling time of a ring's phase answer to one rising pulse.

    The final step is the mean advance over the settled window, which must
    be positive (a rising control pulse speeds the ring) and must not move
    by more than drift of itself across that window. The give-back is the
    largest fall of the advance below its highest value so far, after
    start, as a share of the final step; an overshoot that falls back
    counts as well. The settling time runs from start to the instant from
    which the advance stays within band of the final step, interpolated
    between crossings.
    """
    times = np.asarray(times, dtype=float)
    advance = np.asarray(advance, dtype=float)
    if times.size != advance.size:
        raise MeasurementError("times and advances differ in length")
    if times.size < 8 or np.any(np.diff(times) <= 0):
        raise MeasurementError("too few crossings, or crossings out of time order")
    if not times[0] < start < settle_from < settle_to <= times[-1]:
        raise MeasurementError("pulse and settled window are outside the run")
    settled = (times >= settle_from) & (times <= settle_to)
    before = advance[times < start]
    if np.count_nonzero(settled) < 4 or before.size < 2:
        raise MeasurementError("too few crossings before the pulse or in the settled window")
    step = float(np.mean(advance[settled]))
    if step <= 0:
        raise MeasurementError(f"the ring's phase answers the rising pulse the wrong way ({step * 1e12:.3f} ps)")
    slope = np.polyfit(times[settled], advance[settled], 1)[0]
    moved = slope * (settle_to - settle_from)
    if abs(moved) > drift * step:
        raise MeasurementError(f"the phase still moves by {moved * 1e12:.3f} ps over the settled window "
                               f"of a {step * 1e12:.3f} ps step")
    if np.max(np.abs(before)) > band * step:
        raise MeasurementError("the runs differ before the pulse")
    after = times > start
    relative = advance[after] / step
    moments = times[after]
    giveback = float(np.max(np.maximum.accumulate(relative) - relative))
    outside = np.nonzero(np.abs(relative - 1) > band)[0]
    if outside.size == 0:
        settle = moments[0] - start
    else:
        last = int(outside[-1])
        if last + 1 >= relative.size:
            raise MeasurementError("the advance is outside its band at the end of the run")
        r0, r1 = relative[last], relative[last + 1]
        edge = 1 + band if r0 > 1 else 1 - band
        t0, t1 = moments[last], moments[last + 1]
        settle = t0 + (edge - r0) * (t1 - t0) / (r1 - r0) - start
    return {"step": step, "giveback": giveback, "settle": float(settle)}
