import numpy as np
import pytest

from measure.divider import count_errors, counts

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
