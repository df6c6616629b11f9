from dataclasses import dataclass

import numpy as np

FRACTION_BITS = 8
MULTIPLIER_MIN = 1 << (FRACTION_BITS - 3)
MULTIPLIER_MAX = 8 << FRACTION_BITS
GAIN_MAX = (1 << 32) - 1


@dataclass(frozen=True)
class GainCalibration:
    """Gain calibration in lock from the signs of the TDC codes.

    The filter's kp and ki are both multiplied by m, a word with FRACTION_BITS fraction bits. Every tracking
    cycle compares the sign of the code with the sign lag cycles before. An agreement adds agree * m and a
    disagreement takes away disagree * m, both shifted down by the gear's shift, so m settles where the signs'
    correlation at that lag is (disagree - agree) / (disagree + agree). That correlation follows the error's
    own correlation time, which the loop's bandwidth sets whatever the noise and the gain errors of
    calibration. The fast gear takes the first fast_cycles updates after reset, the slow one those after. The
    filter updates it in the tracking gear, and the logic waits for lock as well, which the model's runs in lock
    take as given."""
    lag: int = 8
    agree: int = 2
    disagree: int = 3
    fast_shift: int = 10
    slow_shift: int = 14
    fast_cycles: int = 4096
    start_multiplier: int = 1 << FRACTION_BITS

    @property
    def target(self):
        return (self.disagree - self.agree) / (self.disagree + self.agree)

    def start(self, lanes=None):
        return CalibrationState(self, lanes)


class CalibrationState:
    """The calibration's registers for one loop (lanes None, Python integers) or for many (numpy arrays)."""

    def __init__(self, settings, lanes=None):
        self.settings = settings
        shape = () if lanes is None else (lanes,)
        self.accumulator = np.full(shape, settings.start_multiplier << settings.slow_shift, dtype=np.int64)
        # the scaled gains are registered, and reset to zero
        self.scaled = (np.zeros(shape, dtype=np.int64), np.zeros(shape, dtype=np.int64))
        self.history = np.zeros(shape, dtype=np.int64)
        self.cycles = 0
        self.scalar = lanes is None

    def value(self):
        return self.accumulator >> self.settings.slow_shift

    def gains(self, kp, ki, half_laps, update=True):
        """The scaled kp and ki registered at the last cycle, then the products of this cycle's kp, ki and
        multiplier registered, then, if update, one update from the code that the filter takes in this cycle.
        Call it every cycle, because the products are registered whether the multiplier moves or not."""
        settings = self.settings
        scaled_p, scaled_i = self.scaled
        multiplier = self.value()
        self.scaled = (np.minimum((np.asarray(kp, dtype=np.int64) * multiplier) >> FRACTION_BITS, GAIN_MAX),
                       np.minimum((np.asarray(ki, dtype=np.int64) * multiplier) >> FRACTION_BITS, GAIN_MAX))
        if not update:
            return self._out(scaled_p, scaled_i)

        # the history holds one sign a bit, newest in bit 0
        negative = (np.asarray(half_laps) < 0).astype(np.int64)
        earlier = (self.history >> (settings.lag - 1)) & 1
        if self.cycles >= settings.lag:
            step = np.where(negative == earlier, settings.agree * multiplier, -settings.disagree * multiplier)
            if self.cycles < settings.fast_cycles:
                step = step << (settings.slow_shift - settings.fast_shift)
            self.accumulator = np.clip(self.accumulator + step, MULTIPLIER_MIN << settings.slow_shift,
                                       (MULTIPLIER_MAX << settings.slow_shift) - 1)
        self.history = ((self.history << 1) | negative) & ((1 << settings.lag) - 1)
        self.cycles = min(self.cycles + 1, settings.fast_cycles)
        return self._out(scaled_p, scaled_i)

    def _out(self, scaled_p, scaled_i):
        if self.scalar:
            return int(scaled_p), int(scaled_i)
        return scaled_p, scaled_i

    def multiplier(self):
        return self.value() / (1 << FRACTION_BITS)
