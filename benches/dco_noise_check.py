import argparse
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from measure import ngspice as ng
from measure.edges import crossings
from measure.power import supply_power
from model import dco_noise, noise, transient_noise

SETTLE_S = 3e-9
LAGS = np.arange(1, 17)
WIDE_LAGS = np.arange(4, 33)
BLOCK_CYCLES = 240
OFFSET_HZ = 1e6


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def codes(folder, target):
    from benches import dco, model
    tuning = dco.tuning(folder / "dco")
    coarse = min(model.coarse_codes(tuning), key=lambda code: abs(tuning.frequency(code, 128) - target))
    fine, _ = model.lock_point(tuning, coarse, target)
    return coarse, int(round(fine))


def noisy_run(folder, coarse, fine, tables, cycles, seed, reuse=False):
    """One seeded transient of the DCO with device noise. Returns its rising ck edges and supply power."""
    saved = folder / "edges.npz"
    if reuse and saved.exists():
        record = np.load(saved)
        edges = record["edges"]
        if edges[-1] < SETTLE_S + cycles / 6.2e9:
            raise ValueError(f"{saved} holds fewer than {cycles} cycles")
        return edges[edges > SETTLE_S], float(record["power"])
    folder.mkdir(parents=True, exist_ok=True)
    netlist = ng.netlist(["dco"])
    subcircuit, columns = transient_noise.noisy_subcircuit(netlist, tables, ng.temperature(), "samples", 1.0)
    stop = SETTLE_S + (cycles + 2) / 6e9
    transient_noise.write_samples(str(folder / "samples"), len(columns), stop, seed)
    deck, vdd = transient_noise.transient_deck(coarse, fine, stop, transient_noise.SAMPLE_S, subcircuit)
    try:
        log = ng.run(deck, folder, "noisy", minutes=600)
        # filesource only warns on a line it cannot read and the run then goes on without noise
        if "error occured during reading" in log:
            raise ng.SimulationError(f"{folder / 'noisy.log'}: the noise samples were not read")
    finally:
        for path in folder.glob("samples_*.txt"):
            path.unlink()
    table = ng.read_table(folder / "edges.txt", ["ck", "supply"])
    edges = crossings(table["time"], table["ck"], vdd / 2)
    power = supply_power(table["time"], np.full(table["time"].size, vdd), table["supply"], SETTLE_S, edges[-1])
    np.savez(folder / "edges.npz", edges=edges, power=power)
    (folder / "edges.txt").unlink()
    return edges[edges > SETTLE_S], power


def block_estimates(edges, period, lags=LAGS):
    """A_th and white edge jitter from each block of BLOCK_CYCLES cycles, about the period of every run."""
    estimates = []
    for start in range(0, edges.size - BLOCK_CYCLES, BLOCK_CYCLES):
        _, variance = transient_noise.accumulated_variance(edges[start:start + BLOCK_CYCLES + 1], lags, period)
        rate, intercept = transient_noise.slope(lags, variance)
        estimates.append((transient_noise.thermal_coefficient(rate, period), intercept))
    return estimates


def mean_and_error(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1) / math.sqrt(values.size))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int, help="band, found from a DCO tuning run when not given")
    parser.add_argument("--fine", type=int)
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--cycles", type=int, default=1400, help="DCO cycles after settling in each seed's run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="take each seed's edges from an earlier run")
    args = parser.parse_args(argv)
    folder = ng.workdir("dco_noise_check")
    target = 24 * 250e6

    if args.coarse is None or args.fine is None:
        coarse, fine = codes(folder, target)
    else:
        coarse, fine = args.coarse, args.fine

    # impulse sensitivity method
    start = cpu_seconds()
    isf = dco_noise.sensitivity(folder / "isf", coarse, fine, max_step=1e-12)
    device = dco_noise.device_noise(folder / "isf", coarse, fine, isf.bias)
    isf_thermal, isf_flicker = dco_noise.coefficients(isf, device)
    isf_cpu = cpu_seconds() - start

    # seeded transient
    start = cpu_seconds()
    netlist = ng.netlist(["dco"])
    tables = transient_noise.device_tables(folder / "tables", transient_noise.transistors(netlist))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(noisy_run, [folder / f"seed_{seed}" for seed in range(1, args.seeds + 1)],
                             [coarse] * args.seeds, [fine] * args.seeds, [tables] * args.seeds,
                             [args.cycles] * args.seeds, range(1, args.seeds + 1), [args.reuse] * args.seeds))
    transient_cpu = cpu_seconds() - start

    cycles = sum(edges.size - 1 for edges, _ in runs)
    period = sum(edges[-1] - edges[0] for edges, _ in runs) / cycles
    blocks = [estimate for edges, _ in runs for estimate in block_estimates(edges, period)]
    if len(blocks) < 4:
        raise ValueError(f"{len(blocks)} blocks of {BLOCK_CYCLES} cycles are too few for an error")
    thermal, error = mean_and_error([value for value, _ in blocks])
    wide, wide_error = mean_and_error([value for edges, _ in runs
                                       for value, _ in block_estimates(edges, period, WIDE_LAGS)])
    white = float(np.sqrt(max(np.mean([value for _, value in blocks]), 0.0) / 2))
    power = float(np.mean([value for _, value in runs]))

    def pn(coefficient, carrier):
        return float(noise.phase_noise_dbc(coefficient / (2 * np.pi * OFFSET_HZ) ** 2, carrier))

    carrier = 1 / period
    figures = dict(
        coarse=coarse, fine=fine, isf_frequency_ghz=1 / isf.period / 1e9, transient_frequency_ghz=carrier / 1e9,
        isf_thermal_s=isf_thermal, isf_thermal_pn_1mhz_dbc=pn(isf_thermal, 1 / isf.period),
        transient_thermal_s=thermal, transient_thermal_error_s=error,
        transient_thermal_pn_1mhz_dbc=pn(thermal, carrier),
        transient_thermal_lags_4_32_s=wide, transient_thermal_lags_4_32_error_s=wide_error,
        ratio=thermal / isf_thermal, ratio_error=error / isf_thermal,
        ratio_db=10 * math.log10(thermal / isf_thermal),
        white_edge_jitter_fs=white * 1e15, isf_power_mw=isf.power * 1e3, transient_power_mw=power * 1e3,
        isf_thermal_fom_db=noise.figure_of_merit(pn(isf_thermal, 1 / isf.period), 1 / isf.period, isf.power),
        transient_thermal_fom_db=noise.figure_of_merit(pn(thermal, carrier), carrier, power),
        seeds=args.seeds, cycles=cycles, blocks=len(blocks), sample_ps=transient_noise.SAMPLE_S * 1e12,
        isf_cpu_s=isf_cpu, transient_cpu_s=transient_cpu,
    )
    ng.report(**figures)
    with open(folder / "figures.txt", "w") as file:
        for name, value in figures.items():
            file.write(f"{name} = {value:.6g}\n")
    print(f"figures written to {folder / 'figures.txt'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimulationError, ValueError) as error:
        print(f"dco noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
