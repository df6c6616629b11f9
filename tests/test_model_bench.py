import numpy as np
import pytest

from benches import model as bench
from model import loop, noise

REFERENCE = 250e6


class Tuning:
    """A DCO whose period is linear in the switched capacitance: 2.8 to 12.6 GHz, R = 150 fine LSBs."""

    def __init__(self, fmin=2.8e9, fmax=12.6e9, r=150.0):
        self.fmin, self.fmax, self.step = fmin, fmax, r
        self.tau = (1 / fmin - 1 / fmax) / (127 * r + 255)
        self.start_coarse = 64
        self.slope_per_kelvin = -0.0009
        self.points = [(coarse, fine, self.frequency(coarse, fine)) for coarse in (0, 64, 127) for fine in (0, 255)]

    def frequency(self, coarse, fine):
        return 1 / (1 / self.fmax + ((127 - coarse) * self.step + 255 - fine) * self.tau)

    def kf(self, coarse):
        return self.frequency(coarse, 129) - self.frequency(coarse, 128)

    def r(self, coarse):
        return self.step


def blocks(**changes):
    table = tuple((96e-12 + (code - 4) * 0.4e-12, 4e-12 + (code - 4) * 0.4e-12) for code in range(8))
    values = dict(tuning=Tuning(), errors_s=(np.arange(-20, 20) + 0.5) * 1e-12, slow_s=96e-12, step_s=4e-12,
                  trim_table=table)
    values["codes"] = np.where(values["errors_s"] >= 0, 1, -1) * np.maximum(np.ceil(np.abs(values["errors_s"]) / 4e-12), 1)
    values.update(changes)
    return bench.Blocks(**values)


def sources():
    return noise.Sources(dco_thermal_s=5e-18, dco_flicker_hz_s=1e-12, reference_s=0.1e-12, tdc_s=0.1e-12)


def test_bands_used_hold_the_target_in_their_tracking_window():
    tuning = Tuning()
    bands = bench.bands_used(tuning, 6e9)
    assert len(bands) >= 1
    for coarse in bands:
        assert tuning.frequency(coarse, 24) <= 6e9 <= tuning.frequency(coarse, 231)
    assert tuning.frequency(min(bands) - 1, 231) < 6e9 < tuning.frequency(max(bands) + 1, 24)
    assert list(bench.coarse_codes(tuning)) == list(range(128))


def test_lock_point_reaches_the_target_with_the_local_slope():
    tuning = Tuning()
    coarse = bench.bands_used(tuning, 6e9)[0]
    fine, slope = bench.lock_point(tuning, coarse, 6e9)
    low = int(fine)
    assert tuning.frequency(coarse, low) <= 6e9 <= tuning.frequency(coarse, low + 1)
    assert slope == pytest.approx(tuning.frequency(coarse, low + 1) - tuning.frequency(coarse, low))
    with pytest.raises(ValueError):
        bench.lock_point(tuning, 0, 6e9)


def test_stored_kf_brackets_the_counted_gain_by_two_counts():
    tuning = Tuning()
    coarse = bench.bands_used(tuning, 6e9)[0]
    low, high = bench.stored_kf(tuning, coarse, REFERENCE)
    average = (tuning.frequency(coarse, 224) - tuning.frequency(coarse, 32)) / 192
    per_count = REFERENCE / 128 / 192
    # floor(span) - 1 and ceil(span) + 1 counts, stored in whole kHz
    assert low < average < high
    assert high - low == pytest.approx(3 * per_count, abs=1e3)
    assert average - low < 2 * per_count + 1e3 and high - average < 2 * per_count + 1e3


def test_stored_s_brackets_the_exact_value():
    low, high = bench.stored_s(4e-12, 6e9, REFERENCE)
    assert low < 1000 < high
    # half a lap of 41.7 and one count of 24 DCO cycles
    assert high - 1000 == pytest.approx(1000 * (0.5 / 41.67 + 1 / 24), abs=1)


