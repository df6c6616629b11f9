import numpy as np
import pytest

from model import cosim, rtl
from model.plant import PlantParameters


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    cosim.build(folder)
    return folder


@pytest.mark.parametrize("values", [[(0, 5.0), (2, 3.0)], [(2, 3.0), (0, 5.0)]])
def test_worst_ramp_takes_each_figure_at_its_worst(values):
    assert cosim.worst_ramp(values) == (2, 5.0)


def test_worst_ramp_of_nothing_fails():
    with pytest.raises(cosim.CosimError):
        cosim.worst_ramp([])


def test_cold_start_locks_within_the_budget(folder, monkeypatch):
    monkeypatch.setattr(cosim, "_folder", lambda: folder)
    microseconds = cosim.cold_start(PlantParameters(), 24)
    assert 1.0 < microseconds < 6.0


def test_collapsed_step_raises(folder, monkeypatch):
    monkeypatch.setattr(cosim, "_folder", lambda: folder)
    with pytest.raises(cosim.CosimError, match="cal_fail"):
        cosim.cold_start(PlantParameters(step_s=0.3e-12, trim_step_s=0.03e-12), 24)


def test_scenario_error_is_reported(folder):
    results = cosim.run([("model.cosim:cold_start_scenario", PlantParameters(), {"n": 24, "unknown": 1})],
                        folder, name="garbled")
    assert results[0][0] == "error"
    assert "unknown" in results[0][1]


def test_missing_job_module_fails(folder):
    results = cosim.run([("model.nothing:here", PlantParameters(), {})], folder, name="missing")
    assert results[0][0] == "error"


def test_phase_step_starts_from_the_step_and_settles(folder, monkeypatch):
    monkeypatch.setattr(cosim, "_folder", lambda: folder)
    settled = cosim.phase_step(PlantParameters(), 24, rtl.gains()[:2])
    assert set(settled) == {(20e-12, 0.0), (-20e-12, 0.0)}
    for (step, _), (cycles, first) in settled.items():
        assert first == pytest.approx(step, abs=0.1e-12)
        assert 2 <= cycles <= 12


def test_windows_take_the_count_read_after_each_window():
    rows = [dict(state=3, fcnt_clr=1)]
    rows += [dict(state=3, coarse=64, fcnt_en=1, fcnt=(-(16 * k)) % 2048) for k in range(1, 17)]
    rows += [dict(state=3, coarse=64, fcnt=(-380) % 2048), dict(state=3, fcnt_clr=1)]
    rows += [dict(state=2, trim=5, first=1, fcnt_en=1, laps=7 * k, done=int(k == 2), fcnt=2000) for k in range(4)]
    rows += [dict(state=2, trim=5, first=1, laps=99, done=1, fcnt=(-20) % 2048)]
    found = cosim.windows(cosim.trace_from_fields(rows))
    assert [window["count"] for window in found] == [380, 20]
    assert [window["cycles"] for window in found] == [16, 4]
    assert [window["state"] for window in found] == [3, 2]
    assert found[0]["coarse"] == 64 and found[0]["laps"] == 0
    assert found[1]["trim"] == 5 and found[1]["first"] == 1 and found[1]["laps"] == 14


def _ramp(errors, before=(), period=4e-9):
    rows = [dict(time_s=index * period, error_s=error) for index, error in enumerate([*before, *errors])]
    return dict(trace=cosim.trace_from_fields(rows), ramp_start_s=len(before) * period, period_s=period)


@pytest.mark.parametrize("errors", [[1e-12, -7e-12, 3e-12], [3e-12, -7e-12, 1e-12]])
def test_ramp_peak_takes_the_largest_error_of_either_sign(errors):
    peak, row = cosim.ramp_peak(_ramp(errors, before=[-50e-12]))
    assert peak == pytest.approx(7e-12)
    assert row == 2


def test_ramp_peak_counts_an_unseen_edge_as_half_a_period():
    assert cosim.ramp_peak(_ramp([1e-12, float("nan")]))[0] == pytest.approx(2e-9)


def test_ramp_peak_of_no_ramp_cycle_fails():
    with pytest.raises(cosim.CosimError):
        cosim.ramp_peak(_ramp([], before=[1e-12]))


def test_traced_cold_start_is_the_untraced_one(folder, monkeypatch):
    monkeypatch.setattr(cosim, "_folder", lambda: folder)
    traced = cosim.cold_start_trace(PlantParameters(), 24)
    assert traced["lock_us"] == cosim.cold_start(PlantParameters(), 24)

    table = traced["trace"]
    states = cosim.column(table, "state")
    entered = [int(state) for index, state in enumerate(states) if index == 0 or state != states[index - 1]]
    assert entered == [0, 1, 2, 3, 4, 5]
    locked = np.flatnonzero(cosim.column(table, "lock") > 0.5)[0]
    period = traced["period_s"]
    assert cosim.column(table, "time_s")[locked] + period - traced["released_s"] == pytest.approx(
        traced["lock_us"] * 1e-6)
    registers = traced["registers"]
    exact = 1 / (PlantParameters().reference_hz * PlantParameters().step_at(registers["trim"]))
    assert registers["s"] == pytest.approx(exact, rel=0.05)
