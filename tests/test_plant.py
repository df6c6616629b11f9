import math

import numpy as np
import pytest

from model.plant import COUNT_MODULUS, Controls, Plant, PlantParameters, load

REFERENCE = 250e6
N = 24


def flat(frequency=N * REFERENCE, **values):
    """A plant whose DCO runs at one frequency at every code, with the divider edge placed by retime_delay_s."""
    table = np.full((128, 256), frequency)
    settings = dict(frequency_table=table, start_delay_s=0.0, retime_delay_s=0.0, slope_per_kelvin=0.0,
                    step_s=4e-12, slow_period_s=90e-12, trim_step_s=0.4e-12, conversion_overhead_s=100e-12)
    settings.update(values)
    return PlantParameters(**settings)


def running(**values):
    return Controls(dco_en=1, coarse=64, fine=128, n=N, fcnt_clr=1, **values)


def normal_outputs(parameters, cycles=4):
    plant = Plant(parameters)
    for _ in range(cycles):
        outputs = plant.step(running())
    return plant, outputs


def test_law_ends_and_direction():
    parameters = PlantParameters(fmin_hz=2.8e9, fmax_hz=12.6e9, coarse_step_lsb=150)
    assert parameters.frequency(0, 0) == pytest.approx(2.8e9)
    assert parameters.frequency(127, 255) == pytest.approx(12.6e9)
    assert parameters.frequency(64, 129) > parameters.frequency(64, 128)
    assert parameters.frequency(65, 128) > parameters.frequency(64, 128)
    # one coarse step is R fine steps of period
    period = lambda c, f: 1 / parameters.frequency(c, f)
    assert (period(64, 128) - period(65, 128)) / (period(64, 128) - period(64, 129)) == pytest.approx(150)


def test_temperature_slows_the_dco():
    parameters = flat(slope_per_kelvin=-0.001, temperature_c=25.0)
    plant = Plant(parameters)
    plant.hold_temperature(125.0)
    assert plant.dco_frequency(64, 128) == pytest.approx(N * REFERENCE / 1.1)
    plant.hold_temperature(-40.0)
    assert plant.dco_frequency(64, 128) == pytest.approx(N * REFERENCE / 0.935)
    plant.hold_temperature(26.0)
    assert plant.dco_frequency(64, 128) == pytest.approx(N * REFERENCE / 1.001, rel=1e-9)
    plant.ramp(-40.0, 125.0, 1e-3)
    assert plant.temperature() == -40.0
    plant.time += 0.5e-3
    assert plant.temperature() == pytest.approx(42.5)
    plant.time += 1e-3
    assert plant.temperature() == 125.0


@pytest.mark.parametrize("error, laps, sign", [(10e-12, 3, 1), (-10e-12, 3, 0), (2e-12, 1, 1), (-2e-12, 1, 0),
                                              (60e-12, 15, 1), (-60e-12, 15, 0)])
def test_tdc_reads_the_divider_edge(error, laps, sign):
    # a late divider edge reads sign 1; ceil(|e| / 4 ps) laps, never zero
    shift = error % (1 / REFERENCE)
    plant, outputs = normal_outputs(flat(retime_delay_s=shift))
    assert plant.error == pytest.approx(error)
    assert outputs[:3] == (laps, sign, 1)


@pytest.mark.parametrize("error", [1.9e-9, -1.9e-9, 30e-12, -30e-12])
def test_divider_phase_is_signed_around_the_reference(error):
    plant, _ = normal_outputs(flat(retime_delay_s=error % (1 / REFERENCE)))
    assert plant.divider_phase() == pytest.approx(error)


def test_unfinished_conversion_reads_done_low():
    # 300 ps at 4 ps a lap and 86 ps a fast lap ends 6.5 ns later, after the capture
    plant, outputs = normal_outputs(flat(retime_delay_s=300e-12))
    assert outputs[2] == 0
    assert outputs[1] == 1


def test_conversion_just_inside_the_capture():
    # 80 ps: 20 laps of 86 ps and the overhead end at 1.90 ns, before the capture at 2.0 ns
    plant, outputs = normal_outputs(flat(retime_delay_s=80e-12))
    assert outputs[:3] == (20, 1, 1)
    plant, outputs = normal_outputs(flat(retime_delay_s=80e-12, reference_duty=0.45))
    assert outputs[2] == 0


def test_transfer_curve_replaces_the_quantiser_near_zero():
    errors = np.arange(-20, 21) * 1e-12
    codes = np.where(errors >= 0, 7, -7)
    parameters = flat(retime_delay_s=3e-12, transfer_errors_s=tuple(errors), transfer_codes=tuple(codes))
    assert normal_outputs(parameters)[1][:3] == (7, 1, 1)
    parameters = flat(retime_delay_s=1 / REFERENCE - 3e-12, transfer_errors_s=tuple(errors),
                      transfer_codes=tuple(codes))
    assert normal_outputs(parameters)[1][:3] == (7, 0, 1)


