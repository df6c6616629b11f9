import numpy as np
import pytest

from measure.settling import lock_cycle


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
