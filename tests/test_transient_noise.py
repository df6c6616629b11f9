import numpy as np
import pytest

from model import noise, transient_noise

PERIOD = 166.7e-12
THERMAL = 3.8e-17
LAGS = np.arange(1, 17)


def walk(cycles, thermal=THERMAL, white=0.0, seed=3):
    """Edge times of a clock whose phase walks with one-sided S_x = thermal / (2 pi f)^2, plus white jitter
    on every edge."""
    generator = np.random.default_rng(seed)
    steps = generator.normal(0.0, np.sqrt(thermal * PERIOD / 2), cycles)
    edges = PERIOD * np.arange(cycles + 1) + np.concatenate([[0.0], np.cumsum(steps)])
    return edges + generator.normal(0.0, white, cycles + 1)


def test_variance_grows_by_the_walk_rate():
    edges = walk(200_000)
    period, variance = transient_noise.accumulated_variance(edges, LAGS)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert variance / LAGS == pytest.approx(np.full(LAGS.size, THERMAL * PERIOD / 2), rel=0.03)


def test_known_constant_is_recovered_through_white_edge_jitter():
    white = 0.1e-12
    edges = walk(200_000, white=white)
    period, variance = transient_noise.accumulated_variance(edges, LAGS)
    rate, intercept = transient_noise.slope(LAGS, variance)
    assert transient_noise.thermal_coefficient(rate, period) == pytest.approx(THERMAL, rel=0.04)
    assert intercept == pytest.approx(2 * white ** 2, rel=0.1)


def test_recovered_constant_gives_the_phase_noise():
    # -90 dBc/Hz at 1 MHz from a 6 GHz carrier
    carrier = 1 / PERIOD
    thermal = 2 * 10 ** (-9.0) * (2 * np.pi * 1e6) ** 2 / (2 * np.pi * carrier) ** 2
    edges = walk(200_000, thermal=thermal, seed=5)
    period, variance = transient_noise.accumulated_variance(edges, LAGS)
    found = transient_noise.thermal_coefficient(transient_noise.slope(LAGS, variance)[0], period)
    level = noise.phase_noise_dbc(found / (2 * np.pi * 1e6) ** 2, carrier)
    assert level == pytest.approx(-90.0, abs=0.2)


def test_slope_of_a_straight_line():
    lags = np.array([1, 2, 5, 9])
    assert transient_noise.slope(lags, 3e-26 * lags + 1e-27) == pytest.approx((3e-26, 1e-27), rel=1e-9)


def test_too_few_or_falling_edges_are_refused():
    with pytest.raises(ValueError):
        transient_noise.accumulated_variance(walk(20), LAGS)
    edges = walk(1000)
    edges[500] = edges[498]
    with pytest.raises(ValueError):
        transient_noise.accumulated_variance(edges, LAGS)


def test_separable_table_and_its_interpolation():
    gate = np.linspace(0, 1, transient_noise.GRID.size) ** 2
    drain = 1 + transient_noise.GRID
    table = transient_noise.separable(np.outer(gate, drain) * 1e-11)
    assert table(0.35, 0.2) == pytest.approx(np.interp(0.35, transient_noise.GRID, gate) * 1.2e-11, rel=1e-9)
    assert table(0.1, 0.6) != pytest.approx(table(0.6, 0.1))


def test_samples_are_seeded_and_split_over_files(tmp_path):
    columns = transient_noise.FILE_COLUMNS + 3
    for name in ("a", "b"):
        transient_noise.write_samples(str(tmp_path / name), columns, 10e-12, seed=4)
    first = [np.loadtxt(tmp_path / f"a_{part}.txt") for part in range(2)]
    second = [np.loadtxt(tmp_path / f"b_{part}.txt") for part in range(2)]
    assert first[0].shape == (22, transient_noise.FILE_COLUMNS + 1)
    assert first[1].shape == (22, 4)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert first[1][:, 0] == pytest.approx(np.arange(22) * transient_noise.SAMPLE_S)


def test_resistors_and_transistors_are_read():
    netlist = (".subckt dco en ck vdd_dco vss\n"
               "Na ring1 ring3 vss vss nmos_rvt l=20n nfin=2 nf=1 ; a reason\n"
               "Nv fine_in0 ring1 fine_in0 vdd_dco pmos_slvt l=20n nfin=2 nf=1\n"
               "Rup0_1 cell0_1 vdd_dco {1.067meg*rscale}\nRdn0_1 cell0_1 vss {800k*rscale}\n.ends dco\n")
    devices = transient_noise.transistors(netlist)
    assert [device.name for device in devices] == ["Na", "Nv"]
    assert devices[0].parameters == "l=20n nfin=2 nf=1"
    assert devices[1].varactor and devices[1].polarity == -1
    assert transient_noise.resistors(netlist) == [("Rup0_1", "cell0_1", "vdd_dco", pytest.approx(1.067e6)),
                                                  ("Rdn0_1", "cell0_1", "vss", pytest.approx(800e3))]
    with pytest.raises(Exception):
        transient_noise.resistors(netlist.replace("{800k*rscale}", "800k"))


def test_block_estimates_of_the_check_are_unbiased_and_state_their_error():
    from benches import dco_noise_check
    white = 80e-15
    runs = [walk(1400, white=white, seed=seed) for seed in range(4)]
    cycles = sum(edges.size - 1 for edges in runs)
    period = sum(edges[-1] - edges[0] for edges in runs) / cycles
    blocks = [value for edges in runs for value, _ in dco_noise_check.block_estimates(edges, period)]
    thermal, error = dco_noise_check.mean_and_error(blocks)
    assert len(blocks) == 20
    assert 0.04 * THERMAL < error < 0.12 * THERMAL
    assert abs(thermal - THERMAL) < 3 * error


def test_noise_range_runs_from_the_lower_estimate_to_10_db_above_the_higher():
    assert noise.thermal_range(2e-17, ratio=0.8) == pytest.approx((1.6e-17, 2e-16))
    assert noise.thermal_range(2e-17, ratio=1.5) == pytest.approx((2e-17, 3e-16))


def test_figure_of_merit():
    # -92 dBc/Hz at 1 MHz from 6 GHz and 1.78 mW
    assert noise.figure_of_merit(-92.0, 6e9, 1.78e-3) == pytest.approx(-92 - 75.563 + 2.504, abs=0.01)
    assert noise.figure_of_merit(-92.0, 6e9, 1.78e-3, offset_hz=10e6) == pytest.approx(-92 - 55.563 + 2.504, abs=0.01)
