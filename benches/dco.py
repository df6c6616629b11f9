import argparse
import re
import resource
from pathlib import Path

import numpy as np

from circuits.junctions import line as device_line
from measure import ngspice as ng
from measure import oscillator
from measure.dco_cells import START_COARSE, cell_nets
from measure.power import supply_power

STANDIN_FF = 5.0
LOAD_CELLS = ("div", "retime", "fcnt", "outbuf")
DIVIDE = 24
TARGET = 6.0e9
COARSE_BITS = 7
TOP_COARSE = 2**COARSE_BITS - 1
TOP_FINE = 255
ENABLE_PS = 100
STEPS_PER_PERIOD = 200
SKIP = 2
PERIODS = 3
RETRIES = 3
SUPPLY_OHMS = 0.5
SUPPLY_TOLERANCE = 10e-6
PROBE_SKIP = 2
TEMPERATURE_STEP = 5.0
PUSH_STEP = 0.005
SETTLE_NS = 5.0
KF_TARGETS = {"6g0": 6.0e9, "7g5": 7.5e9}
KF_CODES = (32, 224)

# Rough ends of the range, used only to size each run; a run that stops short is repeated longer.
RANGE_GUESS = {"tt": (2.5e9, 13.5e9), "ss_hot": (1.4e9, 9.5e9), "ff_cold": (4.3e9, 18.0e9)}
RANGE_FALLBACK = (1.4e9, 18.0e9)

# The capacitance a transition switches depends only on the bits it toggles, and df/dC grows with
# frequency, so while overlaps are positive the least one of each carry depth is in its lowest band.
CARRY_BANDS = tuple(2**depth - 1 for depth in range(COARSE_BITS))

TUNING_BANDS = (0, 24, 48, 72, 88, 100, 108, 114, 119, 123, TOP_COARSE)


def _netlist(with_loads):
    cells = ["dco"]
    if with_loads:
        cells += [cell for cell in LOAD_CELLS if (ng.CIRCUITS / f"{cell}.sp").exists()]
    return ng.netlist(cells)


def _loads(netlist, with_loads):
    if not with_loads:
        return [f"Cstandin ck 0 {{{STANDIN_FF}f*cscale}}"]
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I)}
    missing = [cell for cell in LOAD_CELLS if cell not in defined]
    if missing:
        raise ng.SimulationError(f"the loads {', '.join(missing)} are not in the netlist")

    lines = [
        "Vvdd vdd_source 0 {vdd}",
        f"Rvdd vdd_source vdd {{{SUPPLY_OHMS}*rscale}}",
        "Cvdd vdd 0 {100p*cscale} ic={vdd}",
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
        device_line("Nnext_p", "next", "out", "vdd", "vdd", "pmos_rvt", 16),
        device_line("Nnext_n", "next", "out", "0", "0", "nmos_rvt", 16),
        "Cnext next 0 {20f*cscale}",
    ]
    return lines


def _subcircuit(netlist):
    return re.search(r"^\s*\.subckt\s+dco\b.*?^\s*\.ends", netlist, re.M | re.I | re.S).group(0)


def cell_rings(netlist):
    """Ring node that each coarse cell's inner net is coupled to."""
    nets = set(cell_nets(netlist))
    rings = {}
    for first, second in re.findall(r"^\s*C\S*\s+(\S+)\s+(\S+)\s", _subcircuit(netlist), re.M | re.I):
        if second in nets and first.startswith("ring"):
            rings[second] = first
    missing = nets - set(rings)
    if missing:
        raise ng.SimulationError(f"no coupling capacitor found for {', '.join(sorted(missing))}")
    return rings


SCALES = {"meg": 1e6, "k": 1e3, "": 1.0}


def cell_bias(netlist):
    """Fraction of vdd_dco at which each cell's divider holds its inner net."""
    values = {}
    for kind, net, value, unit in re.findall(r"^\s*R(up|dn)\S*\s+(\S+)\s+\S+\s+\{?([0-9.]+)(meg|k|)\b",
                                               _subcircuit(netlist), re.M | re.I):
        values[kind.lower(), net] = float(value) * SCALES[unit.lower()]
    return {net: values["dn", net] / (values["up", net] + values["dn", net]) for net in cell_nets(netlist)}


