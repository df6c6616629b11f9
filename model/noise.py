from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import trapezoid

from model import loop
from model.tdc import OperatingPoint, regression_point

BAND = (10e3, 100e6)
LOCKED_CYCLES = 65536
SETTLE_CYCLES = 1024
SOURCES = ("tdc_quantisation", "dco_thermal", "dco_flicker", "fine_quantisation", "reference_path")
# A_th of the seeded transient over that of the impulse-sensitivity method at tt, band 89, fine 103, from
# make dco_noise_check (design run, schematic, 4 seeds of 1400 cycles, standard error 0.08)
TRANSIENT_THERMAL_RATIO = 1.07


@dataclass
class Sources:
    """Noise sources of one corner.

    dco_thermal_s    A_th in S_x(f) = A_th / (2 pi f)^2, the free-running DCO's time deviation from
                     white device noise (one-sided, seconds squared per hertz once divided)
    dco_flicker_hz_s A_fl in S_x(f) = A_fl / (f (2 pi f)^2), from flicker noise
    reference_s      rms jitter per reference edge at the TDC input from the reference buffer,
                     divider and retiming, seconds
    tdc_s            rms jitter of the TDC's own conversion near zero error, seconds
    origin           what each figure comes from, for the report
    dco_power_w      the DCO's supply power in the run that gave A_th, for the figure of merit
    """
    dco_thermal_s: float
    dco_flicker_hz_s: float
    reference_s: float
    tdc_s: float
    origin: dict = field(default_factory=dict)
    dco_power_w: float = float("nan")


def noise_range(ratio=None):
    """Factors on the DCO's noise from the lower of the two estimates to 10 dB above the higher."""
    ratio = TRANSIENT_THERMAL_RATIO if ratio is None else ratio
    if not ratio > 0:
        raise ValueError("the ratio of the two noise estimates must be positive")
    return min(1.0, ratio), 10.0 * max(1.0, ratio)


def scaled(sources, factor):
    """The corner's sources with the DCO's thermal and flicker noise both multiplied by factor."""
    origin = dict(sources.origin, dco_scale=f"{factor:g} times the estimate")
    return replace(sources, dco_thermal_s=factor * sources.dco_thermal_s,
                   dco_flicker_hz_s=factor * sources.dco_flicker_hz_s, origin=origin)


def _sinc(frequencies, period):
    return np.sinc(frequencies * period)


def thermal_range(thermal_s, ratio=TRANSIENT_THERMAL_RATIO):
    """A_th at both ends of the DCO noise range that the loop must hold: the lower of the two estimates and
    10 dB above the higher."""
    low, high = noise_range(ratio)
    return thermal_s * low, thermal_s * high


def dco_free(sources, frequencies):
    """One-sided PSD of the free-running DCO time deviation, s^2/Hz, thermal and flicker."""
    omega = 2 * np.pi * frequencies
    return sources.dco_thermal_s / omega ** 2, sources.dco_flicker_hz_s / (frequencies * omega ** 2)


def fine_quantisation(parameters, frequencies):
    """One-sided PSD of the time deviation from the first-order sigma-delta modulator's error: the fine
    code carries (1 - z^-1) q with q uniform over one LSB, held for a reference period."""
    period = parameters.period
    shaped = np.abs(1 - np.exp(-2j * np.pi * frequencies * period)) ** 2 / 12
    frequency_psd = 2 * period * shaped * _sinc(frequencies, period) ** 2 * parameters.kf_hz ** 2
    return frequency_psd / parameters.frequency ** 2 / (2 * np.pi * frequencies) ** 2


def locked_run(parameters, sources, cycles, settle=SETTLE_CYCLES, seed=1, reference_s=None):
    """The cycle-level loop in lock with the corner's random noise: the DCO's thermal noise as a random walk of
    its phase and the reference path and the TDC as white noise on each edge. reference_s, if given, is a phase
    modulation of the reference edges, one value a cycle. Returns the run and the white noise it drew."""
    generator = np.random.default_rng(seed)
    total = cycles + settle
    walk = generator.normal(0.0, np.sqrt(sources.dco_thermal_s * parameters.period / 2), total)
    white = generator.normal(0.0, np.hypot(sources.reference_s, sources.tdc_s), total)
    seen = white if reference_s is None else white - np.asarray(reference_s, dtype=float)
    run = loop.simulate(parameters, 0.0, total, noise_s=seen, walk_s=walk, acquire=False)
    return run, white


