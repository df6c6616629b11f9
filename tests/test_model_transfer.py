import numpy as np
import pytest

from model import loop, noise, transfer


def parameters(**changes):
    values = dict(n=24, kf_hz=1e6, step_s=4e-12, t1_s=96e-12, gain_p=150, gain_i=50, acquisition_cycles=64,
                  latency_cycles=2)
    values.update(changes)
    return loop.LoopParameters(**values)


def sources(**changes):
    values = dict(dco_thermal_s=2.6e-17, dco_flicker_hz_s=0.0, reference_s=0.1e-12, tdc_s=0.1e-12)
    values.update(changes)
    return noise.Sources(**values)


def test_lanes_follow_the_scalar_loop_bit_for_bit():
    cases = [parameters(), parameters(gain_p=100, gain_i=33, kf_hz=1.3e6)]
    cycles = 3000
    walk, white = transfer.standard_draws(cycles + noise.SETTLE_CYCLES, 7)
    walks = [transfer.walk_rms(case, sources()) for case in cases]
    lanes = transfer.locked_lanes(cases, cases[0].quantiser(), walk, white, walks, np.hypot(0.1e-12, 0.1e-12))
    for index, case in enumerate(cases):
        run, _ = noise.locked_run(case, sources(), cycles, seed=7)
        assert np.array_equal(lanes.error_s[:, index], run.error_s)
        assert np.array_equal(lanes.half_laps[:, index], run.half_laps)


def test_lanes_refuse_mixed_latencies_and_calibrations():
    from model import gaincal
    walk, white = transfer.standard_draws(100, 1)
    cases = [parameters(), parameters(latency_cycles=1)]
    with pytest.raises(ValueError):
        transfer.locked_lanes(cases, cases[0].quantiser(), walk, white, 1e-13, 1e-13)
    cases = [parameters(calibration=gaincal.GainCalibration(lag=4))]
    with pytest.raises(ValueError):
        transfer.locked_lanes(cases, cases[0].quantiser(), walk, white, 1e-13, 1e-13,
                              calibration=gaincal.GainCalibration())


@pytest.mark.parametrize("relative", [0.7, 2.3])
def test_fit_recovers_the_gain_of_a_linear_loop(relative):
    case = parameters()
    frequencies = np.array([2e6, 4e6, 8e6])
    gain = relative * 2 / case.step_s
    _, known, _ = loop.responses(case, transfer.fitted_point(gain), frequencies)
    assert transfer.fitted_gain(case, frequencies, known) == pytest.approx(gain, rel=1e-3)
    assert transfer.fitted_gain(case, frequencies, known, magnitude=True) == pytest.approx(gain, rel=1e-3)


def test_crossing_is_interpolated_between_the_tones_that_straddle_it():
    frequencies = np.array([1e6, 2e6, 4e6])
    level = np.array([-1.0, -2.0, -5.0]) - 10 * np.log10(2) + 3
    crossing = transfer.crossing_3db(frequencies, 10 ** (level / 20))
    assert crossing == pytest.approx(2e6 * 2 ** (1 / 3), rel=1e-9)
    with pytest.raises(ValueError):
        transfer.crossing_3db(frequencies, np.ones(3))
    with pytest.raises(ValueError):
        transfer.crossing_3db(frequencies, np.full(3, 0.1))


def test_bandwidth_agrees_with_a_direct_sweep():
    # the direct sweep is one tone a lane at 0.12 of the spread, the reference that the two-pass fit replaces
    case = parameters()
    walk = transfer.walk_rms(case, sources())
    fitted, margin, gain, _ = transfer.loop_transfer_figures([case] * 3, sources(), np.full(3, walk), seed=3)
    assert np.ptp(fitted) == 0.0
    frequencies = fitted[0] * np.array([0.7, 0.85, 1.0, 1.18, 1.4])
    magnitudes = []
    for seed in (1, 2):
        tones, transfers, spreads, _ = transfer.measured_transfers(
            [case] * 5, sources(), np.full(5, walk), frequencies[:, None], np.full(5, 0.12 * 0.9e-12), seed=seed)
        magnitudes.append(np.abs(transfers[:, 0]))
    swept = transfer.crossing_3db(tones[:, 0], np.mean(magnitudes, axis=0))
    assert fitted[0] == pytest.approx(swept, rel=0.08)
    assert 1.2 < gain[0] * case.step_s / 2 < 4
    assert 50 < margin[0] < 80


def test_more_dco_noise_lowers_the_bandwidth():
    case = parameters()
    walk = transfer.walk_rms(case, sources())
    bandwidths, _, _, _ = transfer.loop_transfer_figures([case, case], sources(), walk * np.sqrt([1.0, 10.0]),
                                                         cycles=16384)
    assert bandwidths[1] < 0.6 * bandwidths[0]


@pytest.mark.parametrize("ratio, expected", [(1.0, (1.0, 10.0)), (0.25, (0.25, 10.0)), (2.0, (1.0, 20.0))])
def test_noise_range_spans_both_estimates(ratio, expected):
    assert noise.noise_range(ratio) == expected
    with pytest.raises(ValueError):
        noise.noise_range(0.0)


def test_noise_range_reads_the_ratio_when_called(monkeypatch):
    monkeypatch.setattr(noise, "TRANSIENT_THERMAL_RATIO", 3.0)
    assert noise.noise_range() == (1.0, 30.0)


def test_scaled_sources_scale_thermal_and_flicker_alone():
    base = sources(dco_flicker_hz_s=1e-12)
    louder = noise.scaled(base, 10.0)
    assert louder.dco_thermal_s == pytest.approx(10 * base.dco_thermal_s)
    assert louder.dco_flicker_hz_s == pytest.approx(10 * base.dco_flicker_hz_s)
    assert louder.reference_s == base.reference_s and louder.tdc_s == base.tdc_s
