import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import ngspice as ng
from measure.edges import crossings
from measure.divider import counts as divider_counts
from measure.settling import lock_cycle, settled_quarter_time, trajectory_rms, window_cycles
from measure.spur import reference_spur_dbc
from measure.power import supply_power
from measure.netlist import device_count
from benches.loopdeck import (DCO_START, REFERENCE_EDGE, REFERENCE_PERIOD, Setup, deck, dco_coarse_bits,
                              frequency_expression, next_stage, tdc_instance)
from model import rtl

ROOT = ng.ROOT
N = 24
TARGET = 6.0e9
# the whole deck's band search starts at the band nearest 6 GHz at tt
SEARCH_FROM = 90
INITIAL_ERROR = 20e-12
# the deck takes the largest of these that gives the tdc's fast ring 28 points a lap and at which the tdc
# rings and the dco with its loads both run. At ff_cold the loop's transfer read the same codes from -6 to +6
# steps at 22 and at 47 points a lap, but at 22 (3.3 ps) the settling deck cost 42% more CPU than at 28 (2.5 ps).
STEPS = (3.3e-12, 2.5e-12, 2.0e-12, 1.5e-12, 1.0e-12)
POINTS_A_LAP = 28
GAIN_P, GAIN_I = rtl.gains()[:2]
ACQUISITION_CYCLES = 64
LATENCY = 2
HOLD_CYCLES = 16
SHORTEST_CYCLES = LATENCY + 24
LATEST_LOCK = 40
LOCKED_CYCLES = 10
LAP_LIMIT = 2
SETTLED_CYCLES = 8
TRAJECTORY_CYCLES = 15
RTL = ROOT / "rtl"
DCO_SETTLE = 6.0e-9
DCO_STOP = 8.0e-9
SUPPLY_STOP = 3.5e-9
SUPPLY_RESISTANCE = 0.5
DECK_CELLS = ("refbuf", "dco", "div", "retime", "tdc", "fcnt", "outbuf")
WHOLE_RUN = "whole transistor deck (schematic, CTRL in d_cosim)"
SETTLING_RUN = "settling run (behavioural DCO and divider fitted at this corner, REFBUF, RETIME and TDC schematic)"
LOCKED_RUN = "run in lock (every block schematic, started from the settling run's codes and phase)"
PAUSE = re.compile(r"^(doAnalyses: pause requested|tran simulation interrupted|simulation interrupted)\s*$", re.M)


class CpuClock:
    """CPU seconds of this process and its finished children, read in slices."""

    def __init__(self):
        self.last = self.total()

    @staticmethod
    def total():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self):
        now = self.total()
        spent, self.last = now - self.last, now
        return spent


def compile_logic(folder, top, parameters):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    if "START_COARSE" in (RTL / "ctrl.sv").read_text():
        command.append("-DCTRL_START_COARSE")
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in sorted(RTL.glob("*.sv"))]
    command += [str(ROOT / "benches" / name) for name in ("loop_ctrl.sv", "loop_log.sv", "behavioural.sv")]
    subprocess.run(command, check=True, cwd=folder)
    return image


def tracking_edge(folder, parameters):
    """The edge that enables the DCO, and the first edge whose conversion the filter uses, both counted
    from the first reference edge. The fine code first moves LATENCY edges after the one it used."""
    names = ("INIT_N", "INIT_FINE", "INIT_COARSE", "START_COARSE", "INIT_S", "INIT_KF", "INIT_ACQ")
    image = compile_logic(folder, "loop_probe", {name: parameters[name] for name in names})
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=60)
    edges = re.findall(r"^edge (\d+) dco_en (\d) fine (\d+)", result.stdout, re.M)
    enabled = [int(edge) for edge, flag, _ in edges if flag == "1"]
    fines = [int(fine) if fine.isdigit() else -1 for _, _, fine in edges]
    moved = [index for index in range(1, len(fines))
             if fines[index - 1] == parameters["INIT_FINE"] and fines[index] != fines[index - 1]
             and enabled and index > enabled[0]]
    if result.returncode != 0 or not moved or not enabled:
        raise ng.SimulationError(f"the logic alone never moved the fine code:\n{result.stdout}{result.stderr}")
    return enabled[0], moved[0] - LATENCY