class Start:
    """What the decks start from: the supply currents measured so far, from which each deck sets its
    decoupling nodes at their loaded voltage, and the voltage at which each coarse cell's inner net
    starts so that it runs at its bias from the first cycle."""

    def __init__(self):
        self.currents = {}
        self.cells = None
        self.offset_mv = None
        self.worst_mv = 0.0

    def measured(self, condition):
        """Whether a supply current is known for these loads, or these loads at the header's conditions."""
        return bool(self.currents.get(condition) or self.currents.get((condition[0], None, None)))

    def current(self, condition, hertz):
        """Currents of vdd_dco and of vdd interpolated in frequency between the points measured at the
        condition (loads, supply, temperature), or else at the header's supply and temperature."""
        known = np.array(sorted(self.currents.get(condition) or self.currents[condition[0], None, None]))
        return tuple(float(np.interp(hertz, known[:, 0], known[:, column])) for column in (1, 2))

    def nodes(self, netlist, supply):
        """Initial voltages of the cells' inner nets at this vdd_dco."""
        fractions = self.cells or cell_bias(netlist)
        return {net: supply * fraction for net, fraction in fractions.items()}

    def learn(self, netlist, table, window):
        """Start voltages from a probe with every cell open. The ring nodes start at 0 V, so an inner net
        that starts at its bias is kicked up by k times the ring's running mean; the first probe gives k
        and the mean, and the second moves every start by the offset it still shows."""
        supply = np.mean(table["v(vdd_dco)"][window])
        bias = cell_bias(netlist)
        means = {net: np.mean(table[f"v(xdco.{net})"][window]) / supply for net in bias}
        if self.cells is None:
            self.cells = {}
            for net, ring in cell_rings(netlist).items():
                coupling = np.ptp(table[f"v(xdco.{net})"][window]) / np.ptp(table[f"v(xdco.{ring})"][window])
                self.cells[net] = bias[net] - coupling * np.mean(table[f"v(xdco.{ring})"][window]) / supply
            return
        offsets = {net: means[net] - bias[net] for net in bias}
        self.offset_mv = max(abs(value) for value in offsets.values()) * supply * 1e3
        self.cells = {net: self.cells[net] - offsets[net] for net in bias}