def test_wide_bins_near_zero_follow_the_curve():
    # a first-cut-like curve whose +-1 bins are two steps wide: 6 ps at a 4 ps step reads one lap, 10 ps reads 3
    steps = np.arange(-20, 21) / 4
    codes = np.where(np.abs(steps) < 2, 1, np.ceil(np.abs(steps)).astype(int)) * np.where(steps >= 0, 1, -1)
    curve = dict(transfer_errors_s=tuple(steps * 4e-12), transfer_codes=tuple(int(code) for code in codes))
    assert normal_outputs(flat(retime_delay_s=6e-12, **curve))[1][:3] == (1, 1, 1)
    assert normal_outputs(flat(retime_delay_s=10e-12, **curve))[1][:3] == (3, 1, 1)
    assert normal_outputs(flat(retime_delay_s=1 / REFERENCE - 6e-12, **curve))[1][:3] == (1, 0, 1)


@pytest.mark.parametrize("errors, codes", [((0.0, 1e-12), (1,)), ((0.0, 1e-12), (1, 0)), ((math.nan, 1e-12), (1, 2))])
def test_garbled_transfer_curve_fails(errors, codes):
    with pytest.raises(ValueError):
        Plant(flat(transfer_errors_s=errors, transfer_codes=codes))


def test_stopped_dco_gives_no_conversion():
    plant = Plant(flat())
    outputs = plant.step(Controls(dco_en=0))
    assert outputs[:3] == (0, 1, 0)


def calibrate(parameters, arm_cycle=2, cycles=12, frequency=None):
    plant = Plant(parameters)
    for cycle in range(cycles):
        clr = int(cycle == arm_cycle - 1)
        outputs = plant.step(running(cal=1, clr=clr))
    return outputs


def test_calibration_reads_one_dco_period():
    # 6 GHz: 166.7 ps at 4 ps a lap is 42 laps
    assert calibrate(flat())[:3] == (42, 1, 1)
    # 5 GHz: 200 ps is 50 laps
    assert calibrate(flat(frequency=5e9))[:3] == (50, 1, 1)


def test_one_period_catches_twice():
    # 166.7 ps against a 90 ps slow period: one slow edge passes, the first catch is at 19.2 laps and the stop
    # at 41.7, so the laps between them are T1/step = 22.5 rounded by the two quantisations
    plant = Plant(flat())
    first, stop, passed = plant.catches(1 / 6e9)
    assert (first, stop, passed) == (20, 42, 1)
    first, stop, passed = plant.catches(100e-12, trim=6)
    assert passed == 1
    assert stop - first == pytest.approx(90.8 / 4.8, abs=1)


@pytest.mark.parametrize("interval, first, stop", [
    # 1.63 T1: the fast release comes 56.7 ps after slow edge 1, past the slow ring's 43.2 ps high time, and the
    # first catch of edge 1 comes after (146.7 - 90) / 4 = 14.2 laps
    (146.7e-12, 15, 37),
    # 2.5 T1: two slow edges pass, and the first catch is still that of edge 1, after 33.75 laps
    (225e-12, 34, 57),
])
def test_first_catch_is_of_the_edge_after_the_first_passed(interval, first, stop):
    assert Plant(flat()).catches(interval)[:2] == (first, stop)


def test_first_catch_of_less_than_one_slow_period_stops_on_the_first_lap():
    # 0.95 T1: no slow edge passes, and lap 1 rises 81.5 ps after the slow release, with the slow ring low, so it is
    # judged ahead of slow edge 1
    assert Plant(flat()).catches(85.5e-12) == (1, 22, 0)


def test_stop_on_first_catch_reads_short():
    # a stop on the first catch reads 20 laps for one DCO period rather than 42
    assert calibrate(flat(stop_on_first_catch=True))[:3] == (20, 1, 1)


def test_first_catch_mode_reads_the_part_past_the_passed_edge():
    # with tdc_first high the same period reads 20 laps, and 42 - 20 is T1/step rounded
    plant = Plant(flat())
    for cycle in range(12):
        outputs = plant.step(running(cal=1, first=1, clr=int(cycle == 1)))
    assert outputs[:3] == (20, 1, 1)


def test_collapsed_step_overflows_in_calibration():
    # 166.7 ps at 1.1 ps a lap needs 152 laps, past the 7-bit counter
    outputs = calibrate(flat(step_s=1.1e-12, trim_step_s=0.1e-12), cycles=40)
    assert outputs[2] == 0


TABLE = tuple((90e-12 + code * 0.5e-12, (code - 1) * 1e-12) for code in range(8))