def run_deck(text, folder, name, pauses):
    """ngspice in batch mode. The deck pauses itself to place the reference, so exactly `pauses` pause
    notices are expected and everything else is checked as measure.ngspice.run checks it."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=ng._environment(),
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=110 * 60)
    except subprocess.TimeoutExpired:
        raise ng.SimulationError(f"{path} ran past 110 minutes") from None
    log.write_bytes(result.stdout)
    output = result.stdout.decode(errors="replace")
    if result.returncode != 0:
        raise ng.SimulationError(f"{path}: ngspice exited {result.returncode}; see {log}")
    if ng.DONE not in output:
        raise ng.SimulationError(f"{path}: the run did not reach its end; see {log}")
    notices = len(re.findall(r"^doAnalyses: pause requested", output, re.M))
    if notices != pauses:
        raise ng.SimulationError(f"{path}: {notices} pauses where {pauses} were set; see {log}")
    if match := ng.FAILURES.search(PAUSE.sub("", output)):
        raise ng.SimulationError(f"{path}: '{match.group(0)}' in {log}")
    placement = re.search(r"^placement (\S+) (\S+) (\S+) (\S+) (\S+)", output, re.M)
    if not placement:
        raise ng.SimulationError(f"{path}: the reference was not placed; see {log}")
    return [float(value) for value in placement.groups()]


def logic_parameters(coarse, fine, s_value, kf_hz, acquisition=ACQUISITION_CYCLES):
    return {
        "INIT_ENABLE": 1, "INIT_PRESET": 1, "INIT_N": N, "INIT_GAIN_P": GAIN_P, "INIT_GAIN_I": GAIN_I,
        "INIT_ACQ": acquisition, "INIT_COARSE": coarse, "START_COARSE": coarse, "INIT_FINE": fine,
        "INIT_S": s_value, "INIT_KF": round(kf_hz / 1e3), "INIT_TRIM": 4,
    }


def judged_window(run, hold, shortest, latest, counted):
    """Cycles the rule judges on this run's own analog edges, and the logic's own count, which must not be
    fewer."""
    counts = run.counts() if counted else np.full(len(run.effective), N)
    good = (counts[:len(run.effective)] == N) & (run.effective <= LAP_LIMIT)
    return window_cycles(good, hold, shortest, latest)


def closed_loop(folder, name, setup, parameters, hold=HOLD_CYCLES, shortest=SHORTEST_CYCLES, latest=LATEST_LOCK):
    """One closed-loop deck from preset codes. Cycles are counted from the first conversion in tracking.
    The logic ends the run once the last `hold` cycles were in lock and at least `shortest` were judged,
    or at the first cycle out of lock from cycle `latest` on; the bench then judges the same rule on the
    analog edges."""
    folder.mkdir(parents=True, exist_ok=True)
    setup.enable_edge, setup.tracking_edge = tracking_edge(folder, parameters)
    transistors = setup.dco == "transistors"
    top = "loop_top" if transistors else "loop_settling_top"
    window = {"FIRST_EDGE": setup.tracking_edge, "HOLD": hold, "SHORTEST": shortest, "LATEST": latest,
              "LAP_LIMIT": LAP_LIMIT}
    image = compile_logic(folder, top, parameters | window)
    setup.cycles = max(shortest, latest + hold) + 1
    text = deck(setup, ng.header(), ng.netlist(), ng.vdd(), image.name)
    clock = CpuClock()
    started = time.time()
    placement = run_deck(text, folder, name, pauses=2)
    seconds = clock.lap()
    verdict = re.search(r"^judged (\d+)", (folder / "window.txt").read_text(), re.M)
    if not verdict:
        raise ng.SimulationError(f"{name}: the logic never closed the window within {setup.cycles} cycles")
    cycles = int(verdict.group(1))
    for suffix in ("rows", "cycles", "window"):
        source = folder / {"rows": "rows.txt", "cycles": "ctrl_cycles.txt", "window": "window.txt"}[suffix]
        source.rename(folder / f"{name}.{suffix}.txt")
    rows = ng.read_table(folder / f"{name}.rows.txt", setup.rows)
    log = np.loadtxt(folder / f"{name}.cycles.txt", ndmin=2)
    run = Run(name, setup, rows, log, ng.vdd(), cycles)
    judged = judged_window(run, hold, shortest, latest, transistors)
    if judged is None or judged > cycles:
        raise ng.SimulationError(f"{name}: the logic closed the window after {cycles} cycles, before the rule did")
    run.trim(judged)
    run.cpu_s = seconds
    run.wall_s = time.time() - started
    run.simulated_ns = rows["time"][-1] * 1e9
    run.placement = placement
    run.dco_period = placement[2]
    run.parameters = parameters
    return run


class Run:
    """The cycles of one closed-loop run: the true error at each reference edge from the analog edges, and
    the conversion the logic sampled for it on the next edge."""

    def __init__(self, name, setup, rows, log, vdd, cycles):
        self.name = name
        self.setup = setup
        self.rows = rows
        self.vdd = vdd
        time_axis = rows["time"]
        self.ref = crossings(time_axis, rows["v(ref)"], vdd / 2)
        self.q1 = crossings(time_axis, rows["v(q1)"], vdd / 2)
        check = setup.pause()
        edges = self.ref[self.ref > check][1:cycles + 2]
        if len(edges) < cycles + 1:
            raise ng.SimulationError(f"{name}: {len(edges)} reference edges after tracking began, {cycles + 1} needed")
        self.edges = edges

        stamps = log[:, 0] * 1e-12
        sampled = []
        for edge in edges[1:]:
            index = int(np.argmin(np.abs(stamps - edge)))
            if abs(stamps[index] - edge) > 100e-12:
                raise ng.SimulationError(f"{name}: the logic logged no cycle near {edge * 1e9:.3f} ns")
            sampled.append(log[index])
        sampled = np.array(sampled)
        self.laps = sampled[:, 1].astype(int)
        self.signs = sampled[:, 2].astype(int)
        self.dones = sampled[:, 3].astype(int)
        self.error_half = sampled[:, 4].astype(int)
        self.fine = sampled[:, 5].astype(int)
        self.coarse = sampled[:, 6].astype(int)
        self.signed = np.where(self.signs == 1, self.laps, -self.laps)
        self.effective = np.where(self.dones == 1, self.laps, 127)

        nearest = np.array([self.q1[np.argmin(np.abs(self.q1 - edge))] for edge in edges[:cycles]])
        if np.any(np.abs(nearest - edges[:cycles]) > REFERENCE_PERIOD / 4):
            raise ng.SimulationError(f"{name}: a divider edge is more than a quarter period from its reference edge")
        self.true_error = nearest - edges[:cycles]
        self.divider_edges = np.append(nearest, self.q1[self.q1 > nearest[-1]][:1])
        if len(self.divider_edges) < cycles + 1:
            raise ng.SimulationError(f"{name}: the run ends before the divider edge that closes the last cycle")

    def trim(self, cycles):
        """Keep the first `cycles` judged cycles."""
        self.edges = self.edges[:cycles + 1]
        for name in ("laps", "signs", "dones", "error_half", "fine", "coarse", "signed", "effective", "true_error"):
            setattr(self, name, getattr(self, name)[:cycles])
        self.divider_edges = self.divider_edges[:cycles + 1]

    def counts(self):
        ck = crossings(self.rows["time"], self.rows["v(ck)"], self.vdd / 2)
        return divider_counts(ck, self.divider_edges)

    def supply_drift(self, name):
        """Change of a supply's mean from the first judged cycle to the last."""
        time_axis = self.rows["time"]
        first = (time_axis >= self.edges[0]) & (time_axis <= self.edges[1])
        last = (time_axis >= self.edges[-2]) & (time_axis <= self.edges[-1])
        return float(np.mean(self.rows[name][last]) - np.mean(self.rows[name][first]))

    def sign_errors(self, window, step):
        clear = np.abs(self.true_error[window]) > step / 2
        wrong = np.sign(self.error_half[window]) != np.sign(self.true_error[window])
        return int(np.sum(clear & wrong))

    def spur_and_power(self, first):
        """Reference spur at the output and the power of every supply, from edge `first` to the last edge."""
        start, stop = self.edges[first], self.edges[-1]
        out = crossings(self.rows["time"], self.rows["v(out)"], self.vdd / 2)
        spur = reference_spur_dbc(out[(out >= start) & (out <= stop)], 1 / REFERENCE_PERIOD)
        power = 0.0
        for current in ("i(vvdd)", "i(vdco)"):
            rail = np.full_like(self.rows["time"], self.vdd)
            power += supply_power(self.rows["time"], rail, self.rows[current], start, stop)
        return spur, power


