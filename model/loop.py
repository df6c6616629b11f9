from dataclasses import dataclass, field

import control
import numpy as np
from scipy.optimize import brentq

from model import rtl
from model.tdc import OperatingPoint, Quantiser

REFERENCE_HZ = rtl.REFERENCE_HZ
CAPTURE_S = 1.88e-9
CONVERSION_OVERHEAD_S = 200e-12


def _gain_p():
    return rtl.gains()[0]


def _gain_i():
    return rtl.gains()[1]


def _acquisition():
    return rtl.gains()[2]


@dataclass
class LoopParameters:
    """What the phase-domain loop needs from the blocks and the logic at one corner.

    n              divide ratio, 20 to 30
    kf_hz          DCO gain at the operating point, Hz per fine LSB (the slope the loop really sees)
    step_s         Vernier step of the TDC, seconds
    t1_s           slow ring period, seconds; with the step it sets the longest error converted
                   before the capture edge, beyond which the code saturates
    kf_stored_hz   K_f that calibration stored in CTRL (counted over 128 reference cycles); kf_hz if None
    s_stored       S that calibration stored, laps per reference period; T_ref/step if None
    gain_p, gain_i proportional and integral register values; CTRL's reset values if not given
    acquisition_cycles   length of the acquisition gear, whose factors on kp and ki are CTRL's
    latency_cycles reference cycles from the edges measured to the fine code acting on them
    transfer       measured TDC transfer curve (errors_s, signed_codes), or None for an ideal Vernier
    calibration    gain calibration in lock (model.gaincal.GainCalibration) that scales kp and ki, or None
    transfer_offset_s    error at which the measured TDC changes sign, which shifts the ideal Vernier
                   used outside the measured curve
    """
    n: int
    kf_hz: float
    step_s: float
    t1_s: float | None = None
    kf_stored_hz: float | None = None
    s_stored: float | None = None
    gain_p: int = field(default_factory=_gain_p)
    gain_i: int = field(default_factory=_gain_i)
    acquisition_cycles: int = field(default_factory=_acquisition)
    latency_cycles: int = field(default_factory=rtl.latency)
    transfer: tuple | None = None
    transfer_offset_s: float = 0.0
    reference_hz: float = REFERENCE_HZ
    calibration: object | None = None

    def __post_init__(self):
        if not 20 <= self.n <= 30:
            raise ValueError(f"N = {self.n} is outside 20 to 30")
        if not (self.kf_hz > 0 and self.step_s > 0):
            raise ValueError("K_f and the Vernier step must be positive")
        if self.latency_cycles < 1:
            raise ValueError("the loop has at least one cycle of latency")

    @property
    def period(self):
        return 1 / self.reference_hz

    @property
    def frequency(self):
        return self.n * self.reference_hz

    @property
    def stored_kf(self):
        return self.kf_hz if self.kf_stored_hz is None else self.kf_stored_hz

    @property
    def stored_s(self):
        return round(self.period / self.step_s) if self.s_stored is None else self.s_stored

    def quantiser(self):
        limit = None
        if self.t1_s is not None:
            limit = (CAPTURE_S - CONVERSION_OVERHEAD_S) * self.step_s / self.t1_s
        if self.transfer is None:
            return Quantiser(self.step_s, limit_s=limit, offset_s=self.transfer_offset_s)
        errors, codes = self.transfer
        return Quantiser(self.step_s, errors, codes, limit_s=limit, offset_s=self.transfer_offset_s)

    def coefficients(self):
        """kp and ki as CTRL computes them from the stored S and K_f."""
        return rtl.filter_coefficients(self.n, self.stored_s, self.stored_kf, self.gain_p, self.gain_i)


def tdc_gain(parameters, tdc):
    """The TDC's average gain in half laps per second: that of an operating point found in the locked loop, or
    for a number, that of the quantiser with Gaussian jitter of this rms in front of it."""
    if isinstance(tdc, OperatingPoint):
        return tdc.gain
    return parameters.quantiser().average_gain(tdc)


def loop_gains(parameters, tdc, acquire=False):
    """Proportional and integral gains per reference cycle, phase error in to phase correction out, with
    the TDC's average gain at its operating point."""
    kp, ki = parameters.coefficients()
    half_laps_per_second = tdc_gain(parameters, tdc)
    seconds_per_lsb = parameters.kf_hz * parameters.period / parameters.frequency
    scale = half_laps_per_second * seconds_per_lsb / 2 ** rtl.FRACTION_BITS
    proportional, integral = kp * scale, ki * scale
    if acquire:
        gear_p, gear_i = rtl.acquisition_gear()
        proportional, integral = gear_p * proportional, gear_i * integral
    return proportional, integral


