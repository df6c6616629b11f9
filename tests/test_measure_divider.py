import numpy as np
import pytest

from measure.divider import count_errors, counts, high_widths, runts, schedule_errors

PERIOD = 1 / 6e9


def clock(cycles):
    return np.arange(cycles) * PERIOD


def test_counts_of_a_divide_by_24():
    edges = clock(200)
    divider = edges[5::24] + 12e-12
    assert list(counts(edges, divider)) == [24] * (divider.size - 1)


def test_divider_edge_after_its_clock_edge_is_not_counted_twice():
    edges = clock(100)
    divider = edges[[10, 30, 51, 71]] + 0.3 * PERIOD
    assert list(counts(edges, divider)) == [20, 21, 20]


def test_count_errors():
    assert count_errors([24, 24, 23, 24, 25], 24) == 2
    assert count_errors([24, 24], 24) == 0
    assert count_errors([20, 30], 30) == 1
    assert count_errors([30, 20], 30) == 1


@pytest.mark.parametrize("clock_edges, divider_edges", [
    (clock(100), []),
    (clock(100), [1e-9]),
    ([], [1e-10, 2e-10]),
    (clock(10), [0.5e-9, 3e-9]),
    (clock(100), [1e-9, np.nan]),
    (clock(100), [2e-9, 1e-9]),
])
def test_garbled_edges_raise(clock_edges, divider_edges):
    with pytest.raises(ValueError):
        counts(clock_edges, divider_edges)


@pytest.mark.parametrize("values, n", [([], 24), ([24, np.nan], 24), ([24, 24.5], 24), ([24], 0), ([24], 2.5)])
def test_garbled_counts_raise(values, n):
    with pytest.raises(ValueError):
        count_errors(values, n)


def divider_run(ratios_per_interval, lead=5):
    """Clock edges and the divider edges of a run whose intervals have the given counts."""
    edges = clock(lead + sum(ratios_per_interval) + 10)
    positions = lead + np.concatenate([[0], np.cumsum(ratios_per_interval)])
    return edges, edges[positions] + 0.3 * PERIOD


def test_schedule_followed_at_a_boundary():
    edges, divider = divider_run([20, 20, 20, 27, 27, 27])
    change = divider[2] + 5 * PERIOD
    assert schedule_errors(edges, divider, [0.0, change], [20, 27]) == 0


def test_schedule_one_interval_late_is_allowed():
    edges, divider = divider_run([20, 20, 20, 20, 27, 27])
    change = divider[2] + 5 * PERIOD
    assert schedule_errors(edges, divider, [0.0, change], [20, 27]) == 0


def test_schedule_two_intervals_late_is_an_error():
    edges, divider = divider_run([20, 20, 20, 20, 20, 27])
    change = divider[2] + 5 * PERIOD
    assert schedule_errors(edges, divider, [0.0, change], [20, 27]) == 1


def test_schedule_mixed_code_is_an_error():
    # 23 to 24 flips four bits, 19 is old low bits with the new high bit missing
    edges, divider = divider_run([23, 23, 19, 24, 24])
    change = divider[1] + 5 * PERIOD
    assert schedule_errors(edges, divider, [0.0, change], [23, 24]) == 1


def test_schedule_going_back_is_an_error():
    edges, divider = divider_run([23, 23, 24, 23, 24, 24])
    change = divider[1] + 5 * PERIOD
    assert schedule_errors(edges, divider, [0.0, change], [23, 24]) == 1


def test_schedule_repeated_ratio_in_both_orders():
    edges, divider = divider_run([20, 20, 30, 30, 20, 20])
    changes = [0.0, divider[1] + 3 * PERIOD, divider[3] + 3 * PERIOD]
    assert schedule_errors(edges, divider, changes, [20, 30, 20]) == 0
    edges, divider = divider_run([30, 30, 20, 20, 30, 30])
    changes = [0.0, divider[1] + 3 * PERIOD, divider[3] + 3 * PERIOD]
    assert schedule_errors(edges, divider, changes, [30, 20, 30]) == 0


@pytest.mark.parametrize("changes, ratios", [
    ([0.0, 1e-9], [20]),
    ([1e-9, 0.5e-9], [20, 24]),
    ([0.0, np.nan], [20, 24]),
    ([], []),
    ([5e-9], [20]),
])
def test_garbled_schedule_raises(changes, ratios):
    edges, divider = divider_run([20, 20, 20])
    with pytest.raises(ValueError):
        schedule_errors(edges, divider, changes, ratios)


def test_runts_of_clean_pulses_and_of_partial_ones():
    time = np.arange(12.0)
    clean = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 0], dtype=float)
    assert runts(time, clean, 0.2, 0.8) == 0
    low_runt = np.array([0, 0, 0.5, 0, 0, 1, 1, 0, 0, 0, 0, 0], dtype=float)
    assert runts(time, low_runt, 0.2, 0.8) == 1
    high_runt = np.array([1, 1, 0.5, 1, 1, 0, 0, 1, 0.6, 1, 1, 1], dtype=float)
    assert runts(time, high_runt, 0.2, 0.8) == 2


@pytest.mark.parametrize("time, voltage, low, high", [
    ([0.0, 1.0], [0.0], 0.2, 0.8),
    ([0.0, 1.0], [0.0, np.nan], 0.2, 0.8),
    ([0.0, 1.0], [0.0, 1.0], 0.8, 0.2),
    ([0.0, 1.0], [0.5, 0.5], 0.2, 0.8),
    ([0.0], [0.0], 0.2, 0.8),
])
def test_garbled_waveform_for_runts_raises(time, voltage, low, high):
    with pytest.raises(ValueError):
        runts(time, voltage, low, high)


def test_high_widths():
    rising = np.array([1.0, 5.0, 9.0])
    falling = np.array([0.5, 2.0, 7.0])
    assert list(high_widths(rising, falling)) == [1.0, 2.0]
    with pytest.raises(ValueError):
        high_widths([1.0, 2.0], [3.0])
    with pytest.raises(ValueError):
        high_widths([5.0], [1.0])
