import numpy as np


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contain NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must increase")
    return values


def counts(clock_edges, divider_edges):
    """Clock rising edges strictly between each pair of successive divider rising edges."""
    clock_edges = _times("clock edges", clock_edges)
    divider_edges = _times("divider edges", divider_edges)
    if divider_edges.size < 2:
        raise ValueError(f"{divider_edges.size} divider edges give no count")
    if clock_edges.size == 0 or clock_edges[0] > divider_edges[0] or clock_edges[-1] < divider_edges[-1]:
        raise ValueError("clock edges do not span the divider edges")

    first = np.searchsorted(clock_edges, divider_edges[:-1], side="right")
    last = np.searchsorted(clock_edges, divider_edges[1:], side="left")
    return last - first


def count_errors(counts, n):
    """Cycles whose count differs from the divide ratio n."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("counts must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(counts)) or np.any(counts != np.round(counts)):
        raise ValueError("counts must be whole numbers")
    if n != int(n) or n < 1:
        raise ValueError(f"divide ratio {n} is not a positive integer")
    return int(np.count_nonzero(counts != n))
