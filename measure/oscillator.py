import numpy as np

from measure.edges import crossings, periods as intervals


class TooFewEdges(ValueError):
    """Raised when a run stops before the periods asked for. `edges` holds the rising edges that
    were found after the start, so a caller can size a longer run from them."""

    def __init__(self, message, edges):
        super().__init__(message)
        self.edges = edges


def counted_periods(time, voltage, level, skip, periods, start=0.0):
    """Frequency over exactly `periods` periods, from the rising edge that follows `skip` rising
    edges after `start`. Returns (frequency, first edge, last edge)."""
    if skip < 0 or periods < 1:
        raise ValueError("skip must not be negative and periods must be at least one")
    edges = crossings(time, voltage, level)
    edges = edges[edges > start]
    if edges.size < skip + periods + 1:
        raise TooFewEdges(f"{edges.size} rising edges after {start:g} s, {skip + periods + 1} needed", edges)
    first = edges[skip]
    last = edges[skip + periods]
    intervals(edges[skip:skip + periods + 1])
    return periods / (last - first), first, last


def slope_per_kelvin(frequency_low, frequency_high, kelvin_low, kelvin_high):
    """Relative frequency change per kelvin between two runs, referred to their mean frequency."""
    values = np.array([frequency_low, frequency_high, kelvin_low, kelvin_high], dtype=float)
    if not np.all(np.isfinite(values)) or frequency_low <= 0 or frequency_high <= 0:
        raise ValueError("frequencies must be positive and finite")
    if kelvin_high == kelvin_low:
        raise ValueError("the two temperatures must differ")
    middle = (frequency_low + frequency_high) / 2
    return (frequency_high - frequency_low) / middle / (kelvin_high - kelvin_low)


def worst_overlap(pairs):
    """Least overlap of adjacent bands, each pair giving (top of the lower band, bottom of the upper
    band) in Hz. Returns (overlap, index of the pair)."""
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] == 0:
        raise ValueError("pairs must be a non-empty list of (top, bottom)")
    if not np.all(np.isfinite(pairs)):
        raise ValueError("pairs contain NaN or infinity")
    overlaps = pairs[:, 0] - pairs[:, 1]
    index = int(np.argmin(overlaps))
    return float(overlaps[index]), index


class PeriodFit:
    """Period as a function of the codes, T = Σ a_k·x^k (k = 0 to 6) + y·Σ b_k·x^k (k = 0 to 3)
    with x = (top coarse − coarse)/top coarse and y = (top fine − fine)/top fine, fitted by least
    squares to simulated (coarse, fine, Hz) points. The banks add capacitance nearly in
    proportion to the codes they switch in, so the period is close to linear in both, and the
    higher powers take up the curvature of the fastest bands."""

    COARSE_DEGREE = 6
    FINE_DEGREE = 3

    def __init__(self, points, top_coarse=127, top_fine=255):
        points = np.asarray(points, dtype=float)
        width = self.COARSE_DEGREE + self.FINE_DEGREE + 2
        if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < width:
            raise ValueError(f"at least {width} (coarse, fine, hz) points are needed")
        if not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
            raise ValueError("points must be finite with positive frequencies")
        self.top_coarse = top_coarse
        self.top_fine = top_fine
        design = self._design(points[:, 0], points[:, 1])
        if np.linalg.matrix_rank(design) < design.shape[1]:
            raise ValueError("the points do not span both codes")
        self.coefficients, *_ = np.linalg.lstsq(design, 1 / points[:, 2], rcond=None)

    def _design(self, coarse, fine):
        x = (self.top_coarse - np.asarray(coarse, dtype=float)) / self.top_coarse
        y = (self.top_fine - np.asarray(fine, dtype=float)) / self.top_fine
        columns = [x**k for k in range(self.COARSE_DEGREE + 1)]
        columns += [y * x**k for k in range(self.FINE_DEGREE + 1)]
        return np.column_stack(columns)

    def frequency(self, coarse, fine):
        period = self._design(np.atleast_1d(coarse), np.atleast_1d(fine)) @ self.coefficients
        result = 1 / period
        return float(result[0]) if np.ndim(coarse) == 0 and np.ndim(fine) == 0 else result