def tdc_operating_point(parameters, sources, cycles=LOCKED_CYCLES, settle=SETTLE_CYCLES, seed=1):
    """The TDC's average gain at the spread of the error in front of it in closed loop.

    The spread is not assumed. The cycle-level loop runs in lock with the filter gains under study, CTRL's
    fixed-point filter and modulator, the TDC's quantiser and the corner's random noise, so the settled error
    carries the random jitter, the loop's own quantisation and the modulator's wander together. The gain is the
    regression of the TDC code on that error, as a logged code stream against the measured edge error would
    give it. Against the gain fitted to the jitter transfer of the same loop (jitter_transfer_run) at tt,
    ss_hot and ff_cold, with gains from 100 to 299, it read at most 10% high, and the bandwidth 12% high. The
    DCO's flicker noise is left out, because the loop removes it far below the reference rate."""
    run, white = locked_run(parameters, sources, cycles, settle, seed)
    return regression_point(run.error_s[settle:] + white[settle:], run.half_laps[settle:])


def jitter_transfer_run(parameters, sources, frequency_hz, amplitude_s=0.2e-12, cycles=LOCKED_CYCLES,
                        settle=SETTLE_CYCLES, seed=1):
    """Jitter transfer at one frequency measured on the cycle-level loop, as on the bench: a sinusoidal phase
    modulation of the reference, read at the divider edge. The same run without the modulation is taken away,
    so the random noise cancels and a modulation below the spread can be used."""
    k = np.arange(cycles + settle)
    reference = amplitude_s * np.sin(2 * np.pi * frequency_hz * parameters.period * k)
    quiet, _ = locked_run(parameters, sources, cycles, settle, seed)
    driven, _ = locked_run(parameters, sources, cycles, settle, seed, reference)
    tone = np.exp(-2j * np.pi * frequency_hz * parameters.period * k[settle:])
    response = (driven.error_s - quiet.error_s)[settle:]
    return complex(np.mean(response * tone) / np.mean(reference[settle:] * tone))


def output_spectra(parameters, sources, frequencies, tdc=None):
    """One-sided PSD of the output time deviation for each source, s^2/Hz, with the TDC at its operating point
    (found in closed loop when not given, or a Gaussian jitter rms)."""
    if tdc is None:
        tdc = tdc_operating_point(parameters, sources)
    if isinstance(tdc, OperatingPoint):
        variance = tdc.noise_variance
    else:
        variance = parameters.quantiser().noise_variance(tdc)
    period = parameters.period
    _, transfer, error = loop.responses(parameters, tdc, frequencies)
    # an input sampled at the reference edges reaches the continuous output through the held frequency
    hold = _sinc(frequencies, period) ** 4
    thermal, flicker = dco_free(sources, frequencies)
    return {
        "tdc_quantisation": 2 * period * (variance + sources.tdc_s ** 2) * np.abs(transfer) ** 2 * hold,
        "dco_thermal": thermal * np.abs(error) ** 2,
        "dco_flicker": flicker * np.abs(error) ** 2,
        "fine_quantisation": fine_quantisation(parameters, frequencies) * np.abs(error) ** 2,
        "reference_path": 2 * period * sources.reference_s ** 2 * np.abs(transfer) ** 2 * hold,
    }


def jitter(parameters, sources, band=BAND, points=2000):
    """Integrated rms jitter over the band for each source and in total (root sum of squares), in
    seconds, with the spread in front of the TDC and the TDC's average gain there against 2/step."""
    frequencies = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    point = tdc_operating_point(parameters, sources)
    spectra = output_spectra(parameters, sources, frequencies, point)
    parts = {name: float(np.sqrt(trapezoid(spectra[name], frequencies))) for name in SOURCES}
    parts["total"] = float(np.sqrt(sum(value ** 2 for name, value in parts.items())))
    parts["tdc_input"] = point.spread_s
    parts["tdc_gain"] = point.relative_gain(parameters.step_s)
    return parts


def phase_noise_dbc(spectrum, carrier_hz):
    """L(f) in dBc/Hz from a one-sided time-deviation PSD."""
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * spectrum / 2)


def figure_of_merit(level_dbc, carrier_hz, power_w, offset_hz=1e6):
    """L(offset) - 20 log(f0 / offset) + 10 log(P / 1 mW), in dB."""
    return level_dbc - 20 * np.log10(carrier_hz / offset_hz) + 10 * np.log10(power_w / 1e-3)


def deterministic(parameters, cycles=4096, settle=512, frequency_error_hz=0.0):
    """Jitter and the largest tone of the noiseless locked loop, from the cycle-level run. These are
    limit cycles of the quantiser and of the modulator, kept apart from random jitter."""
    run = loop.simulate(parameters, 0.0, cycles + settle, frequency_error_hz)
    errors = run.error_s[settle:]
    errors = errors - errors.mean()
    rms = float(np.sqrt(np.mean(errors ** 2)))
    window = np.hanning(errors.size)
    spectrum = np.abs(np.fft.rfft(errors * window)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(errors.size, parameters.period)
    spectrum[0] = 0.0
    index = int(np.argmax(spectrum))
    phase = 2 * np.pi * parameters.frequency * spectrum[index]
    tone = 20 * np.log10(max(phase / 2, 1e-30))
    return rms, tone, float(frequencies[index])