def block_versions():
    """A short hash of each block's netlist as the deck reads it, so that a run names the blocks it used."""
    import hashlib
    return {cell: hashlib.sha1((ng.CIRCUITS / f"{cell}.sp").read_bytes()).hexdigest()[:10] for cell in DECK_CELLS}


def rows_for(dco):
    if dco == "transistors":
        return ["v(ref)", "v(q1)", "v(ck)", "v(out)", "i(vvdd)", "i(vdco)", "v(vdd)", "v(vdd_dco)"]
    return ["v(ref)", "v(q1)", "v(vdd)"]


def supply_current(table, supply, current, start, stop):
    """Mean current a block draws from a decoupled supply over [start, stop]: the resistor's current less
    what the capacitor gave up, so a supply that has not yet sagged still gives its load's current."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ng.SimulationError(f"no points between {start:.3e} and {stop:.3e} s")
    drawn = -np.trapezoid(table[current][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    voltage = np.interp([start, stop], time, table[supply])
    capacitance = 100e-12 * ng.header_value("cscale")
    return drawn - capacitance * (voltage[1] - voltage[0]) / (stop - start)


def loaded(currents):
    """Supply voltages under the given mean currents through the decoupling resistors."""
    resistance = SUPPLY_RESISTANCE * ng.header_value("rscale")
    return {name: ng.vdd() - resistance * current for name, current in currents.items()}


def dco_deck(folder, codes, step, stop, supply):
    """DCO, divider, retiming, counter and output buffer with its next stage, as in the loop deck, one run
    a code. Returns, for each code, ck's edges and the mean currents from vdd_dco and vdd over the
    whole DCO periods after DCO_SETTLE or, in a short run, after a nanosecond."""
    from benches.dco import cell_nets
    netlist = ng.netlist()
    vdd = ng.vdd()
    bits = dco_coarse_bits(netlist)
    count = " ".join(f"cnt{bit}" for bit in range(11))
    lines = [ng.header(), netlist, f"""
