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
