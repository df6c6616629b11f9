import numpy as np
import pytest

from measure import ngspice as ng
from model import dco_noise, loop, noise

PERIOD = 166e-12
VDD = 0.7


def synthetic_kicks(shifts, drift=0.0):
    """A quiet and a kicked clock, the kicked one delayed by the sum of the shifts of the kicks before."""
    times = dco_noise.kick_times(2 * PERIOD, PERIOD)
    grid = np.arange(0, times[-1] + 4 * PERIOD, 0.1e-12)
    delay = np.zeros_like(grid)
    for moment, shift in zip(times, shifts):
        delay += shift * np.clip((grid - moment) / (PERIOD / 2), 0, 1)
    quiet = VDD / 2 * (1 + np.sin(2 * np.pi * grid / PERIOD * (1 + drift)))
    kicked = VDD / 2 * (1 + np.sin(2 * np.pi * (grid - delay) / PERIOD * (1 + drift)))
    table = {"time": grid, "ck_kicked": kicked, "ck_quiet": quiet}
    for index, node in enumerate(dco_noise.RING):
        table[node] = VDD / 2 * (1 + np.sin(2 * np.pi * grid / PERIOD - index))
    return table, times


def test_kicks_are_read_with_their_sign_and_phase():
    shifts = np.where(np.arange(dco_noise.KICKS) % 2 == 0, 0.3e-12, -0.2e-12)
    table, times = synthetic_kicks(shifts)
    isf = dco_noise.read_kicks(table, times, VDD)
    assert isf.period == pytest.approx(PERIOD, rel=1e-4)
    assert isf.shift_per_charge * dco_noise.KICK_CHARGE == pytest.approx(shifts, abs=3e-15)
    assert list(isf.node[:4]) == [0, 1, 2, 0]
    # node j's m-th kick sits at (m + j/3)/16 of the cycle after a rising edge at phase zero of the sine
    expected = (np.arange(dco_noise.KICKS) / dco_noise.KICKS * PERIOD) % PERIOD
    assert isf.phase == pytest.approx(expected, abs=0.3e-12)
    assert isf.bias.shape == (dco_noise.BIAS_POINTS, 3)


