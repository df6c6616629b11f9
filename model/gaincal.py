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
    calibration. The fast gear runs for fast_cycles after reset, then the slow one."""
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
        self.registered = np.full(shape, settings.start_multiplier, dtype=np.int64)
        self.history = np.zeros(shape, dtype=np.int64)
        self.cycles = 0
        self.scalar = lanes is None

    def value(self):
        return self.accumulator >> self.settings.slow_shift

    def gains(self, kp, ki, half_laps):
        """kp and ki scaled by the multiplier as it was registered a cycle ago, then one update from the code
        the filter takes in this cycle."""
        settings = self.settings
        scaled_p = np.minimum((np.asarray(kp, dtype=np.int64) * self.registered) >> FRACTION_BITS, GAIN_MAX)
        scaled_i = np.minimum((np.asarray(ki, dtype=np.int64) * self.registered) >> FRACTION_BITS, GAIN_MAX)
        self.registered = self.value()

        # the history holds one sign a bit, newest in bit 0
        negative = (np.asarray(half_laps) < 0).astype(np.int64)
        earlier = (self.history >> (settings.lag - 1)) & 1
        if self.cycles >= settings.lag:
            multiplier = self.value()
            step = np.where(negative == earlier, settings.agree * multiplier, -settings.disagree * multiplier)
            if self.cycles < settings.fast_cycles:
                step = step << (settings.slow_shift - settings.fast_shift)
            self.accumulator = np.clip(self.accumulator + step, MULTIPLIER_MIN << settings.slow_shift,
                                       (MULTIPLIER_MAX << settings.slow_shift) - 1)
        self.history = ((self.history << 1) | negative) & ((1 << settings.lag) - 1)
        self.cycles += 1
        if self.scalar:
            return int(scaled_p), int(scaled_i)
        return scaled_p, scaled_i

    def multiplier(self):
        return self.value() / (1 << FRACTION_BITS)
