import numpy as np
import pytest

from measure.oscillator import PeriodFit, TooFewEdges, counted_periods, slope_per_kelvin, worst_overlap


def ring(frequency, stop, start=0.3e-9, step=0.5e-12, slow=None, slow_for=0.0):
    """Sine that starts at `start`, optionally at a slower frequency for its first `slow_for` s."""
    time = np.arange(0, stop, step)
    running = np.clip(time - start, 0, None)
    if slow is None:
        phase = running * frequency
    else:
        phase = np.where(running < slow_for, running * slow,
                         slow_for * slow + (running - slow_for) * frequency)
    voltage = np.where(time > start, 0.35 - 0.35 * np.cos(2 * np.pi * phase), 0.0)
    return time, voltage


def test_counts_exactly_the_periods_asked_for():
    time, voltage = ring(1.6e9, 6e-9)
    hertz, first, last = counted_periods(time, voltage, 0.35, 2, 4, start=0.3e-9)
    assert hertz == pytest.approx(1.6e9, rel=1e-4)
    assert last - first == pytest.approx(4 / 1.6e9, rel=1e-4)
    assert first == pytest.approx(0.3e-9 + (2 + 0.25) / 1.6e9, rel=1e-4)


def test_skipped_start_up_edges_are_not_counted():
    time, voltage = ring(6e9, 3e-9, slow=3e9, slow_for=1e-9)
    hertz, _, _ = counted_periods(time, voltage, 0.35, 3, 6, start=0.3e-9)
    assert hertz == pytest.approx(6e9, rel=1e-4)
    early, _, _ = counted_periods(time, voltage, 0.35, 0, 6, start=0.3e-9)
    assert early < 5e9


def test_edges_before_the_start_are_ignored():
    time, voltage = ring(5e9, 3e-9)
    glitch = (time > 0.05e-9) & (time < 0.06e-9)
    voltage = np.where(glitch, 0.7, voltage)
    hertz, first, _ = counted_periods(time, voltage, 0.35, 0, 4, start=0.2e-9)
    assert hertz == pytest.approx(5e9, rel=1e-4)
    assert first > 0.3e-9


def test_a_short_run_reports_the_edges_it_saw():
    time, voltage = ring(2e9, 2e-9)
    with pytest.raises(TooFewEdges) as caught:
        counted_periods(time, voltage, 0.35, 2, 6, start=0.3e-9)
    edges = caught.value.edges
    assert edges.size == 4
    assert np.diff(edges) == pytest.approx([0.5e-9] * 3, rel=1e-4)


def test_missing_or_garbled_waveforms_fail():
    time, voltage = ring(6e9, 2e-9)
    with pytest.raises(ValueError):
        counted_periods(time, voltage[:-1], 0.35, 2, 4)
    with pytest.raises(ValueError):
        counted_periods(time, np.where(time > 1e-9, np.nan, voltage), 0.35, 2, 4)
    with pytest.raises(ValueError):
        counted_periods(time, voltage, 0.35, 2, 0)
    with pytest.raises(TooFewEdges):
        counted_periods(time, np.zeros_like(time), 0.35, 0, 1)


def test_slope_sign_and_scale():
    assert slope_per_kelvin(6.0e9, 5.94e9, 20, 30) == pytest.approx(-0.06 / 5.97 / 10, rel=1e-9)
    assert slope_per_kelvin(5.94e9, 6.0e9, 20, 30) > 0
    with pytest.raises(ValueError):
        slope_per_kelvin(6e9, 6e9, 25, 25)
    with pytest.raises(ValueError):
        slope_per_kelvin(float("nan"), 6e9, 20, 30)


def test_worst_overlap_in_either_order():
    pairs = [(5.10e9, 5.06e9), (5.20e9, 5.19e9), (5.40e9, 5.30e9)]
    assert worst_overlap(pairs) == pytest.approx((0.01e9, 1))
    assert worst_overlap(pairs[::-1]) == pytest.approx((0.01e9, 1))
    assert worst_overlap([(5.0e9, 5.02e9), (6e9, 5.9e9)]) == pytest.approx((-0.02e9, 0))
    with pytest.raises(ValueError):
        worst_overlap([])
    with pytest.raises(ValueError):
        worst_overlap([(5e9, float("nan"))])


def synthetic(coarse, fine):
    x = (127 - coarse) / 127
    y = (255 - fine) / 255
    return 1 / (75e-12 + 300e-12 * x + 20e-12 * x**2 + y * (3e-12 + 1e-12 * x))


def test_period_fit_recovers_a_known_law():
    codes = [(c, f) for c in (0, 20, 45, 64, 90, 110, 127) for f in (0, 128, 255)]
    fit = PeriodFit([(c, f, synthetic(c, f)) for c, f in codes])
    assert fit.frequency(77, 200) == pytest.approx(synthetic(77, 200), rel=1e-9)
    assert fit.frequency(np.array([3, 120]), np.array([17, 240])) == pytest.approx(
        [synthetic(3, 17), synthetic(120, 240)], rel=1e-9)
    assert fit.frequency(127, 255) > fit.frequency(126, 255) > fit.frequency(126, 0)


def test_period_fit_refuses_too_few_or_bad_points():
    with pytest.raises(ValueError):
        PeriodFit([(c, 0, synthetic(c, 0)) for c in range(0, 127, 10)])
    with pytest.raises(ValueError):
        PeriodFit([(c, 0, synthetic(c, 0)) for c in range(0, 127, 10)] + [(64, 255, synthetic(64, 255))])
    with pytest.raises(ValueError):
        PeriodFit([(c, 128, synthetic(c, 128)) for c in range(3)])
    codes = [(c, f) for c in (0, 20, 45, 64, 90, 110, 127) for f in (0, 255)] + [(30, 30)]
    with pytest.raises(ValueError):
        PeriodFit([(c, f, -1.0 if c == 30 else synthetic(c, f)) for c, f in codes])
