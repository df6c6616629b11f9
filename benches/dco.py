import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import ngspice as ng
from measure import oscillator
from measure.power import supply_power

STANDIN_FF = 5.0
LOAD_CELLS = ("div", "retime", "fcnt", "outbuf")
DIVIDE = 24
TARGET = 6.0e9
START_COARSE = 90
COARSE_BITS = 7
TOP_COARSE = 2**COARSE_BITS - 1
TOP_FINE = 255
ENABLE_PS = 100
STEPS_PER_PERIOD = 200
SKIP = 2
PERIODS = 3
RETRIES = 3
TEMPERATURE_STEP = 5.0
KF_TARGETS = {"5g0": 5.0e9, "6g0": 6.0e9, "7g5": 7.5e9}
KF_CODES = (32, 224)

# Rough ends of the range, used only to size each run; a run that stops short is repeated longer.
RANGE_GUESS = {"tt": (2.5e9, 13.0e9), "ss_hot": (1.4e9, 9.5e9), "ff_cold": (4.7e9, 18.0e9)}

# The capacitance a transition switches depends only on the bits it toggles, and df/dC grows with
# frequency, so while overlaps are positive the least one of each carry depth is in its lowest band.
CARRY_BANDS = tuple(2**depth - 1 for depth in range(COARSE_BITS))

TUNING_BANDS = (0, 24, 48, 72, 88, 100, 108, 114, 119, 123, TOP_COARSE)


def _supply(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if not match:
        raise ng.SimulationError("the corner header sets no vdd")
    return float(match.group(1))


def _temperature(header):
    match = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", header, re.M | re.I)
    if not match:
        raise ng.SimulationError("the corner header sets no temperature")
    return float(match.group(1))


def _netlist(with_loads):
    cells = ["dco"]
    if with_loads:
        cells += [cell for cell in LOAD_CELLS if (ng.CIRCUITS / f"{cell}.sp").exists()]
    return ng.netlist(cells)


def _loads(netlist, with_loads):
    if not with_loads:
        return [f"Cstandin ck 0 {{{STANDIN_FF}f*cscale}}"], []
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I)}
    missing = [cell for cell in LOAD_CELLS if cell not in defined]
    if missing:
        raise ng.SimulationError(f"the loads {', '.join(missing)} are not in the netlist")

    lines = [
        "Vvdd vdd_source 0 {vdd}",
        "Rvdd vdd_source vdd {0.5*rscale}",
        "Cvdd vdd 0 {100p*cscale}",
        "Vfcnt_en fcnt_en 0 0",
        "Vfcnt_clr fcnt_clr 0 0",
    ]
    for k in range(5):
        level = "{vdd}" if (DIVIDE >> k) & 1 else "0"
        lines += [f"Vn{k} n{k}_source 0 {level}", f"Rn{k} n{k}_source n{k} {{1k*rscale}}"]
    counts = " ".join(f"count{k}" for k in range(11))
    lines += [
        "Xdiv ck n0 n1 n2 n3 n4 div vdd 0 div",
        "Xretime ck div q1 q2 vdd 0 retime",
        f"Xfcnt ck fcnt_en fcnt_clr {counts} vdd 0 fcnt",
        "Xoutbuf ck out vdd 0 outbuf",
        "Nnext_p next out vdd vdd pmos_rvt l=20n nfin=16",
        "Nnext_n next out 0 0 nmos_rvt l=20n nfin=16",
        "Cnext next 0 {20f*cscale}",
    ]
    return lines, ["vdd"]


def cell_nets(netlist):
    """Inner nets of the coarse cells, which start at mid-supply like the bias dividers hold them."""
    body = re.search(r"^\s*\.subckt\s+dco\b.*?^\s*\.ends", netlist, re.M | re.I | re.S)
    if not body:
        raise ng.SimulationError("the netlist has no dco subcircuit")
    return sorted(set(re.findall(r"^\s*Rup\S*\s+(\S+)\s", body.group(0), re.M | re.I)))