.option method=trap
.options klu
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd {{0.5*rscale}}
Cvdd vdd 0 {{100p*cscale}}
Vdco vdd_dco_source 0 {{vdd}}
Rdco vdd_dco_source vdd_dco {{0.5*rscale}}
Cdco vdd_dco 0 {{100p*cscale}}
Ven en_source 0 PWL(0 0 {DCO_START:.4e} 0 {DCO_START + 20e-12:.4e} {{vdd}})
Ren en_source en {{1k*rscale}}
Vfcnt_en fcnt_en 0 0
Vfcnt_clr fcnt_clr 0 {{vdd}}
xdco en {" ".join(f"c{bit}" for bit in range(bits))} {" ".join(f"f{bit}" for bit in range(8))} ck vdd_dco 0 dco
xdiv ck n0 n1 n2 n3 n4 div vdd 0 div
xretime ck div q1 q2 vdd 0 retime
xfcnt ck fcnt_en fcnt_clr {count} vdd 0 fcnt
xoutbuf ck out vdd 0 outbuf
{next_stage()}"""]
    for bit in range(5):
        lines.append(f"Vn{bit} n{bit}_source 0 {vdd if (N >> bit) & 1 else 0}\nRn{bit} n{bit}_source n{bit} {{1k*rscale}}")
    for bit in range(bits):
        lines.append(f"Vc{bit} c{bit}_source 0 0\nRc{bit} c{bit}_source c{bit} {{1k*rscale}}")
    for bit in range(8):
        lines.append(f"Vf{bit} f{bit}_source 0 0\nRf{bit} f{bit}_source f{bit} {{1k*rscale}}")
    start = [f"v(vdd)={supply['vdd']:.6g}", f"v(vdd_dco)={supply['vdd_dco']:.6g}"]
    start += [f"v(xdco.{node})={supply['vdd_dco'] / 2:.6g}" for node in cell_nets(netlist)]
    lines += [".ic " + " ".join(start), ".control"]
    for index, (coarse, fine) in enumerate(codes):
        lines += [f"alter vc{bit} dc={vdd if (coarse >> bit) & 1 else 0}" for bit in range(bits)]
        lines += [f"alter vf{bit} dc={vdd if (fine >> bit) & 1 else 0}" for bit in range(8)]
        cells = " ".join(f"v(xdco.{node})" for node in cell_nets(netlist))
        lines += [f"tran 0.5p {stop:.4g} 0 {step:.3e} uic",
                  f"wrdata point{index}.txt v(ck) v(vdd_dco) i(vdco) v(vdd) i(vvdd) {cells}", "destroy all"]
    lines += ["echo deck finished", ".endc", ".end", ""]
    ng.run("\n".join(lines), folder, "dco_deck")
    settle = DCO_SETTLE if stop > DCO_SETTLE + 1e-9 else DCO_START + 1e-9
    results = []
    nodes = cell_nets(netlist)
    for index in range(len(codes)):
        table = ng.read_table(folder / f"point{index}.txt", ["v(ck)", "v(vdd_dco)", "i(vdco)", "v(vdd)", "i(vvdd)"]
                              + [f"v(xdco.{node})" for node in nodes])
        edges = crossings(table["time"], table["v(ck)"], vdd / 2)
        edges = edges[edges > settle]
        if len(edges) < 8:
            raise ng.SimulationError(f"codes {codes[index]} gave {len(edges)} DCO edges after {settle * 1e9:g} ns")
        currents = {"vdd_dco": supply_current(table, "v(vdd_dco)", "i(vdco)", edges[0], edges[-1]),
                    "vdd": supply_current(table, "v(vdd)", "i(vvdd)", edges[0], edges[-1])}
        last = (table["time"] >= edges[-9]) & (table["time"] <= edges[-1])
        bias = {node: float(np.mean(table[f"v(xdco.{node})"][last])) for node in nodes}
        results.append((edges, currents, bias))
    return results


def front_current(folder, step, supply):
    """Mean current of REFBUF and the TDC from vdd over one reference period, with the reference driven as
    in the loop deck and b a few picoseconds late through the tdc bench's driver pair, as in lock."""
    from benches import tdc
    vdd = ng.vdd()
    first = 0.2e-9
    late = 5e-12
    reference = [(0.0, 0.0)]
    b_wave = []
    for index in range(3):
        rise = first + index * REFERENCE_PERIOD
        reference += [(rise - REFERENCE_EDGE / 2, 0.0), (rise + REFERENCE_EDGE / 2, vdd),
                      (rise + REFERENCE_PERIOD / 2 - REFERENCE_EDGE / 2, vdd),
                      (rise + REFERENCE_PERIOD / 2 + REFERENCE_EDGE / 2, 0.0)]
        b_wave += [rise + 25e-12 + late, rise + 25e-12 + late + REFERENCE_PERIOD / 4]
    stop = first + 2 * REFERENCE_PERIOD + 0.1e-9
    netlist = ng.netlist(["refbuf", "tdc"])
    text = "\n".join([
        "* refbuf and tdc current", ng.header(), netlist, tdc.driver(),
        "Vvdd vdd_source 0 {vdd}", "Rvdd vdd_source vdd {0.5*rscale}", "Cvdd vdd 0 {100p*cscale}",
        "Vref ref_source 0 PWL(" + " ".join(f"{moment:.6e} {level:.4g}" for moment, level in reference) + ")",
        "Rref ref_source ref_in {50*rscale}", "xrefbuf ref_in ref vdd 0 refbuf",
        f"Vb b_source 0 PWL({tdc.wave(b_wave)})",
        "xfirst b_source b_middle vdd 0 bench_driver", "xsecond b_middle q1 vdd 0 bench_driver",
        "Rq2 q2 0 {1k*rscale}", "Rcal cal 0 {1k*rscale}", "Rclr clr 0 {1k*rscale}", "Rfirst first 0 {1k*rscale}",
        "Rt0 t0 0 {1k*rscale}", "Rt1 t1 0 {1k*rscale}", "Vt2 t2_source 0 {vdd}", "Rt2 t2_source t2 {1k*rscale}",
        tdc_instance(netlist),
        f".ic v(vdd)={supply['vdd']:.6g}", ".option method=trap", ".options klu",
        f".tran 0.5p {stop:.4e} 0 {step:.3e} uic", ".control", "run",
        "wrdata front.txt v(ref) v(vdd) i(vvdd) v(done)", "echo deck finished", ".endc", ".end", ""])
    ng.run(text, folder, "front")
    table = ng.read_table(folder / "front.txt", ["v(ref)", "v(vdd)", "i(vvdd)", "v(done)"])
    edges = crossings(table["time"], table["v(ref)"], vdd / 2)
    if len(edges) < 3:
        raise ng.SimulationError(f"the reference gave {len(edges)} edges in the front-end run")
    # the tdc of the first period starts from zero, so the second period is the one in lock
    return supply_current(table, "v(vdd)", "i(vvdd)", edges[1], edges[1] + REFERENCE_PERIOD)


