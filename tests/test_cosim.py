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
