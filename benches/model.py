import argparse
import math
import pickle
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import ngspice as ng
from model import dco_noise, gaincal, loop, noise, transfer

DIVIDES = range(20, 31)
JITTER_DIVIDE = 24
RAMP_DIVIDES = (20, 30)
COLD_START_DIVIDES = (20, 24, 30)
TRACK_LOW, TRACK_HIGH = 24, 231
KF_CODES = (32, 224)
KF_WINDOW = 128
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
# plant figures that no block run of this bench measures, taken from the corner's case file
CASE_FIGURES = ("reference_duty", "start_delay_s", "retime_delay_s", "conversion_overhead_s", "rearm_delay_s")
CAL_CONVERSIONS = 16
FIGURES = ("jitter_by_source", "jitter_transfer", "cold_start", "temperature_ramp")
DEFAULT_FIGURES = FIGURES[:2]
# the transfer near zero in steps, in half steps where the locked loop works and whole steps out to five, at
# the points a fast lap of the tdc bench's conversions, because a conversion costs about 7 CPU s at 60
TRANSFER_STEPS = (-5, -4, -3, -2.5, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 2.5, 3, 4, 5)
FINE_CODES = 256
# tracking cycles before the loop's jitter transfer is measured with the gain calibration running: its fast
# gear ends after 4096 and the slow one has settled within 5% by about 4000 in design runs
CALIBRATION_SETTLE = 16384

# Bounds, not simulated: the reference buffer, divider and retiming edges (about 15 ps into about 1 fF,
# kT/C over the slew, four stages) and the TDC's own rings over the one or two laps of a conversion near
# zero error. Both are stated with the figures.
REFERENCE_PATH_S = 0.1e-12
TDC_DEVICE_S = 0.1e-12


@dataclass
class Blocks:
    tuning: object
    errors_s: np.ndarray
    codes: np.ndarray
    slow_s: float
    step_s: float
    trim_table: tuple


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_blocks(folder):
    from benches import dco, tdc
    tuning = dco.tuning(folder / "dco")
    found = tdc.trim_table(folder / "tdc", tdc.RING_STEP)
    rings = found[4]
    errors, codes = tdc.transfer(folder / "tdc", rings=rings, steps=TRANSFER_STEPS,
                                 points_a_lap=tdc.CONVERSION_POINTS_A_LAP)
    slow, _, step = rings
    table = tuple((entry[0], entry[2]) for _, entry in sorted(found.items()))
    return Blocks(tuning, np.asarray(errors, dtype=float), np.asarray(codes, dtype=int), slow, step, table)


def coarse_codes(tuning):
    codes = sorted({point[0] for point in tuning.points})
    return range(0, 2 ** math.ceil(math.log2(max(codes) + 1)))


def bands_used(tuning, target):
    """Bands whose drift-tracking window of fine codes holds the target: band search picks one of them,
    and drift tracking may move to any of them."""
    return [coarse for coarse in coarse_codes(tuning)
            if tuning.frequency(coarse, TRACK_LOW) <= target <= tuning.frequency(coarse, TRACK_HIGH)]


def lock_point(tuning, coarse, target):
    """Fine code at which the band reaches the target, and the local K_f there (Hz per LSB)."""
    low, high = 0, FINE_CODES - 1
    if not tuning.frequency(coarse, low) <= target <= tuning.frequency(coarse, high):
        raise ValueError(f"band {coarse} does not reach {target / 1e9:.3f} GHz")
    while high - low > 1:
        middle = (low + high) // 2
        if tuning.frequency(coarse, middle) <= target:
            low = middle
        else:
            high = middle
    slope = tuning.frequency(coarse, high) - tuning.frequency(coarse, low)
    if slope <= 0:
        raise ValueError(f"band {coarse} does not rise with the fine code at {low}")
    return low + (target - tuning.frequency(coarse, low)) / slope, slope


def stored_kf(tuning, coarse, reference_hz):
    """K_f as calibration stores it, floor(15625 dC / 1536) kHz from two windows of 128 reference cycles
    at fine 32 and 224, with the counts off by one in opposite directions, both ways round."""
    counts = [tuning.frequency(coarse, code) * KF_WINDOW / reference_hz for code in KF_CODES]
    span = counts[1] - counts[0]
    per_count_khz = reference_hz / 1e3 / KF_WINDOW / (KF_CODES[1] - KF_CODES[0])
    return [math.floor(count * per_count_khz) * 1e3 for count in (math.floor(span) - 1, math.ceil(span) + 1)]


