from pathlib import Path

import numpy as np

from model import loop, noise, transfer

LABELS = {
    "tdc_quantisation": "TDC quantisation",
    "dco_thermal": "DCO thermal",
    "dco_flicker": "DCO flicker",
    "fine_quantisation": "fine code after the modulator",
    "reference_path": "reference path (bound)",
}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def jitter_by_source(parameters, sources, path, band=noise.BAND):
    """Output phase noise of each source in the locked loop, with its integrated jitter in the legend."""
    plt = _pyplot()
    frequencies = np.logspace(np.log10(band[0]), np.log10(band[1]), 400)
    parts = noise.jitter(parameters, sources, band)
    spectra = noise.output_spectra(parameters, sources, frequencies)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    total = np.zeros_like(frequencies)
    for name, label in LABELS.items():
        total += spectra[name]
        axes.semilogx(frequencies, noise.phase_noise_dbc(spectra[name], parameters.frequency),
                      label=f"{label}, {parts[name] * 1e12:.2f} ps")
    axes.semilogx(frequencies, noise.phase_noise_dbc(total, parameters.frequency), "k",
                  label=f"total, {parts['total'] * 1e12:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"model estimate from simulated sensitivities and device noise, N = {parameters.n}", fontsize=8)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def jitter_transfer(parameters, sources, path, calibration=None, factors=None, cycles=None, settle=None):
    """Jitter transfer of the cycle-level loop at both ends of the DCO noise range: one tone a point, measured
    as the model bench measures it, and the linear loop with the TDC gain fitted there (lines)."""
    plt = _pyplot()
    factors = noise.noise_range() if factors is None else factors
    cycles = transfer.NEAR_CYCLES if cycles is None else cycles
    probes = np.logspace(np.log10(0.5e6), np.log10(40e6), 13)
    frequencies = np.logspace(5, np.log10(0.49 * parameters.reference_hz), 400)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for factor, colour in zip(factors, ("C0", "C3")):
        walk = transfer.walk_rms(parameters, noise.scaled(sources, factor))
        bandwidths, margins, gains, _ = transfer.loop_transfer_figures([parameters], sources, np.array([walk]),
                                                                        calibration, cycles=cycles, settle=settle)
        tones, measured, _, _ = transfer.measured_transfers(
            [parameters] * probes.size, sources, np.full(probes.size, walk), probes[:, None],
            np.full(probes.size, transfer.BROAD_TONE_RATIO * walk), calibration, cycles,
            noise.SETTLE_CYCLES if settle is None else settle)
        _, fitted, _ = loop.responses(parameters, transfer.fitted_point(gains[0]), frequencies)
        axes.semilogx(tones[:, 0], 20 * np.log10(np.abs(measured[:, 0])), "o", color=colour, markersize=3)
        axes.semilogx(frequencies, 20 * np.log10(np.abs(fitted)), color=colour, linewidth=1,
                      label=f"{factor:g} x DCO noise, -3 dB at {bandwidths[0] / 1e6:.2f} MHz, "
                            f"{margins[0]:.1f} deg")
    axes.axhline(-3, color="0.6", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("jitter transfer (dB)")
    state = "with the gain calibration" if calibration is not None else "fixed gains"
    axes.set_title(f"model, cycle-level loop (points) and fitted linear loop (lines), N = {parameters.n}, {state}",
                   fontsize=8)
    axes.set_ylim(-30, 6)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