def _deck(name, runs, with_loads, temperature=None):
    header = ng.header()
    vdd = _supply(header)
    if temperature is not None:
        header = re.sub(r"^\s*\.temp\s+\S+", f".temp {temperature:g}", header, flags=re.M | re.I)
    netlist = _netlist(with_loads)
    coarse = " ".join(f"c{k}" for k in range(COARSE_BITS))
    fine = " ".join(f"f{k}" for k in range(8))

    lines = [header, netlist]
    lines += [
        "Vdco dco_source 0 {vdd}",
        "Rdco dco_source vdd_dco {0.5*rscale}",
        "Cdco vdd_dco 0 {100p*cscale}",
        f"Ven en_source 0 pwl(0 0 {ENABLE_PS}p 0 {ENABLE_PS + 20}p {{vdd}})",
        "Ren en_source en {1k*rscale}",
    ]
    for k in range(COARSE_BITS):
        lines += [f"Vc{k} c{k}_source 0 0", f"Rc{k} c{k}_source c{k} {{1k*rscale}}"]
    for k in range(8):
        lines += [f"Vf{k} f{k}_source 0 0", f"Rf{k} f{k}_source f{k} {{1k*rscale}}"]
    lines.append(f"Xdco en {coarse} {fine} ck vdd_dco 0 dco")
    loads, supplies = _loads(netlist, with_loads)
    lines += loads

    # Every run starts from uic, because the divider's dynamic nodes leave the operating point
    # singular. The cell nets start at their bias, so the frequency does not drift while the
    # megohm dividers charge them.
    initial = [f"v({node})={vdd}" for node in ["vdd_dco", *supplies]]
    initial += [f"v(xdco.{cell})={vdd / 2:g}" for cell in cell_nets(netlist)]
    lines.append(".ic " + " ".join(initial))
    lines += [".option method=trap", ".control"]
    for index, (coarse_code, fine_code, stop, max_step) in enumerate(runs):
        for k in range(COARSE_BITS):
            lines.append(f"alter vc{k} dc={vdd if (coarse_code >> k) & 1 else 0}")
        for k in range(8):
            lines.append(f"alter vf{k} dc={vdd if (fine_code >> k) & 1 else 0}")
        lines += [
            f"tran {max_step:.4g} {stop:.4g} uic",
            f"wrdata {name}_{index}.txt v(ck) v(vdd_dco) i(vdco)",
            "destroy all",
        ]
    lines += ["echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines), vdd


class Points:
    """Frequency and power of each code at one step, load and temperature, each code run once. Every
    code runs for a fixed number of periods after the enable, never for a fixed window."""

    def __init__(self, folder, max_step=0.5e-12, temperature=None):
        self.folder = folder
        self.max_step = max_step
        self.temperature = temperature
        self.results = {}
        self.batches = 0

    def guess(self, code):
        known = sorted((coarse, 1 / hertz) for (coarse, fine, loads), (hertz, _) in self.results.items())
        if len(known) >= 2 and len({coarse for coarse, _ in known}) >= 2:
            coarse, period = np.array(known).T
            slope, offset = np.polyfit(coarse, period, 1)
            return 1 / max(offset + slope * code[0], 0.6 * period.min())
        low, high = RANGE_GUESS.get(ng.corner(), (1.0e9, 20.0e9))
        return 1 / (1 / low + (1 / high - 1 / low) * code[0] / TOP_COARSE)

    def step(self, coarse):
        """Maximum time step of a band's runs: the caller's, or a 200th of the band's guessed period
        where that is longer, in whole quarter picoseconds. It depends on the band alone, so every
        fine code of a band runs at the same step."""
        low, high = RANGE_GUESS.get(ng.corner(), (1.0e9, 20.0e9))
        period = 1 / low + (1 / high - 1 / low) * coarse / TOP_COARSE
        return max(self.max_step, np.floor(period / STEPS_PER_PERIOD / 0.25e-12) * 0.25e-12)

    def _run(self, codes, guesses, with_loads):
        start = ENABLE_PS * 1e-12
        runs = [(coarse, fine, start + (SKIP + PERIODS + 1.5) * 1.15 / hertz, self.step(coarse))
                for (coarse, fine), hertz in zip(codes, guesses)]
        self.batches += 1
        name = f"dco{self.batches}"
        deck, _ = _deck(name, runs, with_loads, self.temperature)
        ng.run(deck, self.folder, name)
        found, short = {}, {}
        for index, code in enumerate(codes):
            table = ng.read_table(self.folder / f"{name}_{index}.txt", ["ck", "supply", "current"])
            level = float(np.median(table["supply"])) / 2
            try:
                hertz, first, last = oscillator.counted_periods(table["time"], table["ck"], level, SKIP,
                                                                PERIODS, start)
            except oscillator.TooFewEdges as error:
                edges = error.edges
                seen = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else guesses[index] / 2
                short[code] = min(seen, guesses[index]) / 1.5
                continue
            power = supply_power(table["time"], table["supply"], table["current"], first, last)
            found[code] = (hertz, power)
        return found, short

    def __call__(self, codes, with_loads=False):
        missing = list(dict.fromkeys(code for code in codes if (*code, with_loads) not in self.results))
        guesses = [self.guess(code) for code in missing]
        for _ in range(RETRIES):
            if not missing:
                break
            found, short = self._run(missing, guesses, with_loads)
            for code, point in found.items():
                self.results[(*code, with_loads)] = point
            missing = list(short)
            guesses = list(short.values())
        if missing:
            raise ng.SimulationError(f"codes {missing} gave too few periods after {RETRIES} runs")
        return [self.results[(*code, with_loads)][0] for code in codes]

    def power(self, code, with_loads=False):
        return self.results[(*code, with_loads)][1]

    def triples(self, with_loads=False):
        return sorted((coarse, fine, hertz) for (coarse, fine, loads), (hertz, _) in self.results.items()
                      if loads == with_loads)


def fitted_band(fit, target):
    """Band whose fitted mid-scale frequency is nearest the target."""
    bands = np.arange(1, TOP_COARSE)
    return int(bands[np.argmin(abs(fit.frequency(bands, np.full(bands.size, 128)) - target))])


def nearest_band(points, target, with_loads=False):
    """Band whose mid-scale frequency is nearest the target, from a guess walked over its neighbours."""
    fmin, fmax = points([(0, 0), (TOP_COARSE, TOP_FINE)], with_loads)
    guess = (1 / fmin - 1 / target) / (1 / fmin - 1 / fmax) * TOP_COARSE
    band = min(max(round(guess), 1), TOP_COARSE - 1)
    for _ in range(TOP_COARSE):
        neighbours = [(band - 1, 128), (band, 128), (band + 1, 128)]
        values = points(neighbours, with_loads)
        nearest = min(zip((abs(value - target) for value in values), neighbours))[1][0]
        if nearest == band or not 1 <= nearest <= TOP_COARSE - 1:
            return band
        band = nearest
    raise ng.SimulationError("the band search did not settle")


def gain_and_ratio(points, band, with_loads=False):
    """K_f in Hz per LSB and R in fine LSBs at one band, from its own fine ends and the band above."""
    low, high = KF_CODES
    lower = points([(band, low), (band, high)], with_loads)
    upper = points([(band + 1, low), (band + 1, high)], with_loads)
    kf = ((lower[1] - lower[0]) + (upper[1] - upper[0])) / 2 / (high - low)
    step = ((upper[0] - lower[0]) + (upper[1] - lower[1])) / 2
    if not kf > 0 or not step > 0:
        raise ng.SimulationError(f"band {band} tunes the wrong way: K_f {kf:g} Hz, step {step:g} Hz")
    return kf, step / kf


def preset(target, folder, max_step=0.5e-12, with_loads=True):
    """Codes nearest the target, with the frequency they give, K_f in Hz per LSB and the coarse
    step in Hz, all at the caller's step and loads."""
    points = Points(folder, max_step)
    band = nearest_band(points, target, with_loads)
    below, middle, above, low, high = points([(band - 1, 128), (band, 128), (band + 1, 128),
                                             (band, 32), (band, 224)], with_loads)
    kf = (high - low) / 192
    fine = min(max(round(128 + (target - middle) / kf), 0), TOP_FINE)
    reached, = points([(band, fine)], with_loads)
    return band, fine, reached, kf, (above - below) / 2


class Tuning:
    """The corner's tuning law. `frequency` is the least-squares fit of measure.oscillator.PeriodFit
    (the period as a polynomial of degree 6 in the coarse code plus the fine code times one of
    degree 3) to this corner's own simulated points, with the stand-in load on ck at the caller's
    step, and it is held within 1% of every one of them. `kf` (Hz per LSB near mid-scale) and `r`
    (fine LSBs in one coarse step) follow from the fit."""

    def __init__(self, points, start_coarse, slope_per_kelvin):
        self.points = points
        self.start_coarse = start_coarse
        self.slope_per_kelvin = slope_per_kelvin
        self.fit = oscillator.PeriodFit(points, TOP_COARSE, TOP_FINE)
        coarse, fine, hertz = np.array(points).T
        error = np.max(abs(self.fit.frequency(coarse, fine) / hertz - 1))
        if error > 0.01:
            raise ng.SimulationError(f"the tuning fit misses a simulated point by {error:.2%}")
        self.fit_error = error

    def frequency(self, coarse, fine):
        return self.fit.frequency(coarse, fine)

    def kf(self, coarse):
        return (self.fit.frequency(coarse, 160) - self.fit.frequency(coarse, 96)) / 64

    def r(self, coarse):
        return (self.fit.frequency(coarse + 0.5, 128) - self.fit.frequency(coarse - 0.5, 128)) / self.kf(coarse)


def temperature_slope(folder, max_step, band):
    """Relative frequency change per kelvin at one code, from runs either side of the corner's own
    temperature."""
    middle = _temperature(ng.header())
    values = []
    for offset in (-TEMPERATURE_STEP, TEMPERATURE_STEP):
        points = Points(folder / f"temp{offset:+g}", max_step, middle + offset)
        values += points([(band, 128)])
    return oscillator.slope_per_kelvin(values[0], values[1], middle - TEMPERATURE_STEP, middle + TEMPERATURE_STEP)


def _tuning_codes():
    codes = [(band, fine) for band in TUNING_BANDS for fine in (0, TOP_FINE)]
    return codes + [(START_COARSE, 128), (START_COARSE + 1, 128)]


def _carry_codes():
    return [code for band in CARRY_BANDS for code in ((band, TOP_FINE), (band + 1, 0))]


def tuning(folder, max_step=0.5e-12):
    points = Points(Path(folder), max_step)
    points(_tuning_codes())
    fit = oscillator.PeriodFit(points.triples(), TOP_COARSE, TOP_FINE)
    slope = temperature_slope(points.folder, max_step, fitted_band(fit, TARGET))
    return Tuning(points.triples(), START_COARSE, slope)


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = ng.workdir("dco")
    points = Points(folder)

    # range, carries and the tuning law's codes in one deck
    points([(0, 0), (TOP_COARSE, TOP_FINE), *_carry_codes(), *_tuning_codes()])
    fmin, fmax = points([(0, 0), (TOP_COARSE, TOP_FINE)])
    ends = points(_carry_codes())
    overlap, worst = oscillator.worst_overlap(list(zip(ends[0::2], ends[1::2])))
    figures = dict(fmin_ghz=fmin / 1e9, fmax_ghz=fmax / 1e9, overlap_min_mhz=overlap / 1e6,
                   overlap_min_band=CARRY_BANDS[worst])

    # band map at every carry
    for band in CARRY_BANDS:
        top, bottom = points([(band, TOP_FINE), (band + 1, 0)])
        figures[f"band_{band}_f255_ghz"] = top / 1e9
        figures[f"band_{band + 1}_f0_ghz"] = bottom / 1e9

    # gain and coarse step near the ends and the middle of the output range
    fit = oscillator.PeriodFit(points.triples(), TOP_COARSE, TOP_FINE)
    bands = {name: fitted_band(fit, target) for name, target in KF_TARGETS.items()}
    points([(band + step, fine) for band in bands.values() for step in (0, 1) for fine in KF_CODES])
    for name, band in bands.items():
        kf, ratio = gain_and_ratio(points, band)
        figures[f"coarse_{name}"] = band
        figures[f"kf_{name}_mhz"] = kf / 1e6
        figures[f"r_{name}_lsb"] = ratio

    # start code, temperature slope, and power at 6 GHz with the real loads
    band = bands["6g0"]
    start, = points([(START_COARSE, 128)])
    slope = temperature_slope(folder, points.max_step, band)
    loaded, = points([(band, 128)], with_loads=True)
    figures |= dict(start_coarse=START_COARSE, start_ghz=start / 1e9, slope_ppm_per_k=slope * 1e6,
                    loaded_6g0_ghz=loaded / 1e9, power_mw=points.power((band, 128), with_loads=True) * 1e3)

    law = Tuning(points.triples(), START_COARSE, slope)
    figures["fit_error_pct"] = law.fit_error * 100
    figures["cpu_s"] = _cpu_seconds()
    ng.report(**figures)


def every_band(low=5.0e9, high=7.5e9):
    """K_f and R of every band whose mid-scale frequency lies in the output range, at this corner."""
    folder = ng.workdir("dco_bands")
    points = Points(folder)
    points(_tuning_codes())
    fit = oscillator.PeriodFit(points.triples(), TOP_COARSE, TOP_FINE)
    first, last = fitted_band(fit, low), fitted_band(fit, high)
    points([(band, fine) for band in range(first, last + 2) for fine in KF_CODES])
    figures = {}
    for band in range(first, last + 1):
        kf, ratio = gain_and_ratio(points, band)
        figures[f"kf_band_{band}_mhz"] = kf / 1e6
        figures[f"r_band_{band}_lsb"] = ratio
    ratios = [value for name, value in figures.items() if name.startswith("r_")]
    steps = [value for name, value in figures.items() if name.startswith("kf_")]
    figures |= dict(r_max_lsb=max(ratios), r_min_lsb=min(ratios), kf_max_mhz=max(steps), cpu_s=_cpu_seconds())
    ng.report(**figures)


PLOT_BANDS = (0, 16, 32, 48, 64, 80, 96, 112, TOP_COARSE)
PLOT_FINES = (0, 64, 128, 192, TOP_FINE)


def plot(path):
    """Band ends over the coarse code and the fine tuning of the band nearest 6 GHz, from runs of
    this generator's own at each corner (stand-in load, the bench's steps)."""
    import os

    if os.environ.get("SIGNOFF_HEADER"):
        raise SystemExit("the plot runs every corner itself and cannot take one corner's header")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for colour, corner in zip(("C0", "C3", "C2"), ng.CORNERS):
        os.environ["SIGNOFF_CORNER"] = corner
        points = Points(ng.workdir(f"dco_plot_{corner}"))
        lowest = np.array(points([(band, 0) for band in PLOT_BANDS])) / 1e9
        highest = np.array(points([(band, TOP_FINE) for band in PLOT_BANDS])) / 1e9
        fit = oscillator.PeriodFit(points.triples(), TOP_COARSE, TOP_FINE)
        band = fitted_band(fit, TARGET)
        tuned = np.array(points([(band, fine) for fine in PLOT_FINES])) / 1e9
        left.fill_between(PLOT_BANDS, lowest, highest, color=colour, alpha=0.35, linewidth=0)
        left.plot(PLOT_BANDS, lowest, "o", color=colour, markersize=3, label=corner)
        left.plot(PLOT_BANDS, highest, "^", color=colour, markersize=3)
        right.plot(PLOT_FINES, tuned, "o-", color=colour, label=f"{corner}, band {band}")
        print(f"{corner} plotted, band {band} at 6 GHz", flush=True)
    left.axhspan(5.0, 7.5, color="0.9", zorder=0)
    left.set_xlabel("coarse code")
    left.set_ylabel("GHz, fine 0 (o) to 255 (^)")
    left.legend(fontsize=7)
    right.set_xlabel("fine code")
    right.set_ylabel("GHz")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--plot":
        plot(sys.argv[2])
    elif sys.argv[1:] == ["--bands"]:
        every_band()
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: python3 -m benches.dco [--bands | --plot FILE.png]")
