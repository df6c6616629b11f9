import numpy as np
import pytest

from measure.spur import reference_spur_dbc

F_CARRIER = 6e9
F_REF = 250e6


def clock(cycles, tie=0.0, phase=0.0, offset=1e-9):
    ideal = offset + np.arange(cycles) / F_CARRIER
    return ideal + tie * np.sin(2 * np.pi * F_REF * ideal + phase)


def test_known_modulation():
    expected = 20 * np.log10(np.pi * F_CARRIER * 0.1e-12)
    assert reference_spur_dbc(clock(480, 0.1e-12), F_REF) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-54.5, abs=0.05)


def test_twice_the_modulation_is_6_db_higher():
    small = reference_spur_dbc(clock(480, 0.1e-12), F_REF)
    large = reference_spur_dbc(clock(480, 0.2e-12, phase=1.0), F_REF)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_window_of_a_fractional_number_of_reference_periods():
    expected = 20 * np.log10(np.pi * F_CARRIER * 1e-12)
    assert reference_spur_dbc(clock(437, 1e-12, phase=0.4), F_REF) == pytest.approx(expected, abs=0.1)


def test_modulation_at_another_frequency_is_not_the_reference_spur():
    ideal = np.arange(480) / F_CARRIER
    edges = ideal + 1e-12 * np.sin(2 * np.pi * 100e6 * ideal)
    assert reference_spur_dbc(edges, F_REF) < -70


def test_clean_clock_is_far_below():
    assert reference_spur_dbc(clock(480), F_REF) < -150


@pytest.mark.parametrize("edges", [
    [],
    clock(5),
    np.where(np.arange(480) == 7, np.nan, clock(480)),
    clock(480)[::-1],
    clock(12),
])
def test_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        reference_spur_dbc(edges, F_REF)


def test_reference_above_half_the_clock_raises():
    with pytest.raises(ValueError):
        reference_spur_dbc(clock(480), 4e9)
