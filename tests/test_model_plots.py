from model import loop, noise, plots


def test_plots_are_small_pngs(tmp_path):
    parameters = loop.LoopParameters(n=24, kf_hz=1e6, step_s=4e-12, t1_s=96e-12, gain_p=299, gain_i=100,
                                     latency_cycles=2)
    sources = noise.Sources(dco_thermal_s=2e-17, dco_flicker_hz_s=4e-12, reference_s=0.1e-12, tdc_s=0.1e-12)
    plots.jitter_by_source(parameters, sources, tmp_path / "by_source.png")
    plots.jitter_transfer(parameters, sources, tmp_path / "transfer.png", cycles=4096)
    for name in ("by_source.png", "transfer.png"):
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < 200_000