def choose_step(folder):
    """The deck's maximum step: the largest of STEPS at which the tdc rings run with POINTS_A_LAP points
    on a fast lap. Returns the step and the tdc's slow and fast periods and Vernier step at it."""
    from benches import tdc
    candidates = list(STEPS)
    while candidates:
        step = candidates.pop(0)
        try:
            slow, fast, vernier = tdc.step(folder / f"tdc_{step * 1e12:g}ps", step)
        except ng.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"tdc rings stop at a {step * 1e12:g} ps step", file=sys.stderr)
            continue
        if step <= fast / POINTS_A_LAP * 1.001:
            return step, slow, fast, vernier
        candidates = [value for value in candidates if value <= fast / POINTS_A_LAP * 1.001]
    raise ng.SimulationError("no maximum step runs the tdc rings")


def deck_frequencies(folder, codes, step, supply):
    """DCO frequency at each (coarse, fine) with the deck's loads, step and supply state, counted from
    DCO_SETTLE, and the coarse cell nets' mean voltages over the last periods. They start at their bias,
    but the running ring pumps them, and at tt the period still falls by about 0.06% between 2 and 6 ns
    after the enable, which is 7 fine LSBs."""
    results = dco_deck(folder, codes, step, DCO_STOP, supply)
    return [((len(edges) - 1) / (edges[-1] - edges[0]), bias) for edges, _, bias in results]


def nearest_band(folder, step, supply, band):
    """The band whose mid-scale frequency lies nearest the target, as band search finds it, stepped from
    `band` one code at a time towards the target (a higher code runs faster)."""
    def frequency(code):
        (hertz, _), = deck_frequencies(folder / "band", [(code, 128)], step, supply)
        return hertz

    here = frequency(band)
    direction = -1 if here > TARGET else 1
    while 0 <= band + direction <= 127:
        there = frequency(band + direction)
        if abs(there - TARGET) >= abs(here - TARGET):
            break
        band, here = band + direction, there
    return band


def block_figures(folder, band, guess, chosen=None, search=False):
    """Maximum step, supply state, preset codes, S and K_f from the bench's own runs. The step is the
    largest that the tdc rings take (choose_step) and at which every block run here completes, and each
    supply starts at the voltage that the currents measured here leave on it. With `search` the band is
    the one nearest the target from `band`, and the fine code is found about mid-scale."""
    from benches import tdc
    step, slow, fast, vernier = chosen or choose_step(folder)
    while True:
        try:
            (_, dco_currents, _), = dco_deck(folder / "supply", [(band, guess)], step, SUPPLY_STOP,
                                          {"vdd": ng.vdd(), "vdd_dco": ng.vdd()})
            front = front_current(folder / "front", step, {"vdd": ng.vdd()})
            currents = {"vdd_dco": dco_currents["vdd_dco"], "vdd": dco_currents["vdd"] + front}
            supply = loaded(currents)
            if search:
                band = nearest_band(folder, step, supply, band)
            figures = transistor_figures(folder, step, supply, band, guess)
            break
        except ng.SimulationError as error:
            smaller = [value for value in STEPS if value < step]
            if "timestep too small" not in str(error).lower() or not smaller:
                raise
            print(f"a block run stops at a {step * 1e12:g} ps step", file=sys.stderr)
            step = smaller[0]
            slow, fast, vernier = tdc.step(folder / f"tdc_{step * 1e12:g}ps", step)
    return figures | dict(max_step=step, slow_s=slow, fast_s=fast, step_s=vernier, supply=supply,
                          currents=currents, front_current=front)


