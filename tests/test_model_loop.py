import control
import numpy as np
import pytest

from model import loop, rtl
from model.tdc import OperatingPoint

STEP = 4e-12


def parameters(**changes):
    values = dict(n=24, kf_hz=1e6, step_s=STEP, t1_s=96e-12, gain_p=299, gain_i=100, acquisition_cycles=64,
                  latency_cycles=2)
    values.update(changes)
    return loop.LoopParameters(**values)


def reference_loop(proportional, integral, latency, frequencies, period=4e-9):
    z = np.exp(2j * np.pi * frequencies * period)
    return (proportional + integral / (1 - 1 / z)) * z ** -latency / (z - 1)


def test_filter_coefficients_follow_the_rtl_scaling():
    # scale = 125000 * 24 * 2^16 / (1000 * 1000) = 196608
    assert rtl.filter_coefficients(24, 1000, 1e6, 299, 100) == (3674112, 76800)
    assert rtl.filter_coefficients(30, 1000, 1e6, 299, 100)[0] == pytest.approx(3674112 * 30 / 24, rel=1e-5)


def test_gains_per_cycle_when_calibration_is_exact():
    proportional, integral = loop.loop_gains(parameters(), tdc=3 * STEP)
    assert proportional == pytest.approx(299 / 4096, rel=2e-3)
    assert integral == pytest.approx(100 / 65536, rel=2e-3)


def test_an_operating_point_sets_the_tdc_gain():
    point = OperatingPoint(spread_s=1e-12, gain=1.5 * 2 / STEP, noise_variance=0.0)
    assert loop.tdc_gain(parameters(), point) == point.gain
    assert loop.loop_gains(parameters(), point)[0] == pytest.approx(1.5 * 299 / 4096, rel=2e-3)
    assert loop.bandwidth(parameters(), point) > loop.bandwidth(parameters(), 3 * STEP)


def test_gain_errors_scale_the_loop():
    exact = loop.loop_gains(parameters(), 3 * STEP)[0]
    assert loop.loop_gains(parameters(kf_hz=2e6, kf_stored_hz=1e6), 3 * STEP)[0] == pytest.approx(2 * exact, rel=1e-3)
    assert loop.loop_gains(parameters(s_stored=2000), 3 * STEP)[0] == pytest.approx(exact / 2, rel=1e-3)
    tracking = np.array(loop.loop_gains(parameters(), 3 * STEP))
    acquiring = np.array(loop.loop_gains(parameters(), 3 * STEP, acquire=True))
    assert acquiring == pytest.approx(np.array(rtl.acquisition_gear()) * tracking)


@pytest.mark.parametrize("latency", [1, 2, 3])
def test_margin_and_bandwidth_against_direct_evaluation(latency):
    chosen = parameters(latency_cycles=latency)
    proportional, integral = loop.loop_gains(chosen, 3 * STEP)
    grid = np.logspace(5, 8, 200001)
    values = reference_loop(proportional, integral, latency, grid)
    crossing = np.flatnonzero(np.abs(values) < 1)[0]
    margin = 180 + np.degrees(np.angle(values[crossing]))
    closed = np.abs(values / (1 + values))
    bandwidth = grid[np.flatnonzero(closed < 1 / np.sqrt(2))[0]]
    assert loop.phase_margin(chosen, 3 * STEP) == pytest.approx(margin, abs=0.05)
    assert loop.bandwidth(chosen, 3 * STEP) == pytest.approx(bandwidth, rel=1e-3)
    _, python_control_margin, _, _ = control.margin(loop.open_loop(chosen, 3 * STEP))
    assert loop.phase_margin(chosen, 3 * STEP) == pytest.approx(python_control_margin, abs=0.05)


def test_latency_costs_margin_in_order():
    margins = [loop.phase_margin(parameters(latency_cycles=latency), 3 * STEP) for latency in (1, 2, 3)]
    assert margins[0] > margins[1] > margins[2]
    assert margins[0] - margins[1] == pytest.approx(360 * 3.0e6 * 4e-9, abs=1.5)