def test_a_trim_table_is_scaled_to_the_step_and_period_at_code_4():
    parameters = flat(trim_table=TABLE, step_s=6e-12, slow_period_s=184e-12)
    assert parameters.step_at(4) == pytest.approx(6e-12)
    assert parameters.step_at(7) == pytest.approx(12e-12)
    assert parameters.slow_period_at(4) == pytest.approx(184e-12)
    assert parameters.slow_period_at(0) == pytest.approx(180e-12)


def test_a_trim_code_without_a_positive_step_overflows():
    # code 1 of the table has no step and code 0 a negative one, so the fast ring never catches the slow one
    for trim in (0, 1):
        plant = Plant(flat(trim_table=TABLE, step_s=3e-12))
        for cycle in range(40):
            outputs = plant.step(running(cal=1, clr=int(cycle == 1), trim=trim))
        assert outputs[2] == 0


@pytest.mark.parametrize("table", [TABLE[:7], ((90e-12, 1e-12),) * 4 + ((90e-12, 0.0),) + ((90e-12, 1e-12),) * 3])
def test_a_trim_table_needs_eight_codes_and_a_step_at_code_4(table):
    with pytest.raises(ValueError):
        flat(trim_table=table)


def test_arm_between_q1_and_q2_waits_for_the_next_pair():
    # divider edges 10 ps before every reference edge, so the arm at the reference edge falls between q1 and q2
    parameters = flat(retime_delay_s=1 / REFERENCE - 10e-12)
    assert calibrate(parameters)[:3] == (42, 1, 1)
    outputs = calibrate(PlantParameters(**{**parameters.__dict__, "b_after_a": False}), cycles=40)
    assert outputs[2] == 0


def window(parameters, on=3, length=8, cycles=14):
    plant = Plant(parameters)
    values = []
    for cycle in range(cycles):
        enabled = int(on <= cycle < on + length)
        values.append(plant.step(Controls(dco_en=1, coarse=64, fine=128, n=N, fcnt_en=enabled,
                                          fcnt_clr=int(cycle == 0)))[3])
    return values


def test_counter_counts_down_from_zero():
    # 8 reference cycles at 6.01 GHz are 192.32 DCO cycles, read as 2048 - 192
    values = window(flat(frequency=6.01e9))
    assert values[0] == 0
    assert values[-1] == COUNT_MODULUS - 192


def test_counter_wraps_past_2048_cycles():
    # 128 cycles at 6.01 GHz are 3077 DCO cycles, read as (2048 - 3077) mod 2048
    values = window(flat(frequency=6.01e9), length=128, cycles=134)
    assert values[-1] == (-3077) % COUNT_MODULUS


@pytest.mark.parametrize("mode, counts", [("high", (193, 193)), ("low", (192, 192)),
                                          ("alternate", (193, 192)), ("alternate_low", (192, 193))])
def test_counter_worst_case_errors(mode, counts):
    # 192.32 cycles a window: one count high rounds up, one low rounds down
    parameters = flat(frequency=6.01e9, count_error=mode)
    plant = Plant(parameters)
    read = []
    for cycle in range(24):
        enabled = int(1 <= cycle < 9 or 12 <= cycle < 20)
        clear = int(cycle in (0, 10, 11))
        value = plant.step(Controls(dco_en=1, coarse=64, fine=128, n=N, fcnt_en=enabled, fcnt_clr=clear))[3]
        if cycle in (9, 20):
            read.append((-value) % COUNT_MODULUS)
    assert tuple(read) == counts


def test_divider_takes_a_new_n_at_its_next_edge():
    plant = Plant(flat())
    for _ in range(3):
        plant.step(running())
    before = [edge for edge, _ in plant.edges]
    controls = running()
    controls.n = 20
    for _ in range(3):
        plant.step(controls)
    edges = [edge for edge, _ in plant.edges]
    gaps = np.diff(edges) * N * REFERENCE
    assert gaps[len(before) - 1] == pytest.approx(N)
    assert gaps[-1] == pytest.approx(20)


def test_case_files_load(tmp_path):
    text = "[plant]\ncorner = 'tt'\nstep_s = 4e-12\n[source]\nstep_s = 'tdc bench, tt'\n"
    (tmp_path / "good.toml").write_text(text)
    assert load(tmp_path / "good.toml").step_s == 4e-12


@pytest.mark.parametrize("text", [
    "[plant]\nstep_s = 4e-12\n",
    "[plant]\nstep = 4e-12\n[source]\nstep = 'tdc bench'\n",
    "[plant\nstep_s = 4e-12\n",
    "[source]\nstep_s = 'tdc bench'\n",
])
def test_bad_case_files_fail(tmp_path, text):
    (tmp_path / "bad.toml").write_text(text)
    with pytest.raises(Exception):
        load(tmp_path / "bad.toml")


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.toml")


def test_shipped_case_files_load():
    from pathlib import Path
    files = sorted((Path(__file__).parent / "cases").glob("plant_*.toml"))
    assert len(files) >= 3
    for path in files:
        parameters = load(path)
        assert not math.isnan(parameters.frequency(64, 128))