def transistor_figures(folder, step, supply, band, guess=128):
    """Preset codes and K_f from the DCO at the deck's loads, step and supply. The fine code is
    interpolated between two runs 64 LSBs apart, with a third run when the target lies well outside
    them."""
    low, high = max(guess - 32, 0), min(guess + 32, 255)
    measured = dict(zip([low, high], deck_frequencies(folder / "dco_deck", [(band, low), (band, high)], step, supply)))
    points = {code: hertz for code, (hertz, _) in measured.items()}
    for _ in range(2):
        (low, below), (high, above) = sorted(points.items(), key=lambda item: abs(item[1] - TARGET))[:2]
        kf = (above - below) / (high - low)
        if not kf > 0:
            raise ng.SimulationError(f"band {band} tunes the wrong way between fine {low} and {high}")
        fine = min(max(round(low + (TARGET - below) / kf), 0), 255)
        if min(abs(fine - code) for code in points) <= 40 or fine in points:
            break
        measured[fine], = deck_frequencies(folder / "dco_deck", [(band, fine)], step, supply)
        points[fine] = measured[fine][0]
    reached = below + kf * (fine - low)
    nearest = min(measured, key=lambda code: abs(code - fine))
    if abs(reached - TARGET) > 8 * kf:
        raise ng.SimulationError(f"the DCO does not reach {TARGET / 1e9:.1f} GHz in band {band}: fine {fine} "
                                 f"gives {reached / 1e9:.4f} GHz")
    return dict(coarse=band, fine=fine, dco_hz=reached, kf_hz=kf, cell_bias=measured[nearest][1],
                dco_points={str(code): hertz for code, hertz in sorted(points.items())})


