import numpy as np
import pytest
from scipy.stats import norm

from model.tdc import Quantiser, SATURATED_HALF_LAPS, regression_point

STEP = 4e-12


def ideal_curve(step=STEP, offset=0.0):
    errors = np.arange(-20, 21) * step / 4
    laps = np.maximum(np.ceil(np.abs(errors - offset) / step - 1e-9), 1)
    return errors, np.where(errors - offset >= 0, laps, -laps).astype(int)


def test_ideal_vernier_has_unit_gain_and_uniform_noise():
    quantiser = Quantiser(STEP)
    assert quantiser.relative_gain(2 * STEP) == pytest.approx(1.0, abs=1e-3)
    assert quantiser.noise_variance(2 * STEP) == pytest.approx(STEP ** 2 / 12, rel=1e-2)


def test_small_jitter_gives_relay_gain():
    # only the jump of two half laps at zero is seen: gain 2 phi(0) / sigma half laps per second
    quantiser = Quantiser(STEP)
    jitter = STEP / 10
    expected = 2 * norm.pdf(0) / jitter * STEP / 2
    assert quantiser.relative_gain(jitter) == pytest.approx(expected, rel=1e-3)
    assert quantiser.relative_gain(jitter) == pytest.approx(3.99, abs=0.01)


def test_wide_first_bins_lower_the_gain():
    # codes +-1 reach two steps, as in the first cut's transfer curve
    errors = np.arange(-20, 21) * STEP / 4
    laps = np.maximum(np.ceil(np.abs(errors) / STEP - 1e-9) - 1, 1)
    laps[np.abs(errors) <= 2 * STEP] = 1
    codes = np.where(errors >= 0, laps, -laps).astype(int)
    quantiser = Quantiser(STEP, errors, codes)
    jitter = STEP
    # jumps: 2 at zero, 2 at +-2, +-3, +-4, +-5 steps (breakpoints midway between quarter-step samples)
    points = np.array([0, 2, 3, 4, 5]) * STEP - STEP / 8
    expected = 2 * norm.pdf(points[0] / jitter)
    expected += sum(2 * norm.pdf(point / jitter) + 2 * norm.pdf((point + STEP / 4) / jitter) for point in points[1:])
    gain = quantiser.relative_gain(jitter)
    assert gain < Quantiser(STEP).relative_gain(jitter) - 0.2
    assert gain == pytest.approx(expected / jitter * STEP / 2, rel=0.1)


def test_offset_curve_moves_the_operating_point_with_its_sign():
    later = Quantiser(STEP, *ideal_curve(offset=STEP / 2))
    earlier = Quantiser(STEP, *ideal_curve(offset=-STEP / 2))
    assert later.operating_point(STEP / 3) == pytest.approx(STEP / 2 - STEP / 8, abs=STEP / 8)
    assert earlier.operating_point(STEP / 3) == pytest.approx(-STEP / 2 - STEP / 8, abs=STEP / 8)
    assert later.operating_point(STEP / 3) > 0 > earlier.operating_point(STEP / 3)


def test_half_lap_codes_and_saturation():
    quantiser = Quantiser(STEP, limit_s=60e-12)
    codes = quantiser.half_laps([-1e-9, -50e-12, -0.1e-12, 0.1e-12, 3.9e-12, 4.1e-12, 1e-9])
    assert list(codes) == [-SATURATED_HALF_LAPS, -25, -1, 1, 1, 3, SATURATED_HALF_LAPS]


@pytest.mark.parametrize("errors, codes", [
    (np.arange(-4, 4) * 1e-12, np.array([-4, -3, -2, -1, 0, 1, 2, 3])),
    (np.arange(-4, 4) * 1e-12, np.array([4, 3, 2, 1, -1, -2, -3, -4])),
    (np.arange(-4, 4) * 1e-12, np.array([-4, -3, -2, -1, 1, 2, 3])),
    (np.array([0, 1, 2, np.nan]) * 1e-12, np.array([1, 1, 2, 2])),
    (np.array([0, 1, 1, 2]) * 1e-12, np.array([1, 1, 2, 2])),
])
def test_garbled_curves_are_refused(errors, codes):
    with pytest.raises(ValueError):
        Quantiser(STEP, errors, codes)


def test_missing_jitter_is_refused():
    with pytest.raises(ValueError):
        Quantiser(STEP).average_gain(0.0)


def test_regression_point_of_a_linear_code():
    errors = np.linspace(-3, 3, 101) * STEP
    point = regression_point(errors, 2 * errors / STEP)
    assert point.gain == pytest.approx(2 / STEP)
    assert point.relative_gain(STEP) == pytest.approx(1.0)
    assert point.noise_variance == pytest.approx(0.0, abs=1e-30)
    assert point.spread_s == pytest.approx(np.std(errors))


def test_regression_point_of_a_quantiser_under_wide_jitter():
    errors = np.random.default_rng(4).normal(0.0, 3 * STEP, 200000)
    point = regression_point(errors, Quantiser(STEP).half_laps(errors))
    assert point.relative_gain(STEP) == pytest.approx(1.0, abs=0.01)
    assert point.noise_variance == pytest.approx(STEP ** 2 / 12, rel=0.05)


def test_regression_point_of_a_relay_matches_the_gaussian_slope():
    # for a Gaussian error the regression and the slope of the expected code agree
    errors = np.random.default_rng(5).normal(0.0, STEP / 10, 200000)
    point = regression_point(errors, Quantiser(STEP).half_laps(errors))
    assert point.relative_gain(STEP) == pytest.approx(Quantiser(STEP).relative_gain(STEP / 10), rel=0.02)


@pytest.mark.parametrize("errors, codes", [
    (np.arange(32) * 1e-13, np.arange(31)),
    (np.full(32, 1e-12), np.ones(32)),
    (np.arange(32) * 1e-13, -np.arange(32)),
    (np.append(np.arange(31) * 1e-13, np.nan), np.arange(32)),
    (np.arange(8) * 1e-13, np.arange(8)),
])
def test_garbled_runs_are_refused(errors, codes):
    with pytest.raises(ValueError):
        regression_point(errors, codes)


def test_offset_shifts_the_ideal_vernier_outside_the_measured_curve():
    step = 4e-12
    errors = np.array([-1.5, -0.5, 0.5, 1.5]) * step - 1e-12
    quantiser = Quantiser(step, errors, [-2, -1, 1, 2], offset_s=-1e-12)
    # 3.9 steps above the offset reads 4 laps, 7 half laps, though 3.9 steps less 1 ps above zero would not
    assert quantiser.half_laps(3.9 * step - 1e-12) == 7
    assert quantiser.half_laps(-3.9 * step - 1e-12) == -7
    ideal = Quantiser(step, offset_s=-1e-12)
    assert ideal.half_laps(-0.9e-12) == 1
    assert ideal.half_laps(-1.1e-12) == -1
