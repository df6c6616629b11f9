import numpy as np


def supply_power(time, voltage, current, start, stop):
    """Average power delivered by a supply source over [start, stop], trapezoidal on the simulator's
    uneven time grid. ngspice gives a voltage source's current flowing in at its positive terminal, so
    a source that delivers power has a negative current and the power is the average of -v*i. The
    window ends are interpolated linearly."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError("time, voltage and current must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError("the window must have stop after start")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    delivered = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(delivered, grid) / (stop - start))