def stored_s(step_s, start_hz, reference_hz):
    """S as calibration finds it: 16 conversions of one DCO period, each within half a lap after the
    half-lap correction, and the DCO cycles of each window counted within one."""
    laps = 1 / (start_hz * step_s)
    cycles = start_hz / reference_hz
    spread = 0.5 / laps + 1 / cycles
    exact = 1 / (reference_hz * step_s)
    return [round(exact * (1 - spread)), round(exact * (1 + spread))]


def dco_sources(folder, tuning, target):
    """Impulse sensitivity and device noise of the DCO at the band nearest the target."""
    coarse = min(coarse_codes(tuning), key=lambda code: abs(tuning.frequency(code, 128) - target))
    fine, _ = lock_point(tuning, coarse, target)
    fine = int(round(fine))
    isf = dco_noise.sensitivity(folder / "isf", coarse, fine, max_step=1e-12)
    device = dco_noise.device_noise(folder / "isf", coarse, fine, isf.bias)
    thermal, flicker = dco_noise.coefficients(isf, device)
    return noise.Sources(
        dco_thermal_s=thermal, dco_flicker_hz_s=flicker, reference_s=REFERENCE_PATH_S, tdc_s=TDC_DEVICE_S,
        origin=dict(dco=f"impulse sensitivity and .noise at coarse {coarse}, fine {fine}, "
                        f"{1 / isf.period / 1e9:.3f} GHz", reference="bound", tdc="bound"),
        dco_power_w=isf.power)


def loop_cases(blocks, reference_hz=loop.REFERENCE_HZ):
    """Every divide ratio and band used, each with the stored K_f and S at both ends of their count errors."""
    tuning = blocks.tuning
    start_hz = tuning.frequency(tuning.start_coarse, 128)
    s_values = stored_s(blocks.step_s, start_hz, reference_hz)
    for n in DIVIDES:
        target = n * reference_hz
        bands = bands_used(tuning, target)
        if not bands:
            raise ValueError(f"no band reaches {target / 1e9:.2f} GHz within the tracking window")
        for coarse in bands:
            _, kf = lock_point(tuning, coarse, target)
            for kf_value in stored_kf(tuning, coarse, reference_hz):
                for s_value in s_values:
                    yield (n, coarse), loop.LoopParameters(
                        n=n, kf_hz=kf, step_s=blocks.step_s, t1_s=blocks.slow_s, kf_stored_hz=kf_value,
                        s_stored=s_value, transfer=(blocks.errors_s, blocks.codes))


@dataclass(frozen=True)
class LoopRow:
    value: float
    case: tuple
    noise_factor: float


def loop_figures(blocks, sources, calibration=gaincal.GainCalibration(), seed=1, cycles=None, factors=None):
    """Least and greatest bandwidth and least phase margin over every case, from each case's jitter transfer
    measured on the cycle-level locked loop, at the DCO noise estimate and over the noise range, with the gain
    calibration running from its reset value unless calibration is None. The ends of the range suffice,
    because the bandwidth moves monotonically with the noise (design runs with factors between them). Returns
    the rows by name, among them the nominal loop at 6 GHz at the estimate and the range of the calibration's
    multiplier, and with factors given, the extremes at each of them."""
    labelled = list(loop_cases(blocks))
    swept = sorted({1.0, *noise.noise_range(), *(factors or ())})
    nominal = nominal_parameters(blocks, JITTER_DIVIDE)
    lanes = [(label, case, factor) for factor in swept for label, case in labelled] + [("6ghz", nominal, 1.0)]
    walks = np.array([transfer.walk_rms(case, noise.scaled(sources, factor)) for _, case, factor in lanes])
    bandwidths, margins, _, multipliers = transfer.loop_transfer_figures(
        [case for _, case, _ in lanes], sources, walks, calibration, seed, cycles,
        None if calibration is None else CALIBRATION_SETTLE)

    def extremes(values, chosen):
        rows = [LoopRow(float(values[index]), lanes[index][0], lanes[index][2]) for index in chosen]
        key = lambda row: (row.value, str(row.case))
        return min(rows, key=key), max(rows, key=key)

    low, high = noise.noise_range()
    estimate = [index for index, lane in enumerate(lanes[:-1]) if lane[2] == 1.0]
    every = [index for index, lane in enumerate(lanes[:-1]) if low <= lane[2] <= high]
    nominal_index = [len(lanes) - 1]
    bw_min, bw_max = extremes(bandwidths, estimate)
    bw_min_noise, bw_max_noise = extremes(bandwidths, every)
    figures = dict(
        bw_min=bw_min, bw_max=bw_max, pm_min=extremes(margins, estimate)[0],
        bw_min_noise=bw_min_noise, bw_max_noise=bw_max_noise, pm_min_noise=extremes(margins, every)[0],
        bw_6ghz=extremes(bandwidths, nominal_index)[0], pm_6ghz=extremes(margins, nominal_index)[0],
    )
    if multipliers is not None:
        figures["multiplier_min"], figures["multiplier_max"] = extremes(multipliers, every)
    for step, factor in enumerate(sorted(factors or ())):
        chosen = [index for index, lane in enumerate(lanes[:-1]) if lane[2] == factor]
        figures[f"bw_min_sweep{step}"], figures[f"bw_max_sweep{step}"] = extremes(bandwidths, chosen)
        figures[f"pm_min_sweep{step}"] = extremes(margins, chosen)[0]
    return figures