def test_quantiser_gain_widens_the_loop_at_small_jitter():
    # the average gain, never the linear 1/step, sets the bandwidth
    assert loop.bandwidth(parameters(), STEP / 8) > 2 * loop.bandwidth(parameters(), 3 * STEP)


def test_crossing_time_interpolates_between_edges():
    assert loop.crossing_time([8, 6, 4, 2, 0]) == pytest.approx(3.0)
    assert loop.crossing_time([8, 4, 0, 0]) == pytest.approx(1.5)
    assert loop.crossing_time([-8, -6, -4, -2, 0]) == pytest.approx(3.0)
    assert loop.crossing_time([8, -8, 0]) == pytest.approx(0.375)


@pytest.mark.parametrize("errors", [[8, 7, 6, 5, 4, 3], [0, 0, 0], [8, np.nan, 0], [8]])
def test_crossing_time_refuses_runs_that_do_not_settle(errors):
    with pytest.raises(ValueError):
        loop.crossing_time(errors)


@pytest.mark.parametrize("latency", [1, 2])
def test_quarter_time_matches_the_linear_loop_when_quantisation_is_fine(latency):
    # a 0.01 ps step and a 1 kHz fine LSB make the quantisers negligible against a 1 ps phase step
    chosen = parameters(step_s=0.01e-12, t1_s=1e-12, kf_hz=1e3, kf_stored_hz=1e3, latency_cycles=latency,
                        acquisition_cycles=0, s_stored=400000)
    kp, ki = chosen.coefficients()
    scale = 2 / chosen.step_s * chosen.kf_hz * chosen.period / chosen.frequency / 2 ** 24
    proportional, integral = kp * scale, ki * scale
    errors, accumulated, corrections = [1e-12], 0.0, []
    for k in range(60):
        accumulated += integral * errors[k]
        corrections.append(proportional * errors[k] + accumulated)
        applied = corrections[k - latency] if k >= latency else 0.0
        errors.append(errors[k] - applied)
    expected = loop.crossing_time(errors)
    assert loop.quarter_time(chosen, 1e-12, acquire=False) == pytest.approx(expected, abs=0.1)


def test_quarter_time_of_a_negative_step_mirrors_a_positive_one():
    chosen = parameters()
    positive = loop.quarter_time(chosen, 20e-12)
    negative = loop.quarter_time(chosen, -20e-12)
    assert 2 < positive < 20
    assert negative == pytest.approx(positive, abs=1.0)


def test_parameters_outside_their_range_are_refused():
    with pytest.raises(ValueError):
        parameters(n=31)
    with pytest.raises(ValueError):
        parameters(step_s=0.0)
    with pytest.raises(ValueError):
        parameters(latency_cycles=0)


def test_lock_cycles_counts_from_the_first_conversion():
    settings = parameters()
    assert loop.lock_cycles(settings, 1e-12) == 0
    assert 0 < loop.lock_cycles(settings, 40e-12) <= 40


def test_a_loop_without_gain_fails_at_the_latest_cycle():
    settings = parameters(gain_p=0, gain_i=0)
    assert loop.lock_cycles(settings, 0.0, frequency_error_hz=2e6, cycles=60) > 40
    assert loop.lock_cycles(settings, 0.0, frequency_error_hz=2e6, cycles=30) == 31


def test_lock_cycles_worst_names_its_case():
    cycles, error, offset = loop.lock_cycles_worst(parameters(), errors_s=(-60e-12, 20e-12), offsets_hz=(0.0, 2e6))
    assert cycles == max(loop.lock_cycles(parameters(), e, f) for e in (-60e-12, 20e-12) for f in (0.0, 2e6))
    assert cycles == loop.lock_cycles(parameters(), error, offset)
