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
    if not np.isfinite(limit) or limit < 0:
        raise ValueError(f"limit {limit} must be finite and not negative")
    if not np.isfinite(n) or n != int(n) or n < 1:
        raise ValueError(f"divide ratio {n} is not a positive integer")

    good = (counts == n) & (np.abs(laps) <= limit)
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        return 0
    if bad[-1] == laps.size - 1:
        return laps.size + 1
    return int(bad[-1] + 1)


def quarter_time(errors):
    """Reference cycles, not a whole number, until the true phase error first falls within a quarter of
    its initial value. errors[k] is the error at the k-th reference edge after the step. The error moves
    linearly between edges, because the frequency is held for a whole period, so the crossing is
    interpolated on the signed values and a swing through zero counts."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError("errors must be one-dimensional with at least two cycles")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors contain NaN or infinity")
    threshold = abs(errors[0]) / 4
    if threshold == 0:
        raise ValueError("the initial error is zero")

    for k in range(errors.size - 1):
        before, after = errors[k], errors[k + 1]
        if before >= threshold > after:
            return float(k + (before - threshold) / (before - after))
        if before <= -threshold < after:
            return float(k + (-threshold - before) / (after - before))
    raise ValueError("the error never falls within a quarter of its initial value")


def settled_quarter_time(errors, last=8):
    """Reference cycles, not a whole number, until the true phase error first comes within a quarter of the
    initial step of its settled value, the mean of its last `last` cycles. A loop that parks at an offset is
    judged about that offset, and the crossing is interpolated as in quarter_time."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last + 2:
        raise ValueError(f"errors must be one-dimensional with more than {last + 1} cycles")
    return quarter_time(errors - np.mean(errors[-last:]))


def trajectory_rms(first, second, cycles=15):
    """Rms difference of two error trajectories over their first `cycles` cycles."""
    first = np.asarray(first, dtype=float)[:cycles]
    second = np.asarray(second, dtype=float)[:cycles]
    if first.size < cycles or second.size < cycles:
        raise ValueError(f"both trajectories need {cycles} cycles")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def window_cycles(good, hold, shortest, latest):
    """Reference cycles a run must judge: the fewest, at least `shortest`, whose last `hold` cycles are all
    good, or up to the first bad cycle at or after `latest`, where the run has failed to lock. None when
    the cycles given end before either."""
    good = np.asarray(good, dtype=bool)
    if good.ndim != 1:
        raise ValueError("good must be one-dimensional")
    if hold < 0 or shortest < hold or latest < 0:
        raise ValueError(f"hold {hold}, shortest {shortest} and latest {latest} do not form a window")
    held = 0
    for cycle, value in enumerate(good):
        held = held + 1 if value else 0
        if held >= hold and cycle + 1 >= shortest:
            return cycle + 1
        if not value and cycle >= latest:
            return cycle + 1
    return None