def fitted_dco(tuning, blocks):
    """The behavioural DCO: the corner's tuning law from benches.dco.tuning, scaled and offset so that it
    passes through the transistor DCO's frequency and K_f at the preset codes with the deck's loads and
    step. One polynomial in the fine code is fitted for each coarse code near the preset."""
    from benches import dco
    coarse, fine = blocks["coarse"], blocks["fine"]
    slope = (tuning.frequency(coarse, fine + 8) - tuning.frequency(coarse, fine - 8)) / 16
    scale = blocks["kf_hz"] / slope
    offset = blocks["dco_hz"] - scale * tuning.frequency(coarse, fine)
    codes = list(range(max(coarse - 2, 0), min(coarse + 2, 127) + 1))
    grid = np.arange(256)
    polynomials = {}
    for code in codes:
        values = offset + scale * np.array([tuning.frequency(code, value) for value in grid], dtype=float)
        coefficients = np.polynomial.polynomial.polyfit(grid / 256, values, 4)
        worst = np.max(np.abs(np.polynomial.polynomial.polyval(grid / 256, coefficients) - values))
        if worst > 0.05 * blocks["kf_hz"]:
            raise ng.SimulationError(f"the behavioural DCO misses the scaled fit by {worst / 1e3:.0f} kHz at coarse {code}")
        polynomials[code] = coefficients
    return dict(codes=codes, polynomials=polynomials, scale=scale, offset=offset,
                fit_error=getattr(tuning, "fit_error", float("nan")))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--method", choices=("whole", "two-run"),
                        help="whole transistor deck, or a settling run and a run in lock (default by corner)")
    parser.add_argument("--plot", help="lock transient plot; {corner} is replaced by the corner's name")
    parser.add_argument("--replot", help="only draw --plot again from the cycles a run saved (transient_<corner>.npz)")
    args = parser.parse_args(argv)
    if args.replot:
        data = np.load(args.replot)
        plot(args.replot, args.plot.replace("{corner}", ng.corner()), plot_title(ng.corner(), str(data["method"])))
        return 0
    corner = ng.corner()
    method = args.method or ("whole" if corner == "tt" else "two-run")
    folder = ng.workdir("loop")
    clock = CpuClock()
    if not os.environ.get("SIGNOFF_NETLIST"):
        print("blocks: " + ", ".join(f"{cell} {digest}" for cell, digest in block_versions().items()), file=sys.stderr)
    figures = {}

    if method == "whole":
        from benches import dco
        blocks = block_figures(folder, SEARCH_FROM, 128, search=True)
        figures |= supply_figures(blocks)
        figures["block_cpu_s"] = clock.lap()
        figures |= transfer_figures(folder, blocks, blocks["supply"]["vdd"])
        figures["transfer_cpu_s"] = clock.lap()
        setup = Setup(n=N, coarse=blocks["coarse"], fine=blocks["fine"], dco_hz=blocks["dco_hz"],
                      error=INITIAL_ERROR, rows=rows_for("transistors"), max_step=blocks["max_step"],
                      supply_start=blocks["supply"], cell_bias=blocks["cell_bias"])
        parameters = logic_parameters(blocks["coarse"], blocks["fine"], round(REFERENCE_PERIOD / blocks["step_s"]),
                                      blocks["kf_hz"])
        settling = closed_loop(folder / "whole", "whole", setup, parameters)
        locked = settling
        figures |= settling_figures(settling, blocks, "whole")
        figures["lock_cycles_transistors"] = figures["lock_cycles"]
        first = min(figures["lock_cycles"], len(settling.true_error) - 8)
    else:
        from benches import dco
        chosen = choose_step(folder)
        # the tuning law alone, without the dco bench's temperature runs, which the loop does not use
        points = dco.Points(folder / "dco_tuning", chosen[0])
        points(dco._tuning_codes())
        tuning = dco.Tuning(points.triples(), dco.START_COARSE, None)
        band = min(range(128), key=lambda code: abs(tuning.frequency(code, 128) - TARGET))
        guess = min(range(32, 224), key=lambda code: abs(tuning.frequency(band, code) - TARGET))
        blocks = block_figures(folder, band, guess, chosen)
        figures |= supply_figures(blocks)
        fit = fitted_dco(tuning, blocks)
        figures["block_cpu_s"] = clock.lap()
        figures["behavioural_scale"] = fit["scale"]
        front_only = loaded({"vdd": blocks["front_current"]}) | {"vdd_dco": ng.vdd()}
        figures |= transfer_figures(folder, blocks, front_only["vdd"])
        figures["transfer_cpu_s"] = clock.lap()
        setup = Setup(n=N, coarse=blocks["coarse"], fine=blocks["fine"], dco="behavioural",
                      frequency=frequency_expression(fit["polynomials"], fit["codes"]), dco_hz=blocks["dco_hz"],
                      error=INITIAL_ERROR, rows=rows_for("behavioural"), max_step=blocks["max_step"],
                      supply_start=front_only)
        parameters = logic_parameters(blocks["coarse"], blocks["fine"], round(REFERENCE_PERIOD / blocks["step_s"]),
                                      blocks["kf_hz"])
        settling = closed_loop(folder / "settling", "settling", setup, parameters)
        figures |= settling_figures(settling, blocks, "settling")

        # the run in lock starts from the settled codes and phase, without the acquisition gear
        final_coarse = int(settling.coarse[-1])
        final_fine = int(round(np.mean(settling.fine[-HOLD_CYCLES:])))
        phase = float(np.mean(settling.true_error[-8:]))
        polynomial = fit["polynomials"][final_coarse]
        final_hz = float(np.polynomial.polynomial.polyval(final_fine / 256, polynomial))
        setup = Setup(n=N, coarse=final_coarse, fine=final_fine, dco_hz=final_hz, error=phase,
                      rows=rows_for("transistors"), max_step=blocks["max_step"], supply_start=blocks["supply"],
                      cell_bias=blocks["cell_bias"] if final_coarse == blocks["coarse"] else {})
        parameters = logic_parameters(final_coarse, final_fine, round(REFERENCE_PERIOD / blocks["step_s"]),
                                      blocks["kf_hz"], acquisition=0)
        locked = closed_loop(folder / "locked", "locked", setup, parameters, hold=0, shortest=LOCKED_CYCLES,
                             latest=LOCKED_CYCLES)
        figures["locked_coarse"] = final_coarse
        figures["locked_fine"] = final_fine
        figures["locked_initial_error_ps"] = locked.true_error[0] * 1e12
        figures["locked_cpu_s"] = locked.cpu_s
        figures["locked_simulated_ns"] = locked.simulated_ns
        first = 0

    # count, sign, spur and power on transistors in lock
    window = slice(first, len(locked.true_error))
    counts = locked.counts()
    figures["count_errors"] = int(np.sum(counts[window] != N))
    figures["sign_errors"] = locked.sign_errors(window, blocks["step_s"])
    spur, power = locked.spur_and_power(first)
    figures["spur_dbc"] = spur
    figures["power_mw"] = power * 1e3
    figures["dco_supply_drift_mv"] = locked.supply_drift("v(vdd_dco)") * 1e3
    figures["vdd_supply_drift_mv"] = locked.supply_drift("v(vdd)") * 1e3
    figures["devices"] = sum(device_count(ng.netlist(), cell) for cell in DECK_CELLS) + 2

    failure = None
    try:
        model = model_trajectory(settling, blocks, settling.parameters)
        quarter = settled_quarter_time(settling.true_error, SETTLED_CYCLES)
        model_quarter = settled_quarter_time(model, SETTLED_CYCLES)
        figures["quarter_cycles"] = quarter
        figures["model_quarter_cycles"] = model_quarter
        figures["agreement_pct"] = abs(model_quarter - quarter) / quarter * 100
        figures["trajectory_rms_ps"] = trajectory_rms(model, settling.true_error, TRAJECTORY_CYCLES) * 1e12
        figures["settled_error_ps"] = float(np.mean(settling.true_error[-SETTLED_CYCLES:])) * 1e12
        figures["model_settled_error_ps"] = float(np.mean(model[-SETTLED_CYCLES:])) * 1e12
        figures["start_offset_mhz"] = start_offset(settling.true_error) / 1e6
    except (ValueError, ImportError, ng.SimulationError) as error:
        failure = f"model agreement not measured: {error}"

    if method == "whole":
        runs = {name: WHOLE_RUN for name in figures}
    else:
        runs = {name: SETTLING_RUN for name in ("lock_cycles", "quarter_cycles", "model_quarter_cycles", "agreement_pct")}
        runs |= {name: LOCKED_RUN for name in ("count_errors", "sign_errors", "spur_dbc", "power_mw")}
    for name in ("lock_cycles", "lock_cycles_transistors", "count_errors", "sign_errors", "spur_dbc", "power_mw",
                 "agreement_pct"):
        if name in figures:
            print(f"{name} from the {runs[name]}", file=sys.stderr)

    saved = folder / f"transient_{corner}.npz"
    np.savez(saved, true_error=settling.true_error, signed=settling.signed, fine=settling.fine,
             step_ps=blocks["step_s"] * 1e12, lock_cycles=figures["lock_cycles"], method=method)
    if args.plot:
        plot(saved, args.plot.replace("{corner}", corner), plot_title(corner, method))
    figures["cpu_s"] = CpuClock.total()
    ng.report(**figures)
    if failure:
        raise ng.SimulationError(failure)
    print(f"{corner}: {method}, settling run {settling.name} {settling.cpu_s:.0f} s CPU for {settling.simulated_ns:.1f} ns, "
          f"run in lock {locked.name} {locked.cpu_s:.0f} s CPU for {locked.simulated_ns:.1f} ns", file=sys.stderr)
    return 0


