import numpy as np
import pytest

from measure.power import supply_power


def test_constant_draw():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.full_like(time, 0.7)
    current = np.full_like(time, -2e-3)
    assert supply_power(time, voltage, current, 0.2e-9, 0.8e-9) == pytest.approx(1.4e-3)


def test_sign_convention_of_an_absorbing_source():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.full_like(time, 0.7)
    assert supply_power(time, voltage, np.full_like(time, 1e-3), 0, 1e-9) == pytest.approx(-0.7e-3)


def test_uneven_grid_is_weighted_by_time():
    time = np.array([0.0, 0.1, 0.2, 0.3, 1.0])
    voltage = np.ones_like(time)
    current = np.array([-1.0, -1.0, -1.0, 0.0, 0.0])
    # 0.2 at full draw, then a ramp to zero over 0.1
    assert supply_power(time, voltage, current, 0.0, 1.0) == pytest.approx(0.25)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    voltage = np.ones_like(time)
    current = np.array([0.0, -2.0, 0.0])
    assert supply_power(time, voltage, current, 0.5, 1.5) == pytest.approx(1.5)
    assert supply_power(time, voltage, current, 0.0, 0.5) == pytest.approx(0.5)


def test_average_of_the_product_not_of_each_waveform():
    time = np.linspace(0, 1, 1001)
    voltage = 1 + 0.5 * np.sin(2 * np.pi * time)
    current = -(1 + 0.5 * np.sin(2 * np.pi * time))
    assert supply_power(time, voltage, current, 0, 1) == pytest.approx(1.125, rel=1e-4)


@pytest.mark.parametrize("time, voltage, current, start, stop", [
    ([], [], [], 0, 1),
    ([0, 1, 2], [1, 1], [1, 1, 1], 0, 1),
    ([0, 1, 2], [1, 1, 1], [1, np.nan, 1], 0, 1),
    ([0, 1, 2], [1, 1, 1], [1, 1, 1], 1, 0.5),
    ([0, 1, 2], [1, 1, 1], [1, 1, 1], 0, 3),
    ([0, 2, 1], [1, 1, 1], [1, 1, 1], 0, 1),
])
def test_garbled_inputs_raise(time, voltage, current, start, stop):
    with pytest.raises(ValueError):
        supply_power(time, voltage, current, start, stop)
