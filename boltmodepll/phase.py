"""Phase error at the detector inputs."""

import numpy as np


class PhaseError(ValueError):
    pass


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise PhaseError(f"{name}: {edges.size} edges, need {least} or more")
    if not np.all(np.isfinite(edges)):
        raise PhaseError(f"{name}: an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise PhaseError(f"{name}: edge times do not increase")
    return edges


def error_series(ref_edges, fb_edges):
    """Pair each reference edge with its nearest feedback edge; return (t_ref, t_fb - t_ref).

    Positive error means the feedback lags and the oscillator must speed up.  Reference edges
    more than half a reference period beyond the first or last feedback edge have no partner
    and are dropped; an unpaired edge between them is a missing or extra feedback edge and
    raises.
    """
    ref = _edges("reference", ref_edges, 2)
    fb = _edges("feedback", fb_edges, 1)
    half = 0.5 * np.median(np.diff(ref))

    # keep reference edges inside the feedback record
    inside = (ref >= fb[0] - half) & (ref <= fb[-1] + half)
    ref = ref[inside]
    if ref.size == 0:
        raise PhaseError("no reference edge lies within the feedback record")

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    error = fb[nearest] - ref

    # a gap in the middle is a slip
    lost = np.nonzero(np.abs(error) > half)[0]
    if lost.size:
        raise PhaseError(f"reference edge at {ref[lost[0]] * 1e9:.3f} ns has no feedback edge "
                         f"within half a reference period")
    if np.any(np.diff(nearest) == 0):
        index = np.nonzero(np.diff(nearest) == 0)[0][0]
        raise PhaseError(f"two reference edges at {ref[index] * 1e9:.3f} ns share one feedback edge")
    return ref, error


def _settled_since(t, error, tolerance, hold):
    """Time after which |error| stays within tolerance to the end, or None if the last point is outside."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or t.size < 2:
        raise PhaseError("time and error must be equal series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise PhaseError("a time or error is not finite")
    if np.any(np.diff(t) <= 0):
        raise PhaseError("times do not increase")
    if tolerance <= 0 or hold < 0:
        raise PhaseError("tolerance must be positive and hold not negative")

    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return t[0]
    if outside[-1] == t.size - 1:
        return None
    return t[outside[-1] + 1]


def settle_time(t, error, tolerance=10e-12, hold=300e-9):
    """Time after which |error| stays within tolerance to the end of the record.

    Raises when the last point is outside the tolerance or when the error has stayed inside
    for less than hold before the end.
    """
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    start = _settled_since(t, error, tolerance, hold)
    if start is None:
        raise PhaseError(f"error {error[-1] * 1e12:.1f} ps at the end is outside "
                         f"{tolerance * 1e12:.1f} ps: never settled")

    held = t[-1] - start
    if held < hold:
        raise PhaseError(f"settled at {start * 1e9:.1f} ns but held only {held * 1e9:.1f} ns "
                         f"of the {hold * 1e9:.1f} ns needed")
    return start


def has_settled(t, error, tolerance=10e-12, hold=300e-9):
    """True once |error| has stayed within tolerance for hold or longer up to the end of the record."""
    t = np.asarray(t, dtype=float)
    start = _settled_since(t, error, tolerance, hold)
    return start is not None and t[-1] - start >= hold


def count_per_cycle(ref_edges, osc_edges):
    """Oscillator rising edges counted in each reference period [ref_i, ref_i+1)."""
    ref = _edges("reference", ref_edges, 2)
    osc = _edges("oscillator", osc_edges, 2)
    if osc[0] > ref[0] or osc[-1] < ref[-1]:
        raise PhaseError("the oscillator record does not span the reference edges")
    return np.diff(np.searchsorted(osc, ref, side="left"))
