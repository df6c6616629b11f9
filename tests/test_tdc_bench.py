import numpy as np
import pytest

from benches import tdc


def test_high_time_covers_the_slowest_measured_conversion():
    # at tt and ss_hot a conversion finished at most 2.29 fast laps after the reference edge, beyond one lap for
    # each step of error, and the capture wants a lap more
    lap, step = 89.4e-12, 3.69e-12
    for error in np.arange(-20, 21) * step / 4:
        assert tdc.high_time(error, step, lap) > (2.29 + abs(error) / step + 1) * lap


@pytest.mark.parametrize("lap, rearm_end", [(89.4e-12, 231e-12), (131.4e-12, 398e-12), (63.0e-12, 129e-12)])
def test_rearm_time_ends_after_the_rearm(lap, rearm_end):
    assert tdc.rearm_time(lap) > rearm_end + 60e-12


def test_count_step_takes_its_points_a_lap_at_every_corner():
    for lap in (63.0e-12, 89.4e-12, 131.4e-12):
        assert lap / tdc.count_step(lap) == pytest.approx(tdc.COUNT_POINTS_A_LAP)
        assert tdc.count_step(lap) > lap / tdc.CONVERSION_POINTS_A_LAP


def test_bin_centres_lie_half_a_step_inside_each_code():
    errors, codes = tdc.centres(4e-12)
    assert sorted(codes) == [-5, -3, -1, 1, 3, 5]
    for error, code in zip(errors, codes):
        assert error / 4e-12 == pytest.approx(code - 0.5 * np.sign(code))