def open_loop(parameters, tdc, acquire=False):
    """L(z) = (Kp + Ki z/(z-1)) z^-latency / (z-1): the filter, the pipeline and the DCO, which
    integrates a frequency held for one reference period into the phase of the next edge."""
    proportional, integral = loop_gains(parameters, tdc, acquire)
    z = control.tf([1, 0], [1], parameters.period)
    return (proportional + integral * z / (z - 1)) * z ** -parameters.latency_cycles / (z - 1)


def _response(system, frequencies, period):
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * period)
    numerator, denominator = system.num[0][0], system.den[0][0]
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def responses(parameters, tdc, frequencies):
    """Open-loop gain, jitter transfer (reference to output) and the error transfer 1/(1 + L)."""
    loop = open_loop(parameters, tdc)
    values = _response(loop, frequencies, parameters.period)
    return values, values / (1 + values), 1 / (1 + values)


def bandwidth(parameters, tdc):
    """-3 dB frequency of the jitter transfer, in Hz."""
    loop = open_loop(parameters, tdc)
    transfer = lambda f: abs(_response(loop, f, parameters.period) / (1 + _response(loop, f, parameters.period)))
    grid = np.logspace(4, np.log10(0.49 * parameters.reference_hz), 600)
    below = np.flatnonzero(transfer(grid) < 1 / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError("the jitter transfer has no -3 dB point below half the reference")
    index = below[0]
    return brentq(lambda f: transfer(f) - 1 / np.sqrt(2), grid[index - 1], grid[index], xtol=1.0)


def crossover(parameters, tdc):
    loop = open_loop(parameters, tdc)
    magnitude = lambda f: abs(_response(loop, f, parameters.period))
    grid = np.logspace(3, np.log10(0.49 * parameters.reference_hz), 600)
    below = np.flatnonzero(magnitude(grid) < 1)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain has no unity crossing below half the reference")
    index = below[0]
    return brentq(lambda f: magnitude(f) - 1, grid[index - 1], grid[index], xtol=1.0)


def phase_margin(parameters, tdc):
    """Phase margin in degrees at the unity-gain crossing."""
    loop = open_loop(parameters, tdc)
    value = _response(loop, crossover(parameters, tdc), parameters.period)
    return 180.0 + np.degrees(np.angle(value))


def peaking_db(parameters, tdc):
    grid = np.logspace(4, np.log10(0.49 * parameters.reference_hz), 800)
    _, transfer, _ = responses(parameters, tdc, grid)
    return float(20 * np.log10(np.max(np.abs(transfer))))


@dataclass
class Run:
    error_s: np.ndarray
    fine: np.ndarray
    half_laps: np.ndarray
    frequency_hz: np.ndarray


class Filter:
    """CTRL's fine-lock path in fixed point: the PI filter on e_half with its saturating integrator and
    acquisition gear, then the first-order sigma-delta modulator with LFSR dither."""

    INTEGRAL_MAX = 255 << 24
    VALUE_MAX = (256 << 24) - 1

    def __init__(self, parameters, preset_fine=128, acquire=True):
        self.kp, self.ki = parameters.coefficients()
        self.integral = preset_fine << 24
        self.accumulator = 0
        self.lfsr = 0xACE1
        self.acquisition = parameters.acquisition_cycles if acquire else 0
        self.gear = rtl.acquisition_gear()
        self.calibration = None if parameters.calibration is None else parameters.calibration.start()

    def update(self, half_laps):
        """The fine code that the code register takes for one e_half."""
        magnitude = abs(int(half_laps))
        kp, ki = self.kp, self.ki
        if self.calibration is not None:
            scaled = self.calibration.gains(kp, ki, half_laps, update=self.acquisition == 0)
            kp, ki = scaled if self.acquisition == 0 else (kp, ki)
        proportional = kp * magnitude
        increment = ki * magnitude
        if self.acquisition > 0:
            proportional, increment = self.gear[0] * proportional, self.gear[1] * increment
            self.acquisition -= 1
        if half_laps < 0:
            proportional, increment = -proportional, -increment
        self.integral = min(max(self.integral + increment, 0), self.INTEGRAL_MAX)
        value = min(max(self.integral + proportional, 0), self.VALUE_MAX) >> 18

        total = self.accumulator + ((value & 0x3F) << 1) + (self.lfsr & 1)
        fine = min((value >> 6) + (total >> 7), 255)
        self.accumulator = total & 0x7F
        self.lfsr = (self.lfsr >> 1) ^ 0xB400 if self.lfsr & 1 else self.lfsr >> 1
        return fine


def simulate(parameters, initial_error_s, cycles, frequency_error_hz=0.0, preset_fine=128, acquire=True,
             noise_s=None, walk_s=None):
    """Cycle-level run of the loop in tracking from the preset fine code: the TDC quantiser with its
    measured curve, CTRL's fixed-point filter and modulator, and the pipeline latency. error_s[k] is the
    divider edge less the reference edge at reference edge k, and the DCO runs at its target plus
    frequency_error_hz at the preset code. noise_s, if given, is added to the error the TDC sees at each
    edge, and walk_s to the DCO phase over each cycle (seconds, one value a cycle)."""
    quantiser = parameters.quantiser()
    pi = Filter(parameters, preset_fine, acquire)
    target = parameters.frequency
    fine = preset_fine
    pending = []

    error = float(initial_error_s)
    errors, fines, codes, frequencies = [], [], [], []
    for k in range(cycles):
        errors.append(error)
        seen = error + (noise_s[k] if noise_s is not None else 0.0)
        half = int(quantiser.half_laps(seen))
        codes.append(half)
        pending.append(half)

        frequency = target + frequency_error_hz + parameters.kf_hz * (fine - preset_fine)
        fines.append(fine)
        frequencies.append(frequency)
        error += parameters.n / frequency - parameters.period
        if walk_s is not None:
            error += walk_s[k]

        # the code register takes the filter output at the next reference edge
        if len(pending) >= parameters.latency_cycles:
            fine = pi.update(pending.pop(0))
    return Run(np.array(errors), np.array(fines), np.array(codes), np.array(frequencies))


def crossing_time(errors, fraction=0.25):
    """Reference cycles, not rounded, until |error| first falls below fraction of |error[0]|. The phase
    error moves linearly between reference edges because the frequency is held for a whole period."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("the error sequence must be finite and at least two cycles long")
    threshold = fraction * abs(errors[0])
    if threshold <= 0:
        raise ValueError("the initial error must not be zero")
    for k in range(errors.size - 1):
        a, b = errors[k], errors[k + 1]
        if a >= threshold > b:
            return k + (a - threshold) / (a - b)
        if a <= -threshold < b:
            return k + (-threshold - a) / (b - a)
    raise ValueError("the error never falls below the threshold in the run")


def quarter_time(parameters, initial_error_s, frequency_error_hz=0.0, preset_fine=128, acquire=True,
                 cycles=400):
    """The model's time, in reference cycles and not rounded, for the true phase error to fall below a
    quarter of its initial value after a phase step, counted from the first reference edge whose
    conversion the filter uses. The loop bench compares it with its settling run at the same corner."""
    run = simulate(parameters, initial_error_s, cycles, frequency_error_hz, preset_fine, acquire)
    return crossing_time(run.error_s, 0.25)


def lock_cycles(parameters, initial_error_s, frequency_error_hz=0.0, cycles=80, limit_laps=2, hold=16,
                shortest=None, latest=40):
    """Reference cycles to lock as the loop bench counts them, from the first conversion in tracking. The run is
    judged up to the first `hold` cycles in a row within `limit_laps`, once at least `shortest` cycles (the
    latency and 24) are in, or up to its first cycle out of lock from `latest` on, and lock is the first cycle
    from which every judged cycle is within the limit, so a run not locked by `latest` gives more than `latest`.
    A run too short to end its window gives cycles + 1."""
    from measure.settling import lock_cycle, window_cycles
    shortest = parameters.latency_cycles + 24 if shortest is None else shortest
    run = simulate(parameters, initial_error_s, cycles, frequency_error_hz)
    laps = (np.abs(run.half_laps) + 1) // 2
    window = window_cycles(laps <= limit_laps, hold, shortest, latest)
    if window is None:
        return cycles + 1
    return lock_cycle(laps[:window], np.full(window, parameters.n), parameters.n, limit=limit_laps)


def lock_cycles_worst(parameters, errors_s=np.linspace(-60e-12, 60e-12, 25),
                      offsets_hz=np.linspace(-2e6, 2e6, 5), cycles=80):
    """The slowest lock over start errors and DCO offsets at the preset codes, as (cycles, error_s, offset_hz)."""
    cases = ((lock_cycles(parameters, error, offset, cycles), error, offset)
             for error in errors_s for offset in offsets_hz)
    return max(cases, key=lambda case: case[0])
