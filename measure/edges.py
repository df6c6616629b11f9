import numpy as np


def _signal(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise ValueError("time and voltage must be one-dimensional")
    if time.size != voltage.size:
        raise ValueError(f"{time.size} time points for {voltage.size} voltages")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, voltage


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level in one direction, interpolated linearly between samples."""
    time, voltage = _signal(time, voltage)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    # a sample lying on the level counts as already past it
    above = voltage >= level if rising else voltage > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before = voltage[index] - level
    after = voltage[index + 1] - level
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Intervals between successive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edges must be one-dimensional")
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges give no period")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges contain NaN or infinity")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise ValueError("edge times must increase")
    return intervals


def frequency(time, voltage, level, skip=2, rising=True):
    """Mean frequency over the rising edges left after dropping the first skip of them (start-up)."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    edges = crossings(time, voltage, level, rising)[skip:]
    if edges.size < 2:
        raise ValueError(f"only {edges.size} edges after skipping {skip}")
    periods(edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def transition_times(time, voltage, low, high, rising=True):
    """Durations of the edges between the levels low and high (20 to 80% for example), each measured
    from the last crossing of the starting level before the crossing of the far one."""
    if not low < high:
        raise ValueError("low must be below high")
    start, finish = (low, high) if rising else (high, low)
    begins = crossings(time, voltage, start, rising)
    ends = crossings(time, voltage, finish, rising)
    ends = ends[ends > begins[0]] if begins.size else ends[:0]
    if ends.size == 0:
        raise ValueError("no complete edge between the two levels")
    return ends - begins[np.searchsorted(begins, ends) - 1]


def duty_cycle(time, voltage, level, skip=2):
    """Mean fraction of each whole period spent above level, over the periods that start at the rising
    edges left after dropping the first skip of them."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    rising = crossings(time, voltage, level)[skip:]
    falling = crossings(time, voltage, level, rising=False)
    if rising.size < 2:
        raise ValueError(f"only {rising.size} rising edges after skipping {skip}")
    index = np.searchsorted(falling, rising[:-1])
    if np.any(index >= falling.size) or np.any(falling[np.minimum(index, falling.size - 1)] >= rising[1:]):
        raise ValueError("a period has no falling edge")
    return float(np.mean((falling[index] - rising[:-1]) / periods(rising)))


def delays(cause, effect):
    """Time from the latest cause edge to each effect edge. Effect edges that come before the first
    cause edge (start-up) are dropped."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    if cause.ndim != 1 or effect.ndim != 1:
        raise ValueError("edges must be one-dimensional")
    if not (np.all(np.isfinite(cause)) and np.all(np.isfinite(effect))):
        raise ValueError("edges contain NaN or infinity")
    if cause.size == 0 or np.any(np.diff(cause) <= 0) or np.any(np.diff(effect) <= 0):
        raise ValueError("edge times must be given and increase")
    effect = effect[effect > cause[0]]
    if effect.size == 0:
        raise ValueError("no effect edge follows a cause edge")
    return effect - cause[np.searchsorted(cause, effect) - 1]
