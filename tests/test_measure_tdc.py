import numpy as np
import pytest

from measure.tdc import bin_widths, conversion_time, signed_codes, vernier_step, worst_bin_error


def quantise(errors, step):
    """An ideal Vernier TDC: the lap on which the fast edge passes, never zero."""
    errors = np.asarray(errors)
    return np.sign(errors) * np.ceil(np.abs(errors) / step)


def test_step_of_an_ideal_converter_over_both_signs():
    errors = np.linspace(-60e-12, 60e-12, 41)
    errors = errors[errors != 0]
    assert vernier_step(errors, quantise(errors, 3.5e-12)) == pytest.approx(3.5e-12, rel=0.03)
    wide = np.linspace(-160e-12, 160e-12, 81)
    wide = wide[wide != 0]
    assert vernier_step(wide, quantise(wide, 10e-12)) == pytest.approx(10e-12, rel=0.03)


@pytest.mark.parametrize("step", [4.5e-12, 10e-12])
def test_short_span_is_refused(step):
    errors = np.linspace(-60e-12, 60e-12, 41)
    errors = errors[errors != 0]
    with pytest.raises(ValueError, match="15 a side"):
        vernier_step(errors, quantise(errors, step))


def test_one_sign_only_is_refused():
    errors = np.linspace(3e-12, 60e-12, 30)
    with pytest.raises(ValueError, match="15 a side"):
        vernier_step(errors, quantise(errors, 3e-12))


def test_swapped_sign_gives_a_negative_step():
    errors = np.linspace(-80e-12, 80e-12, 20)
    assert vernier_step(errors, -quantise(errors, 5e-12)) == pytest.approx(-5e-12, rel=0.03)


def test_exact_lines_a_side():
    errors = np.array([-20.0, -18.0, 18.0, 20.0])
    assert vernier_step(errors, np.sign(errors) * (np.abs(errors) - 2)) == pytest.approx(1.0)


@pytest.mark.parametrize("errors, codes", [
    ([], []),
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([2.0, 2.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [4.0, 4.0, 4.0]),
])
def test_garbled_fits_raise(errors, codes):
    with pytest.raises(ValueError):
        vernier_step(errors, codes)


def test_signed_codes():
    assert list(signed_codes([3, 5, 1, 0], [1, 0, 0, 1])) == [3, -5, -1, 0]


@pytest.mark.parametrize("laps, sign", [
    ([], []),
    ([1, 2], [1]),
    ([1, -2], [1, 1]),
    ([1, 2.5], [1, 1]),
    ([1, 2], [1, 2]),
    ([1, np.nan], [1, 0]),
])
def test_garbled_codes_raise(laps, sign):
    with pytest.raises(ValueError):
        signed_codes(laps, sign)


def test_conversion_times():
    start = np.array([0.0, 4e-9, 8e-9])
    done = np.array([1.2e-9, 5.9e-9, 8.3e-9])
    assert conversion_time(start, done) == pytest.approx([1.2e-9, 1.9e-9, 0.3e-9])


def test_done_edge_before_start_is_ignored():
    assert conversion_time([1e-9], [0.5e-9, 2.5e-9]) == pytest.approx([1.5e-9])


@pytest.mark.parametrize("start, done", [
    ([], [1e-9]),
    ([0.0], []),
    ([0.0, 4e-9], [1e-9]),
    ([0.0, 4e-9], [5e-9, 6e-9]),
    ([0.0, np.nan], [1e-9, 5e-9]),
    ([4e-9, 0.0], [1e-9, 5e-9]),
])
def test_unfinished_or_garbled_conversions_raise(start, done):
    with pytest.raises(ValueError):
        conversion_time(start, done)


def test_bins_of_an_ideal_converter_are_one_step_wide():
    step = 4e-12
    errors = (np.arange(-20, 21) + 0.5) * step / 4
    widths = bin_widths(errors, quantise(errors, step), step / 4)
    assert sorted(widths) == [-4, -3, -2, -1, 1, 2, 3, 4, 5]
    assert all(width == pytest.approx(step) for width in widths.values())
    assert worst_bin_error(widths, step) == pytest.approx(0.0, abs=1e-9)


def test_doubled_bins_around_zero_read_one_step_off():
    step = 4e-12
    errors = (np.arange(-20, 21) + 0.5) * step / 4
    codes = np.sign(errors) * np.maximum(1, np.ceil(np.abs(errors) / step) - 1)
    widths = bin_widths(errors, codes, step / 4)
    assert widths[1] == pytest.approx(2 * step)
    assert widths[-1] == pytest.approx(2 * step)
    assert worst_bin_error(widths, step) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bin_in_either_order(order):
    widths = dict(zip([1, 2, 3][::order], [1.3, 0.4, 1.1][::order]))
    assert worst_bin_error(widths, 1.0) == pytest.approx(0.6)


@pytest.mark.parametrize("errors, codes, spacing", [
    ([0.0, 1.0, 2.0], [1, 2, 3], 0.0),
    ([0.0, 1.0], [1, 2], 1.0),
    ([0.0, 1.0, 2.0], [1, 2], 1.0),
    ([0.0, 1.0, 2.0, 3.0], [1, 3, 2, 4], 1.0),
    ([0.0, 1.0, 3.0, 4.0], [1, 2, 3, 4], 1.0),
    ([0.0, 1.0, 2.0, 3.0], [1, 2.5, 3, 4], 1.0),
    ([0.0, np.nan, 2.0, 3.0], [1, 2, 3, 4], 1.0),
])
def test_garbled_sweeps_raise(errors, codes, spacing):
    with pytest.raises(ValueError):
        bin_widths(errors, codes, spacing)


def test_no_bins_raise():
    with pytest.raises(ValueError):
        worst_bin_error({}, 1.0)
