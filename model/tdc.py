from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

LAPS_MAX = 127
SATURATED_HALF_LAPS = 253


@dataclass(frozen=True)
class OperatingPoint:
    """The TDC as the locked loop sees it: the rms spread of the error in front of it, its average gain there
    in half laps per second, and the variance of what the gain leaves of its code, referred to its input in
    seconds squared."""
    spread_s: float
    gain: float
    noise_variance: float

    def relative_gain(self, step_s):
        return self.gain * step_s / 2


def regression_point(errors_s, half_laps):
    """Operating point from a logged run: the gain is the regression of the code on the error in front of the
    TDC, cov(code, error) / var(error), and the noise is what that line leaves."""
    errors = np.asarray(errors_s, dtype=float)
    codes = np.asarray(half_laps, dtype=float)
    if errors.ndim != 1 or errors.shape != codes.shape or errors.size < 16:
        raise ValueError("the run needs matching error and code sequences of 16 cycles or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise ValueError("the run contains NaN or infinity")
    spread = float(np.std(errors))
    if not spread > 0:
        raise ValueError("the error in front of the TDC does not move, so it has no gain")
    covariance = float(np.mean((errors - errors.mean()) * (codes - codes.mean())))
    gain = covariance / spread ** 2
    if not gain > 0:
        raise ValueError("the code falls with the error, so its sign is swapped")
    noise = max(float(np.var(codes)) / gain ** 2 - spread ** 2, 0.0)
    return OperatingPoint(spread, gain, noise)


class Quantiser:
    """The TDC as the loop sees it: error in seconds to the half-lap code e_half = sign * (2 * laps - 1)
    that CTRL feeds to its filter. Inside the measured range the code is the measured one, with each
    change placed midway between the two errors that show it. Outside it the code is that of an ideal
    Vernier of the measured step, shifted by the measured offset, and beyond the conversion limit it is
    the saturated code."""

    def __init__(self, step_s, errors_s=None, signed_codes=None, limit_s=None, offset_s=0.0):
        if not step_s > 0:
            raise ValueError("the Vernier step must be positive")
        self.step = float(step_s)
        self.offset = float(offset_s)
        self.limit = float(limit_s) if limit_s is not None else LAPS_MAX * self.step

        if errors_s is None:
            # samples half a sample off the bin edges put the edges exactly at whole steps
            errors_s = (np.arange(-20, 20) + 0.5) * self.step / 4
            signed_codes = _ideal_codes(errors_s, self.step)
            errors_s = errors_s + self.offset
        errors_s = np.asarray(errors_s, dtype=float)
        signed_codes = np.asarray(signed_codes, dtype=float)
        if errors_s.ndim != 1 or errors_s.shape != signed_codes.shape or errors_s.size < 4:
            raise ValueError("the transfer curve needs matching error and code arrays of four points or more")
        if not (np.all(np.isfinite(errors_s)) and np.all(np.isfinite(signed_codes))):
            raise ValueError("the transfer curve contains NaN or infinity")
        if np.any(signed_codes == 0) or np.any(signed_codes != np.round(signed_codes)):
            raise ValueError("TDC codes are whole numbers and never zero")
        order = np.argsort(errors_s)
        errors_s, signed_codes = errors_s[order], signed_codes[order]
        if np.any(np.diff(errors_s) <= 0):
            raise ValueError("the transfer curve repeats an error")
        if np.polyfit(errors_s, signed_codes, 1)[0] <= 0:
            raise ValueError("the transfer curve falls with the error, so its sign is swapped")
        self.errors = errors_s
        self.codes = signed_codes.astype(int)
        self._build()

    def _build(self):
        """Breakpoints and levels of the piecewise-constant e_half(e)."""
        margin = (self.errors[1] - self.errors[0]) / 2
        low, high = self.errors[0] - margin, self.errors[-1] + margin
        ideal = self.step * np.arange(1, LAPS_MAX)
        ideal = np.concatenate((-ideal, ideal)) + self.offset
        ideal = ideal[((ideal < low) | (ideal > high)) & (np.abs(ideal) < self.limit)]
        changes = (self.errors[:-1] + self.errors[1:]) / 2
        candidates = np.unique(np.concatenate(([-self.limit, self.limit, low, high], ideal, changes)))
        candidates = candidates[(candidates >= -self.limit) & (candidates <= self.limit)]
        probes = np.concatenate(([candidates[0] - self.step], (candidates[:-1] + candidates[1:]) / 2,
                                 [candidates[-1] + self.step]))
        levels = self._level(probes)
        keep = levels[1:] != levels[:-1]
        self.points = candidates[keep]
        self.levels = np.concatenate((levels[:1], levels[1:][keep]))

    def _level(self, errors):
        """e_half at each error, from the measured curve, the ideal Vernier or saturation."""
        errors = np.asarray(errors, dtype=float)
        margin = (self.errors[1] - self.errors[0]) / 2
        nearest = np.clip(np.searchsorted((self.errors[:-1] + self.errors[1:]) / 2, errors), 0, self.errors.size - 1)
        measured = self.codes[nearest]
        shifted = errors - self.offset
        laps = np.clip(np.ceil(np.abs(shifted) / self.step - 1e-9), 1, LAPS_MAX)
        ideal = np.where(shifted >= 0, laps, -laps)
        inside = (errors >= self.errors[0] - margin) & (errors <= self.errors[-1] + margin)
        code = np.where(inside, measured, ideal)
        half = 2 * code - np.sign(code)
        saturated = np.abs(errors) > self.limit
        return np.where(saturated, np.sign(errors) * SATURATED_HALF_LAPS, half).astype(float)

    def half_laps(self, error_s):
        """e_half for each error."""
        return self.levels[np.searchsorted(self.points, np.asarray(error_s, dtype=float), side="right")]

    def mean(self, offset_s, jitter_s):
        """Expected e_half with Gaussian jitter of the given rms about the given error."""
        edges = norm.cdf((self.points - offset_s) / jitter_s)
        weights = np.diff(np.concatenate(([0.0], edges, [1.0])))
        return float(weights @ self.levels)

    def operating_point(self, jitter_s):
        """The error about which the integrator settles, where the expected code is zero."""
        span = 2 * self.step + 4 * jitter_s
        return brentq(lambda offset: self.mean(offset, jitter_s), -span, span, xtol=1e-16)

    def average_gain(self, jitter_s):
        """Slope of the expected code at the operating point, in half laps per second. An ideal Vernier
        with centred bins gives 2/step whatever the jitter once the jitter passes about half a step."""
        if not jitter_s > 0:
            raise ValueError("the jitter in front of the TDC must be positive")
        offset = self.operating_point(jitter_s)
        jumps = np.diff(self.levels)
        return float(np.sum(jumps * norm.pdf((self.points - offset) / jitter_s)) / jitter_s)

    def relative_gain(self, jitter_s):
        """Average gain against the linear 2/step."""
        return self.average_gain(jitter_s) * self.step / 2

    def noise_variance(self, jitter_s):
        """Variance of the part of the code not explained by the average gain, in seconds squared at the
        TDC input (the code divided by the average gain)."""
        gain = self.average_gain(jitter_s)
        offset = self.operating_point(jitter_s)
        edges = norm.cdf((self.points - offset) / jitter_s)
        weights = np.diff(np.concatenate(([0.0], edges, [1.0])))
        second = float(weights @ self.levels ** 2)
        first = float(weights @ self.levels)
        return max(second - first ** 2 - (gain * jitter_s) ** 2, 0.0) / gain ** 2


def _ideal_codes(errors, step):
    laps = np.maximum(np.ceil(np.abs(errors) / step - 1e-9), 1)
    return np.where(errors >= 0, laps, -laps).astype(int)