def transfer_figures(folder, blocks, supply_v):
    """The TDC's transfer near zero and its offset, with the loop's REFBUF and RETIME edges at the deck's
    step and supply, for the model. It is kept in blocks["transfer"]."""
    from benches import loop_transfer
    result = loop_transfer.measure(folder / "transfer", blocks["step_s"], blocks["fast_s"], blocks["dco_hz"],
                                   supply_v, blocks["max_step"])
    blocks["transfer"] = result
    print("transfer codes " + " ".join(f"{error * 1e12:.2f}:{code}" for error, code in
                                       zip(result["errors"], result["codes"])), file=sys.stderr)
    return {"tdc_offset_ps": result["offset"] * 1e12, "transfer_skew_ps": result["skew"] * 1e12}


def supply_figures(blocks):
    return {
        "max_step_ps": blocks["max_step"] * 1e12,
        "dco_current_ma": blocks["currents"]["vdd_dco"] * 1e3,
        "vdd_current_ma": blocks["currents"]["vdd"] * 1e3,
        "front_current_ma": blocks["front_current"] * 1e3,
        "vdd_dco_start_v": blocks["supply"]["vdd_dco"],
        "vdd_start_v": blocks["supply"]["vdd"],
    }


def plot_title(corner, method):
    kind = "whole transistor deck" if method == "whole" else "settling run, behavioural DCO and divider"
    return f"{corner}, {kind}"


def settling_figures(run, blocks, label):
    settled = lock_cycle(run.effective, np.full(len(run.effective), N) if run.setup.dco != "transistors"
                         else run.counts()[:len(run.effective)], N, limit=2)
    locked = slice(min(settled, len(run.true_error) - 8), len(run.true_error))
    return {
        "lock_cycles": settled,
        "initial_error_ps": run.true_error[0] * 1e12,
        "settled_error_rms_ps": float(np.sqrt(np.mean(run.true_error[locked] ** 2))) * 1e12,
        "step_ps": blocks["step_s"] * 1e12,
        "s_laps": round(REFERENCE_PERIOD / blocks["step_s"]),
        "kf_mhz": blocks["kf_hz"] / 1e6,
        "preset_coarse": blocks["coarse"],
        "preset_fine": blocks["fine"],
        "preset_offset_mhz": (1 / run.dco_period - TARGET) / 1e6,
        f"{label}_cycles": len(run.true_error),
        f"{label}_cpu_s": run.cpu_s,
        f"{label}_simulated_ns": run.simulated_ns,
        f"{label}_cpu_s_per_ns": run.cpu_s / run.simulated_ns,
    }


def start_offset(true_error):
    """The DCO's frequency less N times the reference's over the cycles before the first correction reaches
    it. The DCO period measured at the placement pause is not used, because the transistor DCO still drifts
    by a few MHz between the pause and the first edge in tracking."""
    slope = (true_error[LATENCY] - true_error[0]) / LATENCY
    return N / (REFERENCE_PERIOD + slope) - N / REFERENCE_PERIOD


def model_trajectory(run, blocks, parameters):
    """The model's true error at each cycle of the run, for the same step, from this corner's measured step,
    T1 and K_f, the TDC's transfer and offset from the bench's own transfer run, the values the logic
    stored, and the frequency the DCO really ran at before the first correction."""
    from model.loop import LoopParameters, simulate
    loop = LoopParameters(n=N, kf_hz=blocks["kf_hz"], step_s=blocks["step_s"], t1_s=blocks["slow_s"],
                          kf_stored_hz=parameters["INIT_KF"] * 1e3, s_stored=parameters["INIT_S"],
                          gain_p=GAIN_P, gain_i=GAIN_I, acquisition_cycles=parameters["INIT_ACQ"],
                          transfer=(blocks["transfer"]["errors"], blocks["transfer"]["codes"]),
                          transfer_offset_s=blocks["transfer"]["offset"])
    offset = start_offset(run.true_error)
    return simulate(loop, run.true_error[0], len(run.true_error), frequency_error_hz=offset,
                    preset_fine=parameters["INIT_FINE"]).error_s


def plot(saved, path, title):
    """Lock transient from a run's saved cycles: true phase error, TDC code times its step, fine code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.load(saved)
    step_ps = float(data["step_ps"])
    cycles = np.arange(len(data["true_error"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.set_title(title, fontsize=9)
    upper.plot(cycles, data["true_error"] * 1e12, "o-", markersize=3, label="divider edge minus reference edge")
    upper.step(cycles, data["signed"] * step_ps, where="post", label="TDC code times step")
    upper.axhspan(-2 * step_ps, 2 * step_ps, color="0.9")
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    lower.step(cycles, data["fine"], where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle after tracking starts")
    lower.axvline(int(data["lock_cycles"]), color="k", linestyle=":")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ng.SimulationError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
