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


def schedule_errors(clock_edges, divider_edges, change_times, ratios):
    """Intervals whose count breaks the divide-ratio schedule. ratios[k] is in force from change_times[k].
    An interval may carry any ratio in force from the start of the interval before it to its own end,
    so a new ratio takes effect at the first or second cycle boundary after it arrives. A count outside
    that set (a mix of old and new bits, or a lost or extra cycle) is an error, and so is a count that
    goes back to an older ratio once a newer one has been seen."""
    change_times = _times("change times", change_times)
    ratios = list(ratios)
    if len(ratios) != change_times.size or not ratios:
        raise ValueError(f"{len(ratios)} ratios for {change_times.size} change times")
    divider_edges = _times("divider edges", divider_edges)
    if divider_edges[0] < change_times[0]:
        raise ValueError("a divider edge comes before the first ratio is in force")
    cycles = counts(clock_edges, divider_edges)

    errors, newest = 0, 0
    for index, count in enumerate(cycles):
        since = divider_edges[max(index - 1, 0)]
        first = np.searchsorted(change_times, since, side="right") - 1
        last = np.searchsorted(change_times, divider_edges[index + 1], side="right") - 1
        matches = [position for position in range(first, last + 1) if ratios[position] == count]
        if not matches or max(matches) < newest:
            errors += 1
            continue
        newest = max(matches)
    return errors


def runts(time, voltage, low, high):
    """Excursions that leave one rail band (below low or above high) and come back to it without
    reaching the other band."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape or time.size < 2:
        raise ValueError("time and voltage must be one-dimensional, of equal length and two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform contains NaN or infinity")
    if not (np.isfinite(low) and np.isfinite(high)) or low >= high:
        raise ValueError("low must be below high")

    zone = np.where(voltage < low, -1, np.where(voltage > high, 1, 0))
    if np.all(zone == 0):
        raise ValueError("the waveform never reaches either rail band")
    zone = zone[np.concatenate([[True], zone[1:] != zone[:-1]])]
    middle = np.flatnonzero(zone == 0)

    # each pass through the middle band is a runt when the bands on both sides are the same
    count = 0
    for index in middle:
        if 0 < index < zone.size - 1 and zone[index - 1] == zone[index + 1]:
            count += 1
    return count


def high_widths(rising, falling):
    """Time from each rising edge to the falling edge after it; rising edges with no falling edge after
    them are dropped."""
    rising = _times("rising edges", rising)
    falling = _times("falling edges", falling)
    index = np.searchsorted(falling, rising, side="right")
    keep = index < falling.size
    if not np.any(keep):
        raise ValueError("no rising edge has a falling edge after it")
    widths = falling[index[keep]] - rising[keep]
    following = np.append(rising[1:], np.inf)[keep]
    if np.any(falling[index[keep]] > following):
        raise ValueError("two rising edges with no falling edge between them")
    return widths
