"""Cycle counting of divider outputs."""

import numpy as np

from boltmodepll.waves import WaveformError, crossings


def cycle_counts(time, clock, clock_level, divided, divided_level, start=0.0):
    """Input cycles (rising clock crossings) between consecutive rising edges of the divided signal."""
    clock_edges = crossings(time, clock, clock_level, "rise")
    edges = crossings(time, divided, divided_level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise WaveformError(f"only {edges.size} divided edges after {start:g} s")
    if clock_edges.size == 0 or clock_edges[-1] < edges[-1]:
        raise WaveformError("the clock stops before the last divided edge")
    counts = np.searchsorted(clock_edges, edges[1:]) - np.searchsorted(clock_edges, edges[:-1])
    return counts.astype(int)


def count_error(counts_by_modulus):
    """Largest |count - N| over every period of every modulus; a modulus without periods fails."""
    if not counts_by_modulus:
        raise WaveformError("no moduli counted")
    worst = 0
    for modulus, counts in counts_by_modulus.items():
        counts = np.asarray(counts)
        if counts.size == 0:
            raise WaveformError(f"no periods counted for N = {modulus}")
        worst = max(worst, int(np.max(np.abs(counts - modulus))))
    return worst
