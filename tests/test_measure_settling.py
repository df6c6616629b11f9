import numpy as np
import pytest

from measure.settling import lock_cycle, quarter_time, settled_quarter_time, trajectory_rms, window_cycles


def test_settles_after_the_last_bad_cycle():
    laps = [9, -6, 4, -3, 2, -1, 1, 1, -2, 1]
    counts = [24] * 10
    assert lock_cycle(laps, counts, 24) == 4


def test_a_wrong_count_delays_lock():
    laps = [1] * 10
    counts = [24, 24, 24, 25, 24, 24, 24, 24, 24, 24]
    assert lock_cycle(laps, counts, 24) == 4


def test_either_bad_figure_counts_in_both_orders():
    counts = [24, 24, 23, 24, 24, 24]
    laps = [1, 1, 1, 1, -3, 1]
    assert lock_cycle(laps, counts, 24) == 5
    assert lock_cycle(laps[::-1], counts[::-1], 24) == 4


def test_negative_laps_use_their_magnitude():
    assert lock_cycle([1, -3, 1, 1], [20] * 4, 20) == 2
    assert lock_cycle([1, 3, 1, 1], [20] * 4, 20) == 2


def test_limit_is_inclusive_and_can_be_changed():
    laps = [5, 3, 2, -2, 2]
    assert lock_cycle(laps, [30] * 5, 30) == 2
    assert lock_cycle(laps, [30] * 5, 30, limit=3) == 1


def test_locked_from_the_start_and_never_locked():
    assert lock_cycle([1, -1, 1], [24] * 3, 24) == 0
    assert lock_cycle([1, 1, 5], [24] * 3, 24) == 4
    assert lock_cycle([1, 1, 1], [24, 24, 25], 24) == 4


@pytest.mark.parametrize("laps, counts", [
    ([], []),
    ([1, 1], [24]),
    ([1, np.nan], [24, 24]),
    ([1, 1], [24, np.nan]),
])
def test_garbled_inputs_raise(laps, counts):
    with pytest.raises(ValueError):
        lock_cycle(laps, counts, 24)


@pytest.mark.parametrize("limit", [np.nan, np.inf, -1])
def test_limit_that_is_not_a_number_raises(limit):
    with pytest.raises(ValueError):
        lock_cycle([1, 1], [24, 24], 24, limit=limit)


@pytest.mark.parametrize("n", [np.nan, 24.5, 0])
def test_divide_ratio_that_is_not_a_whole_number_raises(n):
    with pytest.raises(ValueError):
        lock_cycle([1, 1], [24, 24], n)


def test_quarter_time_of_a_geometric_decay():
    errors = 20e-12 * 0.5 ** np.arange(8)
    # 20 ps halves each cycle, so 5 ps is reached at cycle 2 exactly and the crossing is interpolated
    assert quarter_time(errors) == pytest.approx(2.0, abs=1e-9)
    errors = 20e-12 * 0.8 ** np.arange(12)
    expected = 6 + (0.8 ** 6 - 0.25) / (0.8 ** 6 - 0.8 ** 7)
    assert quarter_time(errors) == pytest.approx(expected, abs=1e-9)


def test_quarter_time_of_a_swing_through_zero_in_both_signs():
    # 6 ps to -3 ps passes 5 ps a ninth of the way along
    errors = np.array([20, 12, 6, -3, 1, 0.5]) * 1e-12
    assert quarter_time(errors) == pytest.approx(2 + 1 / 9, abs=1e-9)
    assert quarter_time(-errors) == pytest.approx(2 + 1 / 9, abs=1e-9)


def test_quarter_time_of_an_overshoot_beyond_the_band():
    # 8 ps to -12 ps passes through the band within the cycle
    errors = np.array([20, 8, -12, 1]) * 1e-12
    assert quarter_time(errors) == pytest.approx(1 + 3 / 20, abs=1e-9)


def test_quarter_time_of_a_slow_and_a_fast_decay_in_both_orders():
    slow = 20e-12 * 0.9 ** np.arange(30)
    fast = 20e-12 * 0.5 ** np.arange(30)
    assert quarter_time(slow) > 3 * quarter_time(fast)
    assert quarter_time(fast) < quarter_time(slow) / 3


@pytest.mark.parametrize("errors", [
    [20e-12],
    [0.0, 1e-12, 0.0],
    [20e-12, np.nan, 1e-12],
    [20e-12, 18e-12, 16e-12, 15e-12],
])
def test_quarter_time_refuses_garbled_or_unsettled_runs(errors):
    with pytest.raises(ValueError):
        quarter_time(errors)


def test_window_closes_after_the_hold_and_not_before_the_shortest():
    good = [False] * 6 + [True] * 30
    assert window_cycles(good, 16, 26, 40) == 26
    good = [False] * 15 + [True] * 30
    assert window_cycles(good, 16, 26, 40) == 31


def test_window_of_a_late_lock_shows_the_whole_hold():
    good = [True] * 20 + [False] + [True] * 20 + [False] * 3 + [True] * 20
    assert window_cycles(good, 16, 26, 40) == 37


def test_window_closes_at_the_first_bad_cycle_from_the_latest_on():
    good = [True] * 10 + [False] * 50
    assert window_cycles(good, 16, 26, 40) == 41
    assert lock_cycle([0 if value else 9 for value in good[:41]], [24] * 41, 24) > 40


def test_window_without_a_hold_is_the_shortest():
    assert window_cycles([False, True] * 8, 0, 10, 10) == 10


def test_window_not_yet_closed_is_none():
    assert window_cycles([True] * 20, 16, 26, 40) is None


def test_window_limits_out_of_order_raise():
    with pytest.raises(ValueError):
        window_cycles([True] * 30, 16, 10, 40)


def test_settled_quarter_time_is_taken_about_the_settled_value():
    # 20 ps settling to -6 ps: the step is 26 ps, so the error must come within 6.5 ps of -6 ps
    errors = -6e-12 + 26e-12 * 0.5 ** np.arange(20)
    assert settled_quarter_time(errors) == pytest.approx(2.0, abs=1e-3)
    assert quarter_time(errors) < settled_quarter_time(errors)


def test_settled_quarter_time_needs_cycles_beyond_the_settled_window():
    with pytest.raises(ValueError):
        settled_quarter_time(np.ones(9), last=8)


def test_trajectory_rms_over_the_first_cycles():
    first = np.zeros(20)
    second = np.r_[np.full(15, 2e-12), np.full(5, 100e-12)]
    assert trajectory_rms(first, second) == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        trajectory_rms(first[:10], second)