def _deck(name, runs, with_loads, start, temperature=None, supply=None, probe=False):
    header = ng.header(temperature)
    vdd = ng.header_value("vdd", header)
    rscale = ng.header_value("rscale", header)
    supply_given = supply
    supply = vdd if supply is None else supply
    netlist = _netlist(with_loads)
    coarse = " ".join(f"c{k}" for k in range(COARSE_BITS))
    fine = " ".join(f"f{k}" for k in range(8))

    lines = [header, netlist]
    lines += [
        f"Vdco dco_source 0 {supply:.6g}",
        f"Rdco dco_source vdd_dco {{{SUPPLY_OHMS}*rscale}}",
        "Cdco vdd_dco 0 {100p*cscale} ic={vdd}",
        f"Ven en_source 0 pwl(0 0 {ENABLE_PS}p 0 {ENABLE_PS + 20}p {{vdd}})",
        "Ren en_source en {1k*rscale}",
    ]
    for k in range(COARSE_BITS):
        lines += [f"Vc{k} c{k}_source 0 0", f"Rc{k} c{k}_source c{k} {{1k*rscale}}"]
    for k in range(8):
        lines += [f"Vf{k} f{k}_source 0 0", f"Rf{k} f{k}_source f{k} {{1k*rscale}}"]
    lines.append(f"Xdco en {coarse} {fine} ck vdd_dco 0 dco")
    lines += _loads(netlist, with_loads)

    # Every run starts from uic, because the divider's dynamic nodes leave the operating point
    # singular. Each run sets its decoupling nodes at their loaded voltage, so the DCO counts in the
    # supply state of the running loop instead of drifting down with the 50 ns supply time constant.
    rows = ["v(ck)", "v(vdd_dco)", "i(vdco)"] + (["v(vdd)", "i(vvdd)"] if with_loads else [])
    if probe and start.offset_mv is None:
        rings = cell_rings(netlist)
        rows += [f"v(xdco.{net})" for net in sorted(rings)] + sorted({f"v(xdco.{ring})" for ring in rings.values()})
    nodes = []
    for run in runs:
        dco_node, load_node = supply, vdd
        if not probe:
            dco_current, load_current = start.current((with_loads, supply_given, temperature), run[4])
            dco_node -= dco_current * SUPPLY_OHMS * rscale
            load_node -= load_current * SUPPLY_OHMS * rscale
        nodes.append(dict(supply=supply, vdd=vdd, dco=dco_node, load=load_node, rscale=rscale))
    initial = [f"v(xdco.{net})={value:.4g}" for net, value in start.nodes(netlist, nodes[0]["dco"]).items()]
    lines += [".ic " + " ".join(initial[index:index + 8]) for index in range(0, len(initial), 8)]
    lines += [".option method=trap", ".control"]
    for index, (coarse_code, fine_code, stop, max_step, _) in enumerate(runs):
        for k in range(COARSE_BITS):
            lines.append(f"alter vc{k} dc={vdd if (coarse_code >> k) & 1 else 0}")
        for k in range(8):
            lines.append(f"alter vf{k} dc={vdd if (fine_code >> k) & 1 else 0}")
        lines.append(f"alter cdco ic={nodes[index]['dco']:.7g}")
        if with_loads:
            lines.append(f"alter cvdd ic={nodes[index]['load']:.7g}")
        lines += [
            f"tran {max_step:.4g} {stop:.4g} uic",
            f"wrdata {name}_{index}.txt {' '.join(rows)}",
            "destroy all",
        ]
    lines += ["echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines), rows, nodes


def _range_guess():
    return RANGE_GUESS.get(ng.corner(), RANGE_FALLBACK)


class Points:
    """Frequency and power of each code at one step, load, temperature and supply, each code run once.
    Every code runs for a fixed number of periods after the enable, never for a fixed window."""

    def __init__(self, folder, max_step=0.5e-12, temperature=None, supply=None, skip=SKIP, start=None):
        self.folder = Path(folder)
        self.max_step = max_step
        self.temperature = temperature
        self.supply = supply
        self.skip = skip
        self.start = start or Start()
        self.results = {}
        self.retried = set()
        self.batches = 0

    def condition(self, with_loads):
        return with_loads, self.supply, self.temperature

    def guess(self, code):
        known = sorted((coarse, 1 / hertz) for (coarse, fine, loads), (hertz, *_) in self.results.items())
        if len(known) >= 2 and len({coarse for coarse, _ in known}) >= 2:
            coarse, period = np.array(known).T
            slope, offset = np.polyfit(coarse, period, 1)
            return 1 / max(offset + slope * code[0], 0.6 * period.min())
        low, high = _range_guess()
        return 1 / (1 / low + (1 / high - 1 / low) * code[0] / TOP_COARSE)

    def step(self, coarse):
        """Maximum time step of a band's runs: the caller's, or a 200th of the band's guessed period
        where that is longer, in whole quarter picoseconds. It depends on the band alone, so every
        fine code of a band runs at the same step."""
        low, high = _range_guess()
        period = 1 / low + (1 / high - 1 / low) * coarse / TOP_COARSE
        return max(self.max_step, np.floor(period / STEPS_PER_PERIOD / 0.25e-12) * 0.25e-12)

    def _probe(self, code, with_loads):
        """A short run at the source voltage that gives the supply currents and, until the cells' start
        is learnt, their waveforms, which want every cell open."""
        hertz = self.guess(code)
        enable = ENABLE_PS * 1e-12
        for _ in range(RETRIES):
            runs = [(*code, enable + (PROBE_SKIP + PERIODS + 1.5) * 1.15 / hertz, self.step(code[0]), hertz)]
            self.batches += 1
            name = f"dco{self.batches}"
            deck, rows, _ = _deck(name, runs, with_loads, self.start, self.temperature, self.supply, probe=True)
            ng.run(deck, self.folder, name)
            table = ng.read_table(self.folder / f"{name}_0.txt", rows)
            level = float(np.median(table["v(vdd_dco)"])) / 2
            try:
                found, first, last = oscillator.counted_periods(table["time"], table["v(ck)"], level, PROBE_SKIP,
                                                                PERIODS, enable)
                break
            except oscillator.TooFewEdges as error:
                edges = error.edges
                hertz = min((edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else hertz / 2, hertz) / 1.5
        else:
            raise ng.SimulationError(f"the supply probe at {code} gave too few periods after {RETRIES} runs")
        hertz = found
        window = (table["time"] >= first) & (table["time"] <= last)
        load_current = -np.mean(table["i(vvdd)"][window]) if with_loads else 0.0
        self.start.currents.setdefault(self.condition(with_loads), []).append(
            (hertz, -np.mean(table["i(vdco)"][window]), load_current))
        if self.start.offset_mv is None:
            self.start.learn(_netlist(False), table, window)

    def _run(self, codes, guesses, with_loads):
        start = ENABLE_PS * 1e-12
        runs = [(coarse, fine, start + (self.skip + PERIODS + 1.5) * 1.15 / hertz, self.step(coarse), hertz)
                for (coarse, fine), hertz in zip(codes, guesses)]
        self.batches += 1
        name = f"dco{self.batches}"
        deck, rows, nodes = _deck(name, runs, with_loads, self.start, self.temperature, self.supply)
        ng.run(deck, self.folder, name)
        found, short = {}, {}
        for index, code in enumerate(codes):
            table = ng.read_table(self.folder / f"{name}_{index}.txt", rows)
            level = float(np.median(table["v(vdd_dco)"])) / 2
            try:
                hertz, first, last = oscillator.counted_periods(table["time"], table["v(ck)"], level, self.skip,
                                                                PERIODS, start)
            except oscillator.TooFewEdges as error:
                edges = error.edges
                seen = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else guesses[index] / 2
                short[code] = min(seen, guesses[index]) / 1.5
                continue
            power = supply_power(table["time"], table["v(vdd_dco)"], table["i(vdco)"], first, last)
            window = (table["time"] >= first) & (table["time"] <= last)
            node = nodes[index]
            currents = [-np.mean(table["i(vdco)"][window]), -np.mean(table["i(vvdd)"][window]) if with_loads else 0.0]
            gaps = [node["supply"] - currents[0] * SUPPLY_OHMS * node["rscale"] - node["dco"],
                    node["vdd"] - currents[1] * SUPPLY_OHMS * node["rscale"] - node["load"]]
            self.start.currents.setdefault(self.condition(with_loads), []).append((hertz, *currents))
            if self.supply is None and max(abs(gap) for gap in gaps) > SUPPLY_TOLERANCE \
                    and (*code, with_loads) not in self.retried:
                # started too far from the loaded supply, so run again from the current just measured
                self.retried.add((*code, with_loads))
                short[code] = hertz
                continue
            if self.supply is None:
                self.start.worst_mv = max(self.start.worst_mv, *(abs(gap) * 1e3 for gap in gaps))
            found[code] = (hertz, power, float(np.mean(table["v(vdd_dco)"][window])))
        return found, short

    def __call__(self, codes, with_loads=False):
        missing = list(dict.fromkeys(code for code in codes if (*code, with_loads) not in self.results))
        while missing and self.start.offset_mv is None:
            self._probe((TOP_COARSE, TOP_FINE), False)
        if missing and not self.start.measured(self.condition(with_loads)):
            self._probe(missing[0], with_loads)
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

    def supply_at(self, code, with_loads=False):
        """Mean of vdd_dco over the counted periods."""
        return self.results[(*code, with_loads)][2]

    def triples(self, with_loads=False):
        return sorted((coarse, fine, hertz) for (coarse, fine, loads), (hertz, *_) in self.results.items()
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


def band_near(points, target, band):
    """Band whose mid-scale frequency is nearest the target, walked from a guess over the K_f codes, so
    that the walk also runs what gain_and_ratio needs."""
    def middle(code):
        return float(np.mean(points([(code, fine) for fine in KF_CODES])))

    band = min(max(band, 0), TOP_COARSE - 1)
    for _ in range(TOP_COARSE):
        here = middle(band)
        side = 1 if here < target else -1
        neighbour = band + side
        if not 0 <= neighbour <= TOP_COARSE - 1 or abs(middle(neighbour) - target) >= abs(here - target):
            return band
        band = neighbour
    raise ng.SimulationError("the band walk did not settle")


def band_guess(triples, target):
    """Band for the target from the period fitted as a quadratic in the coarse code, linear in the fine."""
    coarse, fine, hertz = np.array(triples, dtype=float).T
    design = np.column_stack([np.ones_like(coarse), coarse, coarse**2, fine])
    coefficients, *_ = np.linalg.lstsq(design, 1 / hertz, rcond=None)
    bands = np.arange(TOP_COARSE)
    periods = np.column_stack([np.ones(bands.size), bands, bands**2, np.full(bands.size, 128)]) @ coefficients
    return int(bands[np.argmin(abs(1 / periods - target))])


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


def temperature_slope(folder, max_step, band, start=None):
    """Relative frequency change per kelvin at one code, from runs either side of the run's own
    temperature."""
    middle = ng.temperature()
    values = []
    for offset in (-TEMPERATURE_STEP, TEMPERATURE_STEP):
        points = Points(folder / f"temp{offset:+g}", max_step, middle + offset, start=start)
        values += points([(band, 128)])
    return oscillator.slope_per_kelvin(values[0], values[1], middle - TEMPERATURE_STEP, middle + TEMPERATURE_STEP)


def pushing(folder, max_step, band, start):
    """Frequency change per volt of vdd_dco at one code, from runs with the source either side of the
    header's supply, against the mean of vdd_dco that each run counted at."""
    vdd = ng.vdd()
    values, volts = [], []
    for offset in (-PUSH_STEP, PUSH_STEP):
        points = Points(folder / f"push{offset * 1e3:+g}mv", max_step, supply=vdd + offset, start=start)
        values += points([(band, 128)])
        volts.append(points.supply_at((band, 128)))
    return (values[1] - values[0]) / (volts[1] - volts[0])


def _tuning_codes():
    codes = [(band, fine) for band in TUNING_BANDS for fine in (0, TOP_FINE)]
    return codes + [(START_COARSE, 128), (START_COARSE + 1, 128)]


def _carry_codes():
    return [code for band in CARRY_BANDS for code in ((band, TOP_FINE), (band + 1, 0))]


def tuning(folder, max_step=0.5e-12):
    points = Points(Path(folder), max_step)
    points(_tuning_codes())
    fit = oscillator.PeriodFit(points.triples(), TOP_COARSE, TOP_FINE)
    slope = temperature_slope(points.folder, max_step, fitted_band(fit, TARGET), points.start)
    return Tuning(points.triples(), START_COARSE, slope)


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = ng.workdir("dco")
    points = Points(folder)

    # range, carries and the start code in one deck
    fmin, fmax, start_hz = points([(0, 0), (TOP_COARSE, TOP_FINE), (START_COARSE, 128)])
    ends = points(_carry_codes())
    overlap, worst = oscillator.worst_overlap(list(zip(ends[0::2], ends[1::2])))
    figures = dict(fmin_ghz=fmin / 1e9, fmax_ghz=fmax / 1e9, overlap_min_mhz=overlap / 1e6,
                   overlap_min_band=CARRY_BANDS[worst])
    for band, top, bottom in zip(CARRY_BANDS, ends[0::2], ends[1::2]):
        figures[f"band_{band}_f255_ghz"] = top / 1e9
        figures[f"band_{band + 1}_f0_ghz"] = bottom / 1e9

    # gain and coarse step near 6 and 7.5 GHz
    bands = {}
    for name, target in KF_TARGETS.items():
        band = band_near(points, target, band_guess(points.triples(), target))
        kf, ratio = gain_and_ratio(points, band)
        bands[name] = band
        figures |= {f"coarse_{name}": band, f"kf_{name}_mhz": kf / 1e6, f"r_{name}_lsb": ratio}

    # temperature slope and supply pushing at the 6 GHz code
    band = bands["6g0"]
    centre, = points([(band, 128)])
    slope = temperature_slope(folder, points.max_step, band, points.start)
    push = pushing(folder, points.max_step, band, points.start)
    figures |= dict(start_coarse=START_COARSE, start_ghz=start_hz / 1e9, slope_ppm_per_k=slope * 1e6,
                    pushing_mhz_per_mv=push / 1e9, supply_drop_mv=(ng.vdd() - points.supply_at((band, 128))) * 1e3)

    # the same code counted after the cells and supply have run for SETTLE_NS
    late = Points(folder / "settle", points.max_step, skip=int(SETTLE_NS * 1e-9 * centre), start=points.start)
    settled, = late([(band, 128)])
    figures |= dict(settle_ppm=(centre / settled - 1) * 1e6, cell_offset_mv=points.start.offset_mv)

    # power with the real loads on ck
    loaded, = points([(band, 128)], with_loads=True)
    figures |= dict(loaded_6g0_ghz=loaded / 1e9, power_mw=points.power((band, 128), with_loads=True) * 1e3,
                    supply_start_error_mv=points.start.worst_mv, cpu_s=_cpu_seconds())
    ng.report(**figures)


def every_band(low=5.0e9, high=7.5e9):
    """K_f and R of every band whose mid-scale frequency lies in the output range, at this corner."""
    points = Points(ng.workdir("dco_bands"))
    points([(0, 0), (TOP_COARSE, TOP_FINE), *_carry_codes()])
    first = band_near(points, low, band_guess(points.triples(), low))
    last = band_near(points, high, band_guess(points.triples(), high))
    points([(band, fine) for band in range(first, last + 2) for fine in KF_CODES])
    figures = {}
    for band in range(first, last + 1):
        kf, ratio = gain_and_ratio(points, band)
        figures[f"kf_band_{band}_mhz"] = kf / 1e6
        figures[f"r_band_{band}_lsb"] = ratio
    ratios = [value for name, value in figures.items() if name.startswith("r_")]
    steps = [value for name, value in figures.items() if name.startswith("kf_")]
    figures |= dict(first_band=first, last_band=last, r_max_lsb=max(ratios), r_min_lsb=min(ratios),
                    fine_range_min_steps=TOP_FINE / max(ratios), kf_max_mhz=max(steps), cpu_s=_cpu_seconds())
    ng.report(**figures)


def band_map():
    """Both fine ends of every band and the overlap of every adjacent pair."""
    points = Points(ng.workdir("dco_map"))
    bottoms = points([(band, 0) for band in range(TOP_COARSE + 1)])
    tops = points([(band, TOP_FINE) for band in range(TOP_COARSE + 1)])
    overlaps = np.array(tops[:-1]) - np.array(bottoms[1:])
    for band, (bottom, top) in enumerate(zip(bottoms, tops)):
        print(f"band {band:3d}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz", flush=True)
    ng.report(map_overlap_min_mhz=overlaps.min() / 1e6, map_overlap_min_band=int(np.argmin(overlaps)),
              map_overlap_max_mhz=overlaps.max() / 1e6, cpu_s=_cpu_seconds())


SWEEP_TEMPERATURES = (-40, 0, 25, 50, 85, 125)


def temperature_sweep():
    """The 6 GHz code of this corner over the specified temperature range."""
    points = Points(ng.workdir("dco_sweep"))
    points([(0, 0), (TOP_COARSE, TOP_FINE)])
    band = band_near(points, TARGET, band_guess(points.triples(), TARGET))
    figures = dict(sweep_band=band)
    for temperature in SWEEP_TEMPERATURES:
        hot = Points(points.folder / f"t{temperature:+d}", temperature=temperature, start=points.start)
        value, = hot([(band, 128)])
        figures[f"sweep_{temperature:+d}c_ghz".replace("+", "p").replace("-", "m")] = value / 1e9
    figures["cpu_s"] = _cpu_seconds()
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
        band = band_near(points, TARGET, band_guess(points.triples(), TARGET))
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
    parser = argparse.ArgumentParser(description="DCO bench; with no option it prints the rows and the figures near 6 GHz")
    parser.add_argument("--bands", action="store_true", help="K_f and R of every band from 5.0 to 7.5 GHz")
    parser.add_argument("--map", action="store_true", help="both fine ends of every band")
    parser.add_argument("--temperature", action="store_true", help="the 6 GHz code from -40 to 125 C")
    parser.add_argument("--plot", metavar="FILE.png", help="tuning plot at the three corners")
    arguments = parser.parse_args()
    if arguments.plot:
        plot(arguments.plot)
    if arguments.bands:
        every_band()
    if arguments.map:
        band_map()
    if arguments.temperature:
        temperature_sweep()
    if not (arguments.plot or arguments.bands or arguments.map or arguments.temperature):
        main()