def test_loop_figures_pick_the_worst_case_in_either_order(monkeypatch):
    cases = list(bench.loop_cases(blocks()))
    assert {label[0] for label, _ in cases} == set(range(20, 31))
    forward = bench.loop_figures(blocks(), sources(), None, cycles=4096)
    monkeypatch.setattr(bench, "loop_cases", lambda chosen: iter(cases[::-1]))
    backward = bench.loop_figures(blocks(), sources(), None, cycles=4096)
    assert forward == backward
    assert forward["bw_min"].value < forward["bw_max"].value
    assert forward["bw_min_noise"].value < forward["bw_min"].value
    assert forward["bw_min_noise"].noise_factor == noise.noise_range()[1]
    assert forward["bw_max_noise"].value >= forward["bw_max"].value
    assert forward["bw_min"].noise_factor == 1.0
    assert 20 < forward["pm_min"].value < 90
    report = bench.loop_report(forward)
    assert report["bw_min_mhz"] == pytest.approx(forward["bw_min"].value / 1e6)
    assert (report["bw_min_noise_n"], report["bw_min_noise_band"]) == forward["bw_min_noise"].case
    assert "bw_6ghz_n" not in report and "pm_6ghz_deg" in report
    assert "multiplier_max" not in forward


def test_loop_figures_with_the_calibration_report_its_multiplier():
    figures = bench.loop_figures(blocks(), sources(), cycles=4096)
    assert figures["multiplier_max"].noise_factor == noise.noise_range()[1]
    assert figures["multiplier_min"].value < figures["multiplier_max"].value
    assert 2e6 < figures["bw_min_noise"].value < figures["bw_max_noise"].value < 8e6


def test_a_target_no_band_reaches_is_refused():
    narrow = blocks(tuning=Tuning(fmin=5.5e9, fmax=6.5e9))
    with pytest.raises(ValueError):
        list(bench.loop_cases(narrow))


def test_plant_takes_what_no_block_run_measures_from_the_corner_case():
    from model import plant
    fast = bench.plant_parameters(blocks(), sources(), "ff_cold", -40.0)
    typical = bench.plant_parameters(blocks(), sources(), "tt", 25.0)
    case = plant.load(bench.CASES / "plant_ff_cold.toml")
    for name in bench.CASE_FIGURES:
        assert getattr(fast, name) == getattr(case, name)
        assert "plant_ff_cold.toml" in fast.source[name]
    assert fast.rearm_delay_s < typical.rearm_delay_s
    assert fast.step_s == typical.step_s == 4e-12
    assert fast.trim_table == blocks().trim_table
    assert fast.step_at(5) == pytest.approx(4.4e-12)


@pytest.mark.parametrize("figures", ["cold_start,colds_tart", ""])
def test_an_unknown_or_empty_figure_list_is_refused(figures):
    with pytest.raises(SystemExit):
        bench.main(["--plots", "unused", "--replot", "unused.pickle", "--figures", figures])


def _traced_ramp(peak_ps, judged_ps, n=30):
    from model import cosim
    table = np.zeros((3, len(cosim.TRACE_FIELDS)))
    table[:, cosim.TRACE_FIELDS.index("time_s")] = np.arange(3) * 4e-9
    table[:, cosim.TRACE_FIELDS.index("error_s")] = [1e-12, peak_ps * 1e-12, 2e-12]
    return dict(n=n, count_error="alternate", flags=0, peak_ps=judged_ps, period_s=4e-9, released_s=0.0,
                ramp_start_s=0.0, trace=table)


def test_the_ramp_plot_refuses_a_trace_that_is_not_the_judged_ramp(tmp_path, monkeypatch):
    from model import cosim, plots
    drawn = []
    monkeypatch.setattr(plots, "temperature_ramp", lambda result, *args, **kwargs: drawn.append(result))
    monkeypatch.setattr(cosim, "ramp_traces", lambda parameters, divides: [_traced_ramp(9.0, 9.0, 20),
                                                                           _traced_ramp(12.0, 12.0)])
    bench.draw(blocks(), sources(), tmp_path, ["temperature_ramp"])
    assert [result["n"] for result in drawn] == [30]

    monkeypatch.setattr(cosim, "ramp_traces", lambda parameters, divides: [_traced_ramp(12.0, 11.0)])
    with pytest.raises(ValueError, match="peaks at"):
        bench.draw(blocks(), sources(), tmp_path, ["temperature_ramp"])