def loop_report(figures):
    """The figures as the bench prints them, with the N, band and noise factor of each extreme."""
    report = {}
    for name, row in figures.items():
        scale, unit = (1e-6, "_mhz") if name.startswith("bw") else (1.0, "_deg" if name.startswith("pm") else "")
        report[name + unit] = row.value * scale
        if row.case != "6ghz":
            report[name + "_n"], report[name + "_band"] = row.case
        if "noise" in name or "sweep" in name or name.startswith("multiplier"):
            report[name + "_factor"] = row.noise_factor
    return report


def nominal_parameters(blocks, n, reference_hz=loop.REFERENCE_HZ):
    """The loop at N on its band nearest the target, calibrated without count errors."""
    tuning = blocks.tuning
    target = n * reference_hz
    coarse = min(bands_used(tuning, target), key=lambda code: abs(tuning.frequency(code, 128) - target))
    _, kf = lock_point(tuning, coarse, target)
    counted = tuning.frequency(coarse, KF_CODES[1]) - tuning.frequency(coarse, KF_CODES[0])
    return loop.LoopParameters(n=n, kf_hz=kf, step_s=blocks.step_s, t1_s=blocks.slow_s,
                               kf_stored_hz=counted / (KF_CODES[1] - KF_CODES[0]),
                               transfer=(blocks.errors_s, blocks.codes))


def jitter_figures(blocks, sources):
    results = {n: noise.jitter(nominal_parameters(blocks, n), sources) for n in DIVIDES}
    worst = max(results, key=lambda n: results[n]["total"])
    return worst, results


def plant_parameters(blocks, sources, corner, temperature):
    """The cycle-level plant at the corner, with the DCO's thermal noise as a random walk of phase."""
    from model import plant
    tuning = blocks.tuning
    period = 1 / loop.REFERENCE_HZ
    case = plant.load(CASES / f"plant_{corner}.toml")
    return plant.PlantParameters(
        corner=corner,
        temperature_c=temperature,
        frequency_table=plant.table_from(tuning.frequency, len(coarse_codes(tuning))),
        coarse_codes=len(coarse_codes(tuning)),
        slope_per_kelvin=tuning.slope_per_kelvin,
        coarse_step_lsb=tuning.r(tuning.start_coarse),
        step_s=blocks.step_s,
        slow_period_s=blocks.slow_s,
        trim_table=blocks.trim_table,
        jitter_s=math.sqrt(sources.dco_thermal_s * period / 2),
        transfer_errors_s=tuple(blocks.errors_s),
        transfer_codes=tuple(int(code) for code in blocks.codes),
        **{name: getattr(case, name) for name in CASE_FIGURES},
        source=dict(frequency_table="dco bench tuning fit", slope_per_kelvin="dco bench tuning fit",
                    coarse_step_lsb="dco bench tuning fit at the start code", step_s="tdc bench step",
                    slow_period_s="tdc bench step", trim_table="tdc bench trim table",
                    jitter_s="dco impulse sensitivity and device noise",
                    transfer_errors_s="tdc bench transfer", transfer_codes="tdc bench transfer",
                    **{name: f"plant_{corner}.toml: {case.source[name]}" for name in CASE_FIGURES}),
    )


def cosim_figures(parameters):
    """Cold starts and ramps in one simulator process, each scenario with a plant of its own, because signoff
    gives the bench one core."""
    from dataclasses import replace
    from model import cosim
    modes = cosim.RAMP_COUNT_ERRORS
    scenarios = [("model.cosim:cold_start_scenario", parameters, {"n": n}) for n in COLD_START_DIVIDES]
    scenarios += [("model.cosim:ramp_scenario", replace(parameters, count_error=mode), {"n": n})
                  for n in RAMP_DIVIDES for mode in modes]
    values = []
    for status, value in cosim.run(scenarios, name="cold_start_and_ramps"):
        if status != "ok":
            raise cosim.CosimError(value)
        values.append(value)
    cold = max(values[:len(COLD_START_DIVIDES)])
    flags, peak = 0, 0.0
    for index in range(len(RAMP_DIVIDES)):
        first = len(COLD_START_DIVIDES) + index * len(modes)
        lol, phase = cosim.worst_ramp(values[first:first + len(modes)])
        flags += int(lol)
        peak = max(peak, float(phase))
    return cold, flags, peak


