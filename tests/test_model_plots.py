from model import cosim, loop, noise, plots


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


def _small_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 80_000


def test_cold_start_plot_is_a_small_png(tmp_path):
    period = 4e-9
    rows = [dict(state=0), dict(state=1)]
    for window in range(6):
        rows += [dict(state=2, trim=4, first=window % 2, fcnt_en=1, fcnt=2000) for _ in range(3)]
        rows += [dict(state=2, trim=4, first=window % 2, done=1, laps=36 - 22 * (window % 2), fcnt=1990)]
    for coarse in (64, 96, 80, 88):
        rows += [dict(state=3, coarse=coarse, fcnt_en=1) for _ in range(16)]
        rows += [dict(state=3, coarse=coarse, fcnt=(-(4 * coarse + 30)) % 2048)]
    rows += [dict(state=4, coarse=88, fine=32) for _ in range(20)]
    rows += [dict(state=5, coarse=88, fine=100 + k % 3, error_s=(30 - k) * 1e-12, lock=int(k > 40)) for k in range(60)]
    for index, row in enumerate(rows):
        row["time_s"] = index * period
    result = dict(n=24, lock_us=42 * period * 1e6, released_s=0.0, period_s=period,
                  registers=dict(trim=4, s=980, kf_khz=935, r=91), trace=cosim.trace_from_fields(rows))
    plots.cold_start(result, tmp_path / "cold_start.png", "tt", 4.1e-12)
    _small_png(tmp_path / "cold_start.png")


def test_temperature_ramp_plot_is_a_small_png(tmp_path):
    import math

    period = 4e-9
    rows = [dict(time_s=index * period, error_s=3e-12 * math.sin(index / 7), fine=100 + index // 40,
                 coarse=119 + index // 3000, temperature_c=-40 + 165 * index / 4000, lock=1)
            for index in range(4000)]
    rows[2500]["error_s"] = -20e-12
    result = dict(n=30, count_error="alternate_low", flags=0, peak_ps=20.0, period_s=period, released_s=0.0,
                  ramp_start_s=0.0, trace=cosim.trace_from_fields(rows))
    plots.temperature_ramp(result, tmp_path / "ramp.png", "ss_hot")
    _small_png(tmp_path / "ramp.png")
