import numpy as np


def reference_spur_dbc(edges, f_ref):
    """One reference sideband of a clock, in dBc, from its rising-edge times.

    The edge times are fitted by least squares to an ideal clock (a straight line in the edge index)
    plus sines and cosines at f_ref and f_ref/2 taken at the edge times. The tone at half the reference
    rate is fitted as well and only the edges of the largest even number of whole reference periods
    from the first edge are used, so that this tone cannot leak into the spur. The fitted time-interval error
    amplitude a gives the phase modulation beta = 2*pi*f_carrier*a, and one sideband is
    20*log10(beta/2). The sinusoid is fitted together with the line so that a window that is not a
    whole number of reference periods does not leak the line into the spur."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edges must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges contain NaN or infinity")
    if edges.size < 8:
        raise ValueError(f"{edges.size} edges are too few for a spur")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    if not np.isfinite(f_ref) or f_ref <= 0:
        raise ValueError("f_ref must be positive")
    span = edges[-1] - edges[0]
    f_carrier = (edges.size - 1) / span
    if f_ref >= f_carrier / 2:
        raise ValueError("f_ref is above half the clock frequency")
    periods = 2 * int(span * f_ref * (1 + 1e-9) // 2)
    if periods < 2:
        raise ValueError("the window is shorter than two reference periods")
    edges = edges[edges <= edges[0] + periods / f_ref * (1 + 1e-9)]
    if edges.size < 8:
        raise ValueError(f"{edges.size} edges in {periods} reference periods are too few for a spur")

    index = np.arange(edges.size, dtype=float)
    phase = 2 * np.pi * f_ref * (edges - edges[0])
    design = np.column_stack([np.ones_like(index), index, np.cos(phase), np.sin(phase),
                              np.cos(phase / 2), np.sin(phase / 2)])
    fit = np.linalg.lstsq(design, edges - edges[0], rcond=None)[0]

    f_carrier = 1 / fit[1]
    amplitude = np.hypot(fit[2], fit[3])
    beta = 2 * np.pi * f_carrier * amplitude
    return float(20 * np.log10(beta / 2))