def draw(blocks, sources, folder, figures=DEFAULT_FIGURES):
    from model import cosim, plots
    nominal = nominal_parameters(blocks, JITTER_DIVIDE)
    if "jitter_by_source" in figures:
        plots.jitter_by_source(nominal, sources, folder / "jitter_by_source.png")
    if "jitter_transfer" in figures:
        plots.jitter_transfer(nominal, sources, folder / "jitter_transfer.png", gaincal.GainCalibration(),
                              settle=CALIBRATION_SETTLE)
    if "cold_start" not in figures and "temperature_ramp" not in figures:
        return
    corner = ng.corner()
    parameters = plant_parameters(blocks, sources, corner, ng.temperature())

    if "cold_start" in figures:
        start = cosim.cold_start_trace(parameters, JITTER_DIVIDE)
        step = parameters.step_at(start["registers"]["trim"])
        plots.cold_start(start, folder / "cold_start.png", corner, step)
        ng.report(cold_start_plot_n=start["n"], cold_start_plot_us=start["lock_us"])

    if "temperature_ramp" in figures:
        ramps = cosim.ramp_traces(parameters, RAMP_DIVIDES)
        for ramp in ramps:
            # the traced ramp must be the one the bench judges, cycle for cycle
            peak, _ = cosim.ramp_peak(ramp)
            if not math.isclose(peak * 1e12, ramp["peak_ps"], rel_tol=1e-9):
                raise ValueError(f"the traced ramp at N = {ramp['n']} peaks at {peak * 1e12:.3f} ps, "
                                 f"its run at {ramp['peak_ps']:.3f} ps")
            print(f"ramp at N = {ramp['n']}, counts {ramp['count_error']}: {ramp['peak_ps']:.2f} ps, "
                  f"{ramp['flags']} loss-of-lock flags")
        worst = max(ramps, key=lambda ramp: ramp["peak_ps"])
        plots.temperature_ramp(worst, folder / "temperature_ramp.png", corner)
        peak, row = cosim.ramp_peak(worst)
        table = worst["trace"]
        ng.report(ramp_plot_n=worst["n"], ramp_plot_peak_ps=peak * 1e12,
                  ramp_plot_peak_us=(cosim.column(table, "time_s")[row] - worst["ramp_start_s"]) * 1e6,
                  ramp_plot_peak_c=cosim.column(table, "temperature_c")[row],
                  ramp_plot_flags=max(ramp["flags"] for ramp in ramps))


