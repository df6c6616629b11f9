import numpy as np
import pytest

from model import gaincal, loop, noise, transfer


def parameters(**changes):
    values = dict(n=24, kf_hz=1e6, step_s=4e-12, t1_s=96e-12, gain_p=150, gain_i=50, acquisition_cycles=64,
                  latency_cycles=2)
    values.update(changes)
    return loop.LoopParameters(**values)


def sources():
    return noise.Sources(dco_thermal_s=2.6e-17, dco_flicker_hz_s=0.0, reference_s=0.1e-12, tdc_s=0.1e-12)


def run_signs(settings, signs, kp=1000, ki=100):
    state = settings.start()
    return [state.gains(kp, ki, sign) for sign in signs], state


def test_target_is_the_balance_of_the_two_steps():
    assert gaincal.GainCalibration().target == pytest.approx(0.2)
    assert gaincal.GainCalibration(agree=1, disagree=2).target == pytest.approx(1 / 3)


def test_gains_start_unscaled_and_follow_the_multiplier_a_cycle_late():
    settings = gaincal.GainCalibration()
    state = settings.start()
    gains, values = [], []
    for _ in range(40):
        gains.append(state.gains(1000, 100, 1))
        values.append(int(state.value()))
    changed = values.index(values[0] + 1)
    # the scaled gains reset to zero, and no update comes until lag signs are held, then half an LSB a cycle
    assert changed == settings.lag + 1
    assert gains[0] == (0, 0)
    assert gains[1:changed + 2] == [(1000, 100)] * (changed + 1)
    assert gains[changed + 2] == ((1000 * 257) >> 8, (100 * 257) >> 8)


def test_persistent_signs_raise_and_alternating_signs_lower_the_multiplier():
    settings = gaincal.GainCalibration()
    _, rising = run_signs(settings, [1] * 20000)
    assert rising.value() == gaincal.MULTIPLIER_MAX - 1
    # eight of one sign then eight of the other disagree at a lag of eight every cycle
    pattern = ([1] * 8 + [-1] * 8) * 1250
    _, falling = run_signs(settings, pattern)
    assert falling.value() == gaincal.MULTIPLIER_MIN


def test_multiplier_holds_where_the_lag_correlation_meets_the_target():
    settings = gaincal.GainCalibration()
    generator = np.random.default_rng(5)
    for correlation, direction in ((0.35, 1), (0.05, -1)):
        # a sign that repeats the one lag cycles before with probability (1 + correlation) / 2
        signs = list(np.where(generator.random(settings.lag) < 0.5, 1, -1))
        for _ in range(30000):
            keep = generator.random() < (1 + correlation) / 2
            signs.append(signs[-settings.lag] if keep else -signs[-settings.lag])
        _, state = run_signs(settings, signs)
        moved = np.log(state.multiplier())
        assert np.sign(moved) == direction and abs(moved) > 0.5


def test_filter_hook_matches_the_lanes_bit_for_bit():
    settings = gaincal.GainCalibration(fast_cycles=500)
    cases = [parameters(calibration=settings), parameters(calibration=settings, gain_p=100, gain_i=33)]
    cycles = 3000
    walk, white = transfer.standard_draws(cycles + noise.SETTLE_CYCLES, 4)
    walks = [transfer.walk_rms(case, sources()) for case in cases]
    lanes = transfer.locked_lanes(cases, cases[0].quantiser(), walk, white, walks, np.hypot(0.1e-12, 0.1e-12),
                                  calibration=settings)
    for index, case in enumerate(cases):
        run, _ = noise.locked_run(case, sources(), cycles, seed=4)
        assert np.array_equal(lanes.error_s[:, index], run.error_s)
    assert lanes.multiplier[0] != 1.0


def test_calibration_holds_the_bandwidth_over_ten_times_the_noise():
    case = parameters()
    walk = transfer.walk_rms(case, sources()) * np.sqrt([1.0, 10.0])
    fixed, _, _, _ = transfer.loop_transfer_figures([case, case], sources(), walk, cycles=16384)
    held, margins, _, multipliers = transfer.loop_transfer_figures(
        [case, case], sources(), walk, gaincal.GainCalibration(), cycles=16384, settle=16384)
    # one-step bins let codes past +-1 in at ten times the noise, so the calibrated bandwidth rises there by
    # about half, but inside the window
    assert fixed[1] < 0.6 * fixed[0]
    assert 0.8 < held[1] / held[0] < 1.7
    assert 2e6 < held.min() and held.max() < 8e6
    assert margins.min() > 50
    assert multipliers[1] > 1.5 * multipliers[0]
