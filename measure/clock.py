# ----------------------------------------------------------------------
# clock.py  phase, lock time and jitter of a recovered clock
# ----------------------------------------------------------------------
import numpy as np

from . import MeasurementError

LOCK_BAND_UI = 0.15
FINAL_WINDOW_UI = 150
LATEST_LOCK_UI = 250
ERROR_FREE_UI = 50
DRIFT_BOUND_UI = 0.07


class NotLocked(MeasurementError):
    """The clock is still outside the lock band in the final window."""


def phase_ui(edges, ui, reference):
    """Unwrapped phase of each clock edge against an ideal clock of period ui.

    reference is the time of one ideal edge. Consecutive edges are assumed to
    move by less than half a UI, so slips show as whole-UI steps.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two clock edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("clock edges are not in rising time order")
    raw = (edges - reference) / ui
    wrapped = raw - np.round(raw)
    return np.unwrap(wrapped * 2 * np.pi) / (2 * np.pi)


def edge_index(edges, ui, reference):
    """Index of the ideal clock period that each edge belongs to."""
    edges = np.asarray(edges, dtype=float)
    return np.round((edges - reference) / ui - phase_ui(edges, ui, reference)).astype(int)


def last_period(edges, ui, reference, stop, guard=0.5):
    """Index of the last clock period whose edge must lie before stop.

    Period k's edge is due at reference + (k + phase) ui, with the phase of
    the last edge seen. Periods due within guard UI of stop are left out,
    so that a late last edge is not taken as missing, while a clock that
    stopped early leaves its later periods missing.
    """
    edges = np.asarray(edges, dtype=float)
    phase = phase_ui(edges, ui, reference)
    return int(np.floor((stop - reference) / ui - phase[-1] - guard))


def drift_ui(edges, ui, reference, window=FINAL_WINDOW_UI):
    """End-to-end movement of a straight-line fit of the phase over the last window edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < window:
        raise MeasurementError(f"only {edges.size} clock edges, need {window}")
    phase = phase_ui(edges, ui, reference)[-window:]
    span = (edges[-window:] - edges[-window]) / ui
    slope = np.polyfit(span, phase, 1)[0]
    return float(slope * (span[-1] - span[0]))


def lock(edges, ui, reference, release, band=LOCK_BAND_UI, window=FINAL_WINDOW_UI,
         latest=LATEST_LOCK_UI, margin=ERROR_FREE_UI, drift_bound=DRIFT_BOUND_UI):
    """Lock time after release, in UI, the final mean phase and the final drift.

    Lock is the first edge after which every edge stays within band of the
    mean phase of the last window UI. A clock whose fitted phase still moves
    by more than drift_bound over that window is not locked, since a band
    around its own mean would accept a slow frequency offset. The run must
    reach release + latest + margin + window, so that the final window never
    overlaps an allowed acquisition.
    """
    edges = np.asarray(edges, dtype=float)
    after = edges[edges >= release]
    if after.size < window + 1:
        raise MeasurementError(f"only {after.size} clock edges after release")
    span = (after[-1] - release) / ui
    if span < latest + margin + window - 1:
        raise MeasurementError(
            f"run covers {span:.0f} UI after release, needs {latest + margin + window}")
    phase = phase_ui(after, ui, reference)
    drift = drift_ui(after, ui, reference, window)
    if abs(drift) > drift_bound:
        raise NotLocked(f"the phase still drifts {drift:+.3f} UI over the last {window} UI")
    final = float(np.mean(phase[-window:]))
    outside = np.nonzero(np.abs(phase - final) > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= after.size - window:
        raise NotLocked("the clock leaves the lock band inside the final window")
    return {"lock_ui": (after[first] - release) / ui, "lock_time": float(after[first]),
            "final_phase_ui": final, "drift_ui": drift}


def jitter_pp(edges, ui, reference, window=FINAL_WINDOW_UI):
    """Peak-to-peak time interval error over the last window edges, in seconds."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < window:
        raise MeasurementError(f"only {edges.size} clock edges, need {window}")
    phase = phase_ui(edges, ui, reference)[-window:]
    span = (edges[-1] - edges[-window]) / ui
    if span > window + 1 or span < window - 2:
        raise MeasurementError(f"last {window} edges span {span:.1f} UI; the clock is not at the data rate")
    return float((phase.max() - phase.min()) * ui)


def window_jitter(edges, ui, reference, start, window=FINAL_WINDOW_UI, least=3):
    """Peak-to-peak time interval error of every window of edges that starts at or after start.

    The windows slide by one edge. The edges from start on must hold at
    least least disjoint windows, each spanning window UI. Returns the
    worst and median figures in seconds, the number of windows and the
    time of the worst window's first edge.
    """
    edges = np.asarray(edges, dtype=float)
    phase = phase_ui(edges, ui, reference)
    first = int(np.searchsorted(edges, start))
    count = edges.size - first - window + 1
    if edges.size - first < least * window:
        raise MeasurementError(f"only {edges.size - first} edges after {start:.4g} s, "
                               f"need {least} windows of {window}")
    figures = np.empty(count)
    for k in range(count):
        inside = slice(first + k, first + k + window)
        span = (edges[first + k + window - 1] - edges[first + k]) / ui
        if span > window + 1 or span < window - 2:
            raise MeasurementError(f"the window from {edges[first + k]:.4g} s spans {span:.1f} UI; "
                                   "the clock is not at the data rate")
        figures[k] = np.ptp(phase[inside]) * ui
    worst = int(np.argmax(figures))
    return {"worst": float(figures[worst]), "median": float(np.median(figures)), "windows": int(count),
            "worst_start": float(edges[first + worst])}


def release_state(edges, ui, data_start, release, periods=3):
    """Clock and data grid at release, in the frame of the release.

    Returns the first rising edge after release, the index of the data bit
    under way at release (bit k lies between transition centres
    data_start + k ui and data_start + (k + 1) ui), that bit's start, and
    the clock's rate offset from 1 / ui over its last periods before
    release.
    """
    edges = np.asarray(edges, dtype=float)
    after = edges[edges >= release]
    if after.size == 0:
        raise MeasurementError("no clock edge after release")
    before = edges[edges < release][-(periods + 1):]
    if before.size < periods + 1:
        raise MeasurementError(f"fewer than {periods} clock periods before release")
    bit = int(np.floor((release - data_start) / ui))
    if bit < 0:
        raise MeasurementError("the data starts after release")
    return {"clock_rise_s": float(after[0] - release), "bit_index": bit,
            "data_start_s": float(data_start + bit * ui - release),
            "frequency_offset": float(periods / (before[-1] - before[0]) * ui - 1)}


def lock_error_pct(model_ui, transistor_ui):
    """Difference of two lock times as a share of the transistor lock time."""
    if not (np.isfinite(model_ui) and np.isfinite(transistor_ui)) or model_ui < 0:
        raise MeasurementError(f"lock times {model_ui} and {transistor_ui} cannot be compared")
    if transistor_ui <= 0:
        raise MeasurementError("the transistor lock time is not positive")
    return float(abs(model_ui - transistor_ui) / transistor_ui * 100)
