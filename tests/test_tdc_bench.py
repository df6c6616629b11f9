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


def test_the_other_end_of_the_temperature_range():
    assert tdc.other_end(125) == -40
    assert tdc.other_end(-40) == 125
    assert tdc.other_end(25) is None


def test_start_cases_wait_for_the_first_catch_past_one_slow_period():
    (_, first), (_, full) = tdc.start_cases(144e-12, 88.4e-12, 4.14e-12)
    assert first["first"] and not full.get("first")
    assert first["interval"] == full["interval"] == 144e-12
    assert first["laps"] == pytest.approx(55.6 / 4.14)


@pytest.mark.parametrize("reads, difference, error", [
    (((15, 1, 1, 0.0), (36, 1, 1, 0.0)), 21, 0.353),
    # a first catch that stopped on its first lap
    (((1, 1, 1, 0.0), (36, 1, 1, 0.0)), 35, 13.647),
    # the two swapped
    (((36, 1, 1, 0.0), (15, 1, 1, 0.0)), -21, 42.353),
])
def test_normalisation_takes_full_less_first_against_the_ring_ratio(reads, difference, error):
    figures, failures = tdc.normalisation("start_", 144e-12, 88.4e-12, 4.14e-12, reads, 88.4 / 4.14)
    assert figures["start_t1_over_step_by_first"] == difference
    assert figures["start_normalisation_error_laps"] == pytest.approx(error, abs=1e-3)
    assert figures["start_edges_passed"] == 1
    assert not failures


def test_an_unfinished_normalisation_conversion_fails():
    _, failures = tdc.normalisation("other_", 144e-12, 88.4e-12, 4.14e-12, ((15, 1, 0, 0.0), (36, 1, 1, 0.0)), 21.4)
    assert failures == ["other_first did not finish"]


def ring(time, period, start):
    phase = np.clip(time - start, 0, None) / period
    return np.where((time >= start) & (phase % 1 < 0.5), 0.7, 0.0)


def test_converting_ratio_reads_the_rings_up_to_the_stop(monkeypatch):
    # slow edges every 90 ps and fast ones every 86 ps from 1 ns, and the stop at 3 ns: T1/step is 22.5
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    time = np.arange(0, 4e-9, 0.5e-12)
    table = {"time": time, "xtdc.slow1": ring(time, 90e-12, 0.9e-9), "xtdc.fast1": ring(time, 86e-12, 1.0e-9),
             "xtdc.stop": np.where(time >= 3e-9, 0.7, 0.0)}
    assert tdc.converting_ratio(table, 1.0e-9) == pytest.approx(22.5, rel=0.01)
    # the rings swapped give a negative step
    table["xtdc.slow1"], table["xtdc.fast1"] = table["xtdc.fast1"], table["xtdc.slow1"]
    assert tdc.converting_ratio(table, 1.0e-9) < 0


def test_a_conversion_with_no_stop_has_no_converting_ratio(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    time = np.arange(0, 4e-9, 0.5e-12)
    table = {"time": time, "xtdc.slow1": ring(time, 90e-12, 0.9e-9), "xtdc.fast1": ring(time, 86e-12, 1.0e-9),
             "xtdc.stop": np.zeros_like(time)}
    with pytest.raises(tdc.ng.SimulationError):
        tdc.converting_ratio(table, 1.0e-9)


def patterned(time, periods, start):
    """A ring whose laps take the given periods in turn from start."""
    edges = [start]
    while edges[-1] < time[-1]:
        edges.append(edges[-1] + periods[(len(edges) - 1) % len(periods)])
    high = np.zeros_like(time)
    for rise, fall in zip(edges, np.array(edges[1:]) - 10e-12):
        high[(time >= rise) & (time < rise + (fall - rise) / 2)] = 0.7
    return high


def test_ring_periods_are_taken_over_whole_patterns_of_four_laps(monkeypatch):
    # laps of 119.4, 119.5, 119.8 and 119.9 ps in turn: a multiple of four laps gives their mean exactly
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    time = np.arange(0, 2e-9, 0.25e-12)
    laps = (119.4e-12, 119.5e-12, 119.8e-12, 119.9e-12)
    table = {"time": time, "xtdc.slow1": patterned(time, laps, 0.1e-9), "xtdc.fast1": patterned(time, laps, 0.1e-9)}
    slow, fast = tdc.periods(table, 0.05e-9, 0.05e-9 + 6.9 * 119.65e-12)
    assert slow == pytest.approx(np.mean(laps), rel=1e-4)
    slow, _ = tdc.segment_periods(table, 0.3e-9, 0.3e-9 + 5.5 * 119.65e-12)
    assert slow == pytest.approx(np.mean(laps), rel=1e-4)
    with pytest.raises(tdc.ng.SimulationError):
        tdc.periods(table, 0.05e-9, 0.05e-9 + 4.5 * 119.65e-12)
    with pytest.raises(tdc.ng.SimulationError):
        tdc.segment_periods(table, 0.3e-9, 0.3e-9 + 3.5 * 119.65e-12)


def table_of(ratios, slow=100e-12):
    return {code: (slow, slow - slow / ratio, slow / ratio) for code, ratio in enumerate(ratios)}


@pytest.mark.parametrize("ratios, aim, code", [
    # evenly spaced codes: the largest code whose T1/step is above the aim
    ((40, 32, 27, 23, 20.03, 17.8, 16, 14.7), 20, 4),
    ((40, 32, 27, 23, 20.03, 17.8, 16, 14.7), 21, 3),
    # a step too large at every code ends on code 0, and one too small on code 7
    ((19, 17, 15, 13, 12, 11, 10, 9), 20, 0),
    ((60, 55, 50, 45, 40, 35, 32, 30), 20, 7),
])
def test_the_bisection_follows_ctrl(ratios, aim, code):
    chosen, ratio = tdc.bisection(table_of(ratios), aim)
    assert chosen == code
    assert ratio == pytest.approx(ratios[code])


def test_trim_figures_give_both_roundings_of_the_reading():
    figures = tdc.trim_figures("other_", table_of((40, 32, 27, 23, 20.03, 17.8, 16, 14.7)))
    assert figures["other_trim_chosen"] == 4
    assert figures["other_trim_chosen_rounded_down"] == 3
    assert sorted(tdc.trimmed_ratios(figures, "other_")) == pytest.approx([20.03, 23])
    assert figures["other_trim7_step_ps"] == pytest.approx(100 / 14.7)


def test_a_trim_table_too_short_for_the_rings_is_run_again_longer(monkeypatch):
    calls = []

    def table(folder, max_step, netlist, header, window, segment, name):
        calls.append((window, segment, name))
        if len(calls) == 1:
            raise tdc.TooFewLaps("xtdc.slow1 made too few laps")
        return {4: (1.0, 0.9, 0.1)}

    monkeypatch.setattr(tdc, "_trim_table", table)
    assert tdc.trim_table(None, 1e-12) == {4: (1.0, 0.9, 0.1)}
    assert calls[1][0] == pytest.approx(calls[0][0] * tdc.TRIM_STRETCH)
    assert calls[1][1] == pytest.approx(tdc.TRIM_SEGMENT * tdc.TRIM_STRETCH)
    assert calls[1][2] == "trim_table_long"


def test_a_failed_simulation_is_not_run_again(monkeypatch):
    def table(*arguments):
        raise tdc.ng.SimulationError("ngspice stopped")

    monkeypatch.setattr(tdc, "_trim_table", table)
    with pytest.raises(tdc.ng.SimulationError):
        tdc.trim_table(None, 1e-12)
