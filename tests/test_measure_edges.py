import numpy as np
import pytest

from measure.edges import crossings, delays, duty_cycle, frequency, periods, transition_times


def square(period, duty, stop, step=0.1e-12, rise=10e-12, delay=0.0):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    voltage = np.clip(np.minimum(phase / rise, (high - phase) / rise + 1), 0, 1)
    return time, voltage


def test_rising_and_falling_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, voltage, 0.25) == pytest.approx([0.25])
    assert crossings(time, voltage, 0.25, rising=False) == pytest.approx([2.75])


def test_interpolation_on_an_uneven_grid():
    time = np.array([0.0, 0.1, 1.0, 1.05, 3.0])
    voltage = np.array([0.0, 0.0, 0.6, 0.7, 0.7])
    assert crossings(time, voltage, 0.3) == pytest.approx([0.1 + 0.9 * 0.5])


def test_sample_on_the_level_counts_once():
    time = np.arange(5.0)
    voltage = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(time, voltage, 0.5) == pytest.approx([1.0])
    assert crossings(time, voltage, 0.5, rising=False) == pytest.approx([3.0])


def test_square_wave_edges_periods_and_frequency():
    period = 1 / 6e9
    time, voltage = square(period, 0.3, 2e-9, delay=20e-12)
    rising = crossings(time, voltage, 0.5)
    falling = crossings(time, voltage, 0.5, rising=False)
    assert rising[0] == pytest.approx(20e-12 + 5e-12, abs=0.01e-12)
    assert falling[0] - rising[0] == pytest.approx(0.3 * period, abs=0.01e-12)
    assert periods(rising) == pytest.approx(np.full(rising.size - 1, period), abs=0.01e-12)
    assert frequency(time, voltage, 0.5) == pytest.approx(6e9, rel=1e-4)


def test_frequency_skips_start_up_edges():
    time = np.arange(0, 10e-9, 0.5e-12)
    slow = 1 / 2e9
    fast = 1 / 6e9
    start = 2e-9
    phase = np.where(time < start, time / slow, start / slow + (time - start) / fast)
    voltage = 0.5 - 0.5 * np.cos(2 * np.pi * phase)
    assert frequency(time, voltage, 0.5, skip=6) == pytest.approx(6e9, rel=1e-4)
    assert frequency(time, voltage, 0.5, skip=0) < 5.9e9


def test_periods_of_unequal_intervals_keep_their_order():
    assert periods([0.0, 1.0, 3.0, 6.0]) == pytest.approx([1.0, 2.0, 3.0])


@pytest.mark.parametrize("time, voltage", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_garbled_waveforms_raise(time, voltage):
    with pytest.raises(ValueError):
        crossings(time, voltage, 0.5)


def test_no_crossing_gives_no_edges_and_no_frequency():
    time = np.linspace(0, 1e-9, 101)
    voltage = np.full_like(time, 0.2)
    assert crossings(time, voltage, 0.5).size == 0
    with pytest.raises(ValueError):
        frequency(time, voltage, 0.5)


def test_too_few_edges_after_skip_raise():
    time, voltage = square(1e-9, 0.5, 3.5e-9)
    with pytest.raises(ValueError):
        frequency(time, voltage, 0.5, skip=3)


@pytest.mark.parametrize("edges", [[], [1.0], [0.0, np.nan, 2.0], [0.0, 2.0, 1.0], [0.0, 1.0, 1.0]])
def test_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        periods(edges)


def test_transition_times_of_unequal_rise_and_fall():
    time = np.array([0.0, 1.0, 11.0, 20.0, 24.0, 30.0])
    voltage = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert transition_times(time, voltage, 0.2, 0.8) == pytest.approx([6.0])
    assert transition_times(time, voltage, 0.2, 0.8, rising=False) == pytest.approx([2.4])


def test_transition_times_of_a_square_wave():
    time, voltage = square(1 / 6e9, 0.5, 1e-9, rise=10e-12, delay=3e-12)
    edges = transition_times(time, voltage, 0.2, 0.8)
    assert edges.size == 6
    assert edges == pytest.approx(np.full(6, 6e-12), abs=0.01e-12)


def test_transition_without_a_far_crossing_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        transition_times(time, 0.5 * time, 0.2, 0.8)
    with pytest.raises(ValueError):
        transition_times(time, time, 0.8, 0.2)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_both_ways(duty):
    time, voltage = square(1 / 6e9, duty, 2e-9, delay=7e-12)
    assert duty_cycle(time, voltage, 0.5) == pytest.approx(duty, abs=1e-4)


def test_duty_cycle_of_a_flat_line_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        duty_cycle(time, np.zeros_like(time), 0.5)


def test_delays_to_the_latest_cause():
    assert delays([1.0, 5.0, 9.0], [0.5, 1.2, 5.7, 9.3]) == pytest.approx([0.2, 0.7, 0.3])


@pytest.mark.parametrize("cause, effect", [([], [1.0]), ([1.0], []), ([2.0], [1.0]), ([1.0, np.nan], [2.0]), ([3.0, 1.0], [2.0])])
def test_garbled_delays_raise(cause, effect):
    with pytest.raises(ValueError):
        delays(cause, effect)
