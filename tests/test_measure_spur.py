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


def tie_amplitude(dbc):
    return 2 * 10 ** (dbc / 20) / (2 * np.pi * F_CARRIER)


def test_half_reference_tone_does_not_leak_over_an_odd_window():
    # a -60 dBc spur beside a -45 dBc tone at 125 MHz, over 7.3 reference periods
    ideal = np.arange(int(7.3 * 24)) / F_CARRIER
    edges = (ideal + tie_amplitude(-60) * np.sin(2 * np.pi * F_REF * ideal + 0.3)
             + tie_amplitude(-45) * np.sin(2 * np.pi * F_REF / 2 * ideal + 1.1))
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(-60, abs=0.1)


def test_spur_level_in_both_orders_of_tone_size():
    ideal = np.arange(10 * 24 + 5) / F_CARRIER
    for spur, tone in ((-60, -45), (-45, -60)):
        edges = (ideal + tie_amplitude(spur) * np.sin(2 * np.pi * F_REF * ideal)
                 + tie_amplitude(tone) * np.cos(2 * np.pi * F_REF / 2 * ideal))
        assert reference_spur_dbc(edges, F_REF) == pytest.approx(spur, abs=0.1)


def test_window_under_two_reference_periods_raises():
    with pytest.raises(ValueError):
        reference_spur_dbc(clock(int(1.8 * 24), 1e-12), F_REF)


def test_modulation_at_another_frequency_is_not_the_reference_spur():
    # 20 whole reference periods, 8 periods of the tone
    ideal = np.arange(481) / F_CARRIER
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