def test_kicks_with_an_unsettled_period_are_refused():
    table, times = synthetic_kicks(np.zeros(dco_noise.KICKS))
    table["ck_quiet"] = table["ck_quiet"][::-1].copy()
    table["ck_quiet"][: table["time"].size // 2] = 0.0
    with pytest.raises(ng.SimulationError):
        dco_noise.read_kicks(table, times, VDD)


def sensitivity(values):
    phases = np.tile(np.arange(16) / 16 * PERIOD, 3)
    nodes = np.repeat([0, 1, 2], 16)
    bias_phase = np.arange(24) / 24 * PERIOD
    return dco_noise.Sensitivity(PERIOD, nodes, phases, np.asarray(values, dtype=float), bias_phase, np.zeros((24, 3)))


def test_coefficients_of_a_constant_sensitivity():
    h = np.repeat([1e3, 2e3, 3e3], 16)
    white = np.tile([1e-22, 2e-22, 3e-22], (24, 1))
    flicker = np.zeros((24, 3, 1))
    flicker[:, 1, 0] = 4e-16
    thermal, slow = dco_noise.coefficients(sensitivity(h), dco_noise.DeviceNoise(white, flicker, ["n.x.n1"]))
    assert thermal == pytest.approx(1e6 * 1e-22 + 4e6 * 2e-22 + 9e6 * 3e-22)
    assert slow == pytest.approx((2e3 * 2e-8) ** 2)


def test_flicker_cancels_when_the_sensitivity_averages_to_zero():
    # a device that injects alike on both edges of a sensitivity of opposite signs converts no flicker
    phase = np.tile(np.arange(16) / 16, 3)
    h = np.where(phase < 0.5, 1e3, -1e3)
    white = np.full((24, 3), 1e-22)
    flicker = np.full((24, 3, 1), 1e-16)
    thermal, slow = dco_noise.coefficients(sensitivity(h), dco_noise.DeviceNoise(white, flicker, ["n.x.n1"]))
    assert thermal == pytest.approx(3 * 1e6 * 1e-22)
    assert slow < 0.05 * 3 * (1e3 * 1e-8) ** 2


def test_probe_subcircuit_brings_out_the_ring():
    netlist = ".subckt dco en ck vdd_dco vss\nNa ring1 ring3 vss vss nmos_rvt l=20n nfin=2\n" \
              "Nb ring2 ring1 vss vss nmos_rvt l=20n nfin=2\nNc ring3 ring2 vss vss nmos_rvt l=20n nfin=2\n.ends\n"
    probe = dco_noise.probe_subcircuit(netlist)
    assert probe.splitlines()[0] == ".subckt dco_probe en ck vdd_dco vss ring1 ring2 ring3"
    assert dco_noise.devices(netlist) == ["n.xdco.na", "n.xdco.nb", "n.xdco.nc"]
    with pytest.raises(ng.SimulationError):
        dco_noise.probe_subcircuit(netlist.replace("ring3", "node3"))


def parameters(**changes):
    values = dict(n=24, kf_hz=1e6, step_s=4e-12, t1_s=96e-12, gain_p=299, gain_i=100, acquisition_cycles=64,
                  latency_cycles=2)
    values.update(changes)
    return loop.LoopParameters(**values)


def sources(**changes):
    # L(1 MHz) = -90 dBc/Hz at 6 GHz
    values = dict(dco_thermal_s=2 * 10 ** -9 / (2 * np.pi * 6e9) ** 2 * (2 * np.pi * 1e6) ** 2,
                  dco_flicker_hz_s=0.0, reference_s=0.0, tdc_s=0.0)
    values.update(changes)
    return noise.Sources(**values)


def test_phase_noise_of_the_free_dco():
    thermal, _ = noise.dco_free(sources(), np.array([1e6]))
    assert noise.phase_noise_dbc(thermal, 6e9)[0] == pytest.approx(-90.0, abs=1e-6)


def test_fine_quantisation_is_white_below_the_reference():
    # (1 - z^-1) q held and integrated: x is white with variance (T K_f / f0)^2 / 12 per sample
    chosen = parameters()
    level = noise.fine_quantisation(chosen, np.array([1e4]))[0]
    expected = 2 * chosen.period * (chosen.period * chosen.kf_hz / chosen.frequency) ** 2 / 12
    assert level == pytest.approx(expected, rel=1e-3)


def test_each_source_adds_its_own_jitter():
    quiet = noise.jitter(parameters(), sources())
    doubled = noise.jitter(parameters(), sources(dco_thermal_s=4 * sources().dco_thermal_s))
    assert doubled["dco_thermal"] == pytest.approx(2 * quiet["dco_thermal"], rel=0.25)
    assert quiet["reference_path"] == 0.0
    with_reference = noise.jitter(parameters(), sources(reference_s=1e-12))
    assert 0.2e-12 < with_reference["reference_path"] < 1e-12
    assert quiet["total"] ** 2 == pytest.approx(sum(quiet[name] ** 2 for name in noise.SOURCES))


def test_loop_removes_dco_noise_inside_its_bandwidth():
    chosen = parameters()
    frequencies = np.array([1e5, 1e8])
    spectra = noise.output_spectra(chosen, sources(), frequencies, tdc=4e-12)
    free, _ = noise.dco_free(sources(), frequencies)
    assert spectra["dco_thermal"][0] < 1e-3 * free[0]
    assert spectra["dco_thermal"][1] == pytest.approx(free[1], rel=0.05)


def test_quiet_loop_limit_cycles_are_reported_as_deterministic():
    rms, tone, frequency = noise.deterministic(parameters(), cycles=2048, settle=256)
    assert 0 < rms < 2e-12
    assert tone < 0
    assert 0 < frequency <= 125e6


def test_operating_point_is_read_from_the_locked_run():
    chosen = parameters(gain_p=150, gain_i=50)
    quiet = sources(dco_thermal_s=2.6e-17, reference_s=0.1e-12, tdc_s=0.1e-12)
    point = noise.tdc_operating_point(chosen, quiet, cycles=8192)
    run, white = noise.locked_run(chosen, quiet, 8192)
    seen = run.error_s[noise.SETTLE_CYCLES:] + white[noise.SETTLE_CYCLES:]
    assert point.spread_s == pytest.approx(np.std(seen))
    assert 0.3e-12 < point.spread_s < 2e-12
    # faster than the linear gain near zero, and far slower than a relay at the white noise alone (11 times)
    assert 1.2 < point.relative_gain(chosen.step_s) < 4


@pytest.mark.parametrize("gain_p, gain_i", [(150, 50), (100, 33)])
def test_bandwidth_at_the_operating_point_matches_the_measured_transfer(gain_p, gain_i):
    chosen = parameters(gain_p=gain_p, gain_i=gain_i)
    quiet = sources(dco_thermal_s=2.6e-17, reference_s=0.1e-12, tdc_s=0.1e-12)
    point = noise.tdc_operating_point(chosen, quiet)
    corner = loop.bandwidth(chosen, point)
    measured = abs(noise.jitter_transfer_run(chosen, quiet, corner, cycles=32768))
    assert measured == pytest.approx(1 / np.sqrt(2), abs=0.08)
