from pathlib import Path

import numpy as np

from model import loop, noise
from model.tdc import OperatingPoint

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


def jitter_transfer(parameters, tdc, path):
    """Jitter transfer from the reference to the output, with its -3 dB bandwidth, at the TDC's operating
    point in lock."""
    plt = _pyplot()
    frequencies = np.logspace(4, np.log10(0.49 * parameters.reference_hz), 400)
    _, transfer, _ = loop.responses(parameters, tdc, frequencies)
    bandwidth = loop.bandwidth(parameters, tdc)
    spread = tdc.spread_s if isinstance(tdc, OperatingPoint) else tdc
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.semilogx(frequencies, 20 * np.log10(np.abs(transfer)))
    axes.axvline(bandwidth, color="k", linestyle=":", label=f"-3 dB at {bandwidth / 1e6:.2f} MHz")
    axes.axhline(-3, color="0.6", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("jitter transfer (dB)")
    axes.set_title(f"model, N = {parameters.n}, phase margin {loop.phase_margin(parameters, tdc):.1f} deg, "
                   f"TDC gain at {spread * 1e12:.2f} ps rms", fontsize=8)
    axes.set_ylim(-40, max(6, 20 * np.log10(np.max(np.abs(transfer))) + 3))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