def load_inputs(path):
    """Blocks and sources as a run saved them. The bench runs as __main__, so its classes are looked up here."""
    class Reader(pickle.Unpickler):
        def find_class(self, module, name):
            if module == "__main__" and name in globals():
                return globals()[name]
            return super().find_class(module, name)

    with open(path, "rb") as record:
        return Reader(record).load()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plots", help="folder for the plots")
    parser.add_argument("--figures", default=",".join(DEFAULT_FIGURES),
                        help=f"with --plots, the plots to draw, comma-separated, of {', '.join(FIGURES)}; the last two "
                             f"run the co-simulation again with its trace (default %(default)s)")
    parser.add_argument("--replot", help="only draw --plots again from the inputs a run saved (inputs.pickle)")
    parser.add_argument("--replay", help="only compute the bandwidth and phase margin rows again from the inputs "
                                         "a run saved (inputs.pickle)")
    parser.add_argument("--fixed-gains", action="store_true", help="with --replay, leave the gain calibration off")
    parser.add_argument("--noise-factors", help="with --replay, also the extremes at these factors on the DCO noise "
                                                "(comma-separated)")
    args = parser.parse_args(argv)
    if args.replot and not args.plots:
        parser.error("--replot needs --plots")
    figures = [name.strip() for name in args.figures.split(",") if name.strip()]
    unknown = sorted(set(figures) - set(FIGURES))
    if unknown or not figures:
        parser.error(f"--figures takes {', '.join(FIGURES)}, not {', '.join(unknown) or 'nothing'}")
    if args.replay:
        blocks, sources = load_inputs(args.replay)
        before = cpu_seconds()
        calibration = None if args.fixed_gains else gaincal.GainCalibration()
        factors = [float(value) for value in args.noise_factors.split(",")] if args.noise_factors else None
        ng.report(**loop_report(loop_figures(blocks, sources, calibration, factors=factors)),
                  loop_cpu_s=cpu_seconds() - before)
        return 0
    if args.replot:
        blocks, sources = load_inputs(args.replot)
        draw(blocks, sources, Path(args.plots), figures)
        return 0
    folder = ng.workdir("model")

    blocks = measure_blocks(folder)
    block_cpu = cpu_seconds()
    sources = dco_sources(folder, blocks.tuning, JITTER_DIVIDE * loop.REFERENCE_HZ)
    noise_cpu = cpu_seconds() - block_cpu
    # the model's inputs, kept with the run's logs
    with open(folder / "inputs.pickle", "wb") as record:
        pickle.dump((blocks, sources), record)

    before = cpu_seconds()
    loop_rows = loop_report(loop_figures(blocks, sources))
    loop_cpu = cpu_seconds() - before
    worst, jitters = jitter_figures(blocks, sources)
    nominal = nominal_parameters(blocks, JITTER_DIVIDE)
    deterministic_rms, tone_dbc, tone_hz = noise.deterministic(nominal)
    worst_parts = jitters[worst]
    pn = noise.phase_noise_dbc(sum(noise.dco_free(sources, np.array([1e6]))), nominal.frequency)[0]

    figures = dict(
        **loop_rows,
        jitter_ps=worst_parts["total"] * 1e12, jitter_worst_n=worst,
        jitter_6ghz_ps=jitters[JITTER_DIVIDE]["total"] * 1e12,
        jitter_tdc_ps=worst_parts["tdc_quantisation"] * 1e12,
        jitter_dco_thermal_ps=worst_parts["dco_thermal"] * 1e12,
        jitter_dco_flicker_ps=worst_parts["dco_flicker"] * 1e12,
        jitter_fine_ps=worst_parts["fine_quantisation"] * 1e12,
        jitter_reference_ps=worst_parts["reference_path"] * 1e12,
        tdc_input_jitter_ps=worst_parts["tdc_input"] * 1e12, tdc_average_gain=worst_parts["tdc_gain"],
        dco_pn_1mhz_dbc=pn, dco_fom_db=noise.figure_of_merit(pn, nominal.frequency, sources.dco_power_w),
        dco_power_mw=sources.dco_power_w * 1e3, deterministic_jitter_ps=deterministic_rms * 1e12, tone_dbc=tone_dbc,
        tone_mhz=tone_hz / 1e6, step_ps=blocks.step_s * 1e12, t1_ps=blocks.slow_s * 1e12,
        latency_cycles=nominal.latency_cycles, block_cpu_s=block_cpu, noise_cpu_s=noise_cpu, loop_cpu_s=loop_cpu,
    )
    ng.report(**figures)

    # start errors within 60 ps and preset offsets within 2 MHz, at every N from its nominal band
    sweep_began = cpu_seconds()
    slowest = max((loop.lock_cycles_worst(nominal_parameters(blocks, n)) + (n,) for n in DIVIDES),
                  key=lambda case: case[0])
    ng.report(lock_cycles_worst=slowest[0], lock_cycles_worst_error_ps=slowest[1] * 1e12,
              lock_cycles_worst_offset_mhz=slowest[2] / 1e6, lock_cycles_worst_n=slowest[3],
              lock_sweep_cpu_s=cpu_seconds() - sweep_began)
    low, high = noise.noise_range()
    print(f"bandwidth and phase margin rows are model figures from the -3 dB point of each case's jitter transfer "
          f"on the cycle-level loop with the gain calibration running; the _noise rows cover DCO noise of {low:g} "
          f"to {high:g} times the estimate", file=sys.stderr)
    print(f"jitter_ps is an estimate from the DCO's simulated impulse sensitivity and device noise ({sources.origin['dco']}); "
          f"the reference path and the TDC's own noise are bounds of {REFERENCE_PATH_S * 1e12:.1f} ps each", file=sys.stderr)
    if args.plots:
        draw(blocks, sources, Path(args.plots), figures)

    before = cpu_seconds()
    try:
        cold, flags, peak = cosim_figures(plant_parameters(blocks, sources, ng.corner(), ng.temperature()))
    except Exception as error:
        ng.report(model_cpu_s=before, cpu_s=cpu_seconds())
        print(f"model bench: cold start and ramp not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    ng.report(cold_start_us=cold, ramp_lol_flags=flags, ramp_peak_phase_ps=peak,
              cosim_cpu_s=cpu_seconds() - before, cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
