from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import trapezoid

from model import loop

BAND = (10e3, 100e6)
SOURCES = ("tdc_quantisation", "dco_thermal", "dco_flicker", "fine_quantisation", "reference_path")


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
    """
    dco_thermal_s: float
    dco_flicker_hz_s: float
    reference_s: float
    tdc_s: float
    origin: dict = field(default_factory=dict)


def _sinc(frequencies, period):
    return np.sinc(frequencies * period)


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


def _sampled_error_variance(parameters, sources, jitter_s, quantisation_variance):
    """Variance of the error the TDC sees, from every source, as a sampled sequence."""
    period = parameters.period
    grid = np.linspace(1e3, parameters.reference_hz / 2, 4000)
    loop_gain, transfer, error = loop.responses(parameters, jitter_s, grid)
    z_term = np.abs(1 - np.exp(-2j * np.pi * grid * period)) ** 2
    # a sampled Wiener process has white increments of variance A T / 2
    thermal = sources.dco_thermal_s * period ** 2 / z_term
    flicker = dco_free(sources, grid)[1]
    white = 2 * period * sources.reference_s ** 2
    fine = fine_quantisation(parameters, grid)
    quantisation = 2 * period * (quantisation_variance + sources.tdc_s ** 2)
    total = (thermal + flicker + fine + white) * np.abs(error) ** 2 + quantisation * np.abs(transfer) ** 2
    return trapezoid(total, grid)


def tdc_operating_point(parameters, sources, iterations=200):
    """Jitter in front of the TDC, found together with the average gain it gives and the quantisation
    noise that this jitter leaves, by damped fixed-point iteration."""
    quantiser = parameters.quantiser()
    jitter = parameters.step_s / 2
    for count in range(iterations):
        variance = quantiser.noise_variance(jitter)
        updated = np.sqrt(_sampled_error_variance(parameters, sources, jitter, variance))
        if abs(updated - jitter) < 1e-4 * jitter:
            jitter = updated
            break
        damping = 0.5 if count < 50 else 0.2
        jitter = (1 - damping) * jitter + damping * updated
    else:
        raise ValueError("the jitter in front of the TDC did not settle")
    return jitter, quantiser.relative_gain(jitter), quantiser.noise_variance(jitter)


def output_spectra(parameters, sources, frequencies, jitter_s=None):
    """One-sided PSD of the output time deviation for each source, s^2/Hz."""
    if jitter_s is None:
        jitter_s = tdc_operating_point(parameters, sources)[0]
    variance = parameters.quantiser().noise_variance(jitter_s)
    period = parameters.period
    _, transfer, error = loop.responses(parameters, jitter_s, frequencies)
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
    seconds, with the jitter in front of the TDC and the TDC's average gain there."""
    frequencies = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    tdc_jitter, relative_gain, _ = tdc_operating_point(parameters, sources)
    spectra = output_spectra(parameters, sources, frequencies, tdc_jitter)
    parts = {name: float(np.sqrt(trapezoid(spectra[name], frequencies))) for name in SOURCES}
    parts["total"] = float(np.sqrt(sum(value ** 2 for name, value in parts.items())))
    parts["tdc_input"] = tdc_jitter
    parts["tdc_gain"] = relative_gain
    return parts


def phase_noise_dbc(spectrum, carrier_hz):
    """L(f) in dBc/Hz from a one-sided time-deviation PSD."""
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * spectrum / 2)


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
