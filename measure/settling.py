import numpy as np


def lock_cycle(laps, counts, n, limit=2):
    """First reference cycle from which every cycle to the end of the run has the count n and
    |laps| <= limit. A run that ends out of lock gives len(laps) + 1, above any limit shorter than the run."""
    laps = np.asarray(laps, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if laps.ndim != 1 or counts.ndim != 1:
        raise ValueError("laps and counts must be one-dimensional")
    if laps.size == 0:
        raise ValueError("no cycles given")
    if laps.size != counts.size:
        raise ValueError(f"{laps.size} lap values for {counts.size} counts")
    if not (np.all(np.isfinite(laps)) and np.all(np.isfinite(counts))):
        raise ValueError("laps or counts contain NaN or infinity")
    if limit < 0:
        raise ValueError("limit must not be negative")

    good = (counts == n) & (np.abs(laps) <= limit)
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        return 0
    if bad[-1] == laps.size - 1:
        return laps.size + 1
    return int(bad[-1] + 1)
