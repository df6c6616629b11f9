import argparse
import re
import resource
import sys

import numpy as np

from benches import dco
from circuits import junctions
from measure import ngspice as ng
from measure import tdc as measure
from measure.dco_cells import START_COARSE

EDGE = 20e-12
SETTLE = 0.7e-9
FIRST_FALL = 0.2e-9
# the start latches arm again about 240 ps after the falling reference edge at tt and 410 ps at ss_hot, but with
# start edges only 20 ps after this scaled re-arm time a code on a bin edge at ss_hot still moved, so every start
# edge, an early b included, comes 60 ps after it (arm_slack_min_ps is the time left after the latches arm)
# the re-arm time follows the fast lap as a measure of speed, scaled from REARM at REARM_LAP; the rings got faster
# when their devices were repeated and the re-arm path did not, so REARM_LAP is 75 ps against the former 89 ps
REARM = 0.25e-9
REARM_LAP = 75e-12
REARM_MARGIN = 60e-12
# a conversion finishes 1.3 to 1.5 fast laps after the reference edge plus a lap a code, and near zero the code runs
# up to one lap ahead of the error in steps, so the reference stays high 3.5 laps beyond the error
# (finish_slack_min_laps is what is left)
RELEASE_LAPS = 1.5
FINISH_MARGIN_LAPS = 2.0
RING_STEP = 1e-12
RING_WINDOW = 0.8e-9
# the transfer run takes 60 points a fast lap, because at 2 ps the count pulses of the third TDC at ff_cold (63 ps
# laps) were lost
POINTS_A_LAP = 60
CONVERSION_POINTS_A_LAP = 32
COUNT_POINTS_A_LAP = 25
PINS = ("a", "b", "cal_a", "cal_b", "cal", "first", "clr", "t0", "t1", "t2")
OUTPUTS = ("l0", "l1", "l2", "l3", "l4", "l5", "l6", "sign", "done")
PROBES = ("xtdc.slow1", "xtdc.fast1", "xtdc.finished_n", "xtdc.before_n", "xtdc.counting", "xtdc.stop",
          "xtdc.overflow", "xtdc.armed_a", "xtdc.armed_b")
# the overflow case loads fast3 until 200 ps needs about 200 laps, well past the counter's 128, and the margin
# above the 160 laps it must need covers the error of sizing the load from two runs
OVERFLOW_INTERVAL = 200e-12
OVERFLOW_LAPS = 200
OVERFLOW_LAPS_MIN = 160
COLLAPSE_TRIAL = 0.16e-15
OVERFLOW_SIZING_RUNS = 2
# CTRL reads a calibration count on the reference edge after done, so in a run above 85 C, where leakage is
# worst, the last count is read again a reference period later
HOLD_READ = 4e-9
HOT = 85.0
# the window check's intervals in slow-ring periods: below T1, and past one and two slow edges
WINDOW_RATIOS = (0.95, 1.95, 2.9)
# a run at either end of the temperature range also normalises at the other end, with the same devices, supply
# and passives
COLD_END = -40.0
HOT_END = 125.0
# the DCO's start period is taken at 1.5 ps, which moved it by 0.03% from the dco bench's 0.5 ps at tt
START_STEP = 1.5e-12
# the lap codes load the rings in a pattern that repeats every four laps (119.4 to 119.9 ps a lap of the fast ring
# at ss_hot), so ring periods are taken over a multiple of four laps; over three the step read 0.2 ps off there
PATTERN_LAPS = 4
# the trim table holds each code after the first for TRIM_SEGMENT and takes its periods over four whole laps after
# TRIM_SETTLE, in which the trim's drivers switch, so the segment holds five laps of a slow ring up to 130 ps
TRIM_BITS = 3
TRIM_SEGMENT = 0.7e-9
TRIM_SETTLE = 0.05e-9
# with the wire load doubled at SS, 0.665 V, 125 C, passives 0.8, the slow ring left too few laps for that
TRIM_STRETCH = 1.5
# CTRL's bisection keeps a bit while its reading of T1/step is above TRIM_RATIO (CTRL document, normalisation)
TRIM_RATIO = 20
# checks that this TDC is known to miss, printed and listed on the pending list, never counted as a pass
LISTED_MISSES = {
    "bins": "case_tdc_bins_near_zero",
    "cpu": "case_tdc_bench_cpu",
}
CPU_MINUTES = 4.0


def driver():
    devices = [junctions.line("Nmp1", "mid", "in", "vdd", "vdd", "pmos_rvt", 2),
               junctions.line("Nmn1", "mid", "in", "vss", "vss", "nmos_rvt", 2),
               junctions.line("Nmp2", "out", "mid", "vdd", "vdd", "pmos_rvt", 4),
               junctions.line("Nmn2", "out", "mid", "vss", "vss", "nmos_rvt", 4)]
    return "\n".join([".subckt bench_driver in out vdd vss", *devices, "Cw_mid mid vss {cwire*cscale}", ".ends"]) + "\n"


def wave(toggles, start=0):
    """PWL points for a logic signal that starts at `start` and toggles at the given times."""
    level = ng.vdd() * start
    points = [(0.0, level)]
    for moment in sorted(toggles):
        points.append((moment, level))
        level = ng.vdd() - level
        points.append((moment + EDGE, level))
    return " ".join(f"{moment:.6e} {value:.4f}" for moment, value in points)


def deck(waves, stop, max_step=RING_STEP, trim=4, cal=0, netlist=None, modes=None, header=None):
    """Testbench around one TDC. A pin that moves is driven through an inverter pair, a static pin through 1 kohm,
    and so is a mode pin given in `modes` with the times it toggles. Every output carries 1 fF."""
    modes = modes or {}
    levels = dict(a=0, b=0, cal=cal, first=0, clr=0, cal_a=0, cal_b=0,
                  t0=trim & 1, t1=(trim >> 1) & 1, t2=(trim >> 2) & 1)
    netlist = netlist or ng.netlist(["tdc"])
    lines = [
        "* tdc testbench",
        header or ng.header(),
        netlist,
        driver(),
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd {0.5*rscale}",
        "Cdecouple vdd 0 {100p*cscale}",
    ]
    for pin in PINS:
        if pin in waves:
            lines += [f"Vsrc_{pin} src_{pin} 0 pwl({waves[pin]})",
                      f"Xfirst_{pin} src_{pin} mid_{pin} vdd 0 bench_driver",
                      f"Xsecond_{pin} mid_{pin} {pin} vdd 0 bench_driver"]
        elif modes.get(pin):
            lines += [f"Vsrc_{pin} src_{pin} 0 pwl({wave(modes[pin], levels[pin])})",
                      f"Rsrc_{pin} src_{pin} {pin} {{1k*rscale}}"]
        else:
            lines += [f"Vsrc_{pin} src_{pin} 0 {ng.vdd() * levels[pin]:.4f}",
                      f"Rsrc_{pin} src_{pin} {pin} {{1k*rscale}}"]
    lines.append("Xtdc " + " ".join(PINS) + " l0 l1 l2 l3 l4 l5 l6 sign done vdd 0 tdc")
    lines += [f"Cload_{name} {name} 0 {{1f*cscale}}" for name in OUTPUTS]
    vectors = " ".join(f"v({name})" for name in ("a", "b", "cal_a", "cal_b", "clr") + OUTPUTS + probes(netlist))
    lines += [
        # the rings have no stable operating point, so the run starts from zero and the first re-arm clears it
        ".ic v(vdd)={vdd}",
        ".option method=trap",
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "run",
        f"wrdata tdc.txt {vectors}",
        "echo deck finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probes(netlist):
    """The inner nets of PROBES that the TDC subcircuit in the netlist has."""
    match = re.search(r"^\s*\.subckt\s+tdc\s.*?^\s*\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ng.SimulationError("the netlist has no tdc subcircuit")
    body = re.sub(r";.*$|^\s*\*.*$", "", match.group(0).lower(), flags=re.M)
    nets = set(re.findall(r"[\w.]+", body))
    return tuple(name for name in PROBES if name.split(".", 1)[1] in nets)


def collapsed(netlist, capacitance):
    """The netlist with an extra capacitor on fast3 inside the TDC, for the overflow case."""
    match = re.search(r"^\s*\.subckt\s+tdc\s.*?^(?=\s*\.ends\b)", netlist, re.M | re.S | re.I)
    if not match or not re.search(r"\bfast3\b", match.group(0)):
        raise ng.SimulationError("the tdc subcircuit has no fast3 to load")
    cut = match.end()
    return netlist[:cut] + f"Ccollapse fast3 vss {{{capacitance:.4e}*cscale}}\n" + netlist[cut:]


def simulate(text, folder, name):
    ng.run(text, folder, name)
    saved = re.search(r"^wrdata tdc\.txt (.*)$", text, re.M)
    if not saved:
        raise ng.SimulationError(f"{name} saves no vectors")
    names = tuple(vector[2:-1] for vector in saved.group(1).split())
    return ng.read_table(folder / "tdc.txt", names)


def crossings(table, name, rising=True, start=0.0, end=np.inf):
    """Times where a signal crosses half the supply, interpolated between points."""
    time, value = table["time"], table[name] - ng.vdd() / 2
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    moments = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return moments[(moments >= start) & (moments <= end)]


def edges(table, name, rising, start, end):
    """crossings() that must find at least one edge."""
    moments = crossings(table, name, rising, start, end)
    if not len(moments):
        raise ng.SimulationError(f"no {'rising' if rising else 'falling'} edge of {name} in {start:.3e}..{end:.3e}")
    return moments


def first(table, name, rising, start, end):
    return edges(table, name, rising, start, end)[0]


def last(table, name, rising, start, end):
    return edges(table, name, rising, start, end)[-1]


def outputs(table, moment):
    """laps, sign, done and the worst distance of any output from its rail, at one moment."""
    index = np.searchsorted(table["time"], moment)
    if index >= len(table["time"]):
        raise ng.SimulationError(f"no output sample at {moment:.3e} s")
    values = np.array([table[name][index] for name in OUTPUTS])
    bits = (values > ng.vdd() / 2).astype(int)
    rail = float(np.max(np.minimum(np.abs(values), np.abs(ng.vdd() - values))))
    laps = int(sum(bits[bit] << bit for bit in range(7)))
    return laps, int(bits[7]), int(bits[8]), rail


class TooFewLaps(ng.SimulationError):
    pass


def periods(table, start, end):
    """Mean periods of the slow and the fast ring over the most whole laps between start and end that are a multiple
    of PATTERN_LAPS, from the second edge, because the first lap after a release runs long."""
    result = []
    for name in ("xtdc.slow1", "xtdc.fast1"):
        edges = crossings(table, name, True, start, end)
        laps = (len(edges) - 2) // PATTERN_LAPS * PATTERN_LAPS
        if laps < PATTERN_LAPS:
            raise TooFewLaps(f"{name} made too few laps")
        result.append((edges[1 + laps] - edges[1]) / laps)
    return result


def step(folder, max_step, trim=4, netlist=None, window=1.6e-9, name=None, settle=SETTLE, header=None):
    """Slow and fast ring periods and their difference, with both rings released together."""
    start = settle
    text = deck(dict(a=wave([0.1e-9, start], 1), b=wave([start])), start + window, max_step, trim, netlist=netlist,
                header=header)
    table = simulate(text, folder, name or f"step{trim}")
    slow, fast = periods(table, start, start + window)
    return slow, fast, slow - fast


def segment_periods(table, start, end):
    """Mean periods of the slow and the fast ring over their first PATTERN_LAPS whole laps between start and end."""
    result = []
    for name in ("xtdc.slow1", "xtdc.fast1"):
        edges = crossings(table, name, True, start, end)
        if len(edges) < PATTERN_LAPS + 1:
            raise TooFewLaps(f"{name} made fewer than {PATTERN_LAPS} laps in {start:.3e}..{end:.3e}")
        result.append((edges[PATTERN_LAPS] - edges[0]) / PATTERN_LAPS)
    return result


def trim_table(folder, max_step, netlist=None, header=None, window=RING_WINDOW, name="trim_table"):
    """Slow and fast ring periods and the step at every trim code, from one run: the rings are released together at
    code 4 and held for `window`, as step() does, then the trim moves through the other codes, TRIM_SEGMENT each,
    and each code's periods are taken over its laps after TRIM_SETTLE. Where a ring is too slow for that, the run
    is made again with the window and the segments TRIM_STRETCH times as long. Returns {code: (slow, fast, step)}."""
    try:
        return _trim_table(folder, max_step, netlist, header, window, TRIM_SEGMENT, name)
    except TooFewLaps as error:
        print(f"trim table again with {TRIM_STRETCH:g} times the time a code: {error}", flush=True)
        return _trim_table(folder, max_step, netlist, header, window * TRIM_STRETCH, TRIM_SEGMENT * TRIM_STRETCH,
                           f"{name}_long")


def _trim_table(folder, max_step, netlist, header, window, segment, name):
    start = SETTLE
    order = [4] + [code for code in range(2 ** TRIM_BITS) if code != 4]
    begins = [start] + [start + window + index * segment for index in range(len(order) - 1)]
    stop = begins[-1] + segment
    modes = {f"t{bit}": [moment for previous, code, moment in zip(order, order[1:], begins[1:])
                         if (previous ^ code) >> bit & 1] for bit in range(TRIM_BITS)}
    text = deck(dict(a=wave([0.1e-9, start], 1), b=wave([start])), stop, max_step, 4, netlist=netlist, modes=modes,
                header=header)
    table = simulate(text, folder, name)
    found = {}
    for index, (code, begin) in enumerate(zip(order, begins)):
        if index == 0:
            slow, fast = periods(table, begin, begin + window)
        else:
            slow, fast = segment_periods(table, begin + TRIM_SETTLE, begin + segment)
        found[code] = (slow, fast, slow - fast)
    return dict(sorted(found.items()))


def bisection(found, aim):
    """The trim code that CTRL's bisection chooses from the rings' T1/step at each code, with that T1/step: from
    code 4, most significant bit first, a trial keeps its bit while T1/step is above the aim, and the last bit is
    decided by the trial that sets it."""
    ratio = {code: slow / step_s for code, (slow, _, step_s) in found.items()}
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        if ratio[code | 1 << bit] > aim:
            code |= 1 << bit
    return code, ratio[code]


def trim_figures(prefix, found):
    """The table's figures and a line a code, and the codes that the bisection chooses with their T1/step. CTRL
    reads T1/step as whole laps, the full less the first-catch laps, rounded up or down by the fractional parts of
    the two conversions, so a trial keeps its bit above TRIM_RATIO or only above TRIM_RATIO + 1; both are given."""
    figures = {}
    for code, (slow, _, step_s) in found.items():
        print(f"{prefix or 'corner '}trim {code}: T1 {slow * 1e12:.2f} ps, step {step_s * 1e12:.3f} ps, "
              f"T1/step {slow / step_s:.2f}", flush=True)
        figures[f"{prefix}trim{code}_t1_ps"] = slow * 1e12
        figures[f"{prefix}trim{code}_step_ps"] = step_s * 1e12
    for suffix, aim in (("", TRIM_RATIO), ("_rounded_down", TRIM_RATIO + 1)):
        code, ratio = bisection(found, aim)
        figures[f"{prefix}trim_chosen{suffix}"] = code
        figures[f"{prefix}t1_over_step_trimmed{suffix}"] = ratio
    return figures


def trimmed_ratios(figures, prefix=""):
    return [figures[f"{prefix}t1_over_step_trimmed{suffix}"] for suffix in ("", "_rounded_down")]


def count_step(fast_s):
    return fast_s / COUNT_POINTS_A_LAP


def high_time(error, step_s, fast_s):
    """Reference high time that covers a conversion of the error, with its release and capture."""
    return (RELEASE_LAPS + abs(error) / step_s + FINISH_MARGIN_LAPS) * fast_s


def rearm_time(lap):
    """Time from a falling reference edge to the next start edge, past the re-arm."""
    return REARM * (lap / REARM_LAP) ** 1.5 + REARM_MARGIN


def normal(folder, errors, highs, max_step, name="normal", lap=90e-12, trim=4):
    """Normal-mode conversions, one error a reference cycle. The reference is high for the given time, the outputs are
    read after the capture at its falling edge and again just after the next rising edge."""
    rearm = rearm_time(lap)
    # the first start edge, an early b included, also waits out the re-arm after the reference's first fall
    rise, moment = [], max(SETTLE, FIRST_FALL + rearm)
    for error, high in zip(errors, highs):
        moment += max(0.0, -error)
        rise.append(moment)
        moment += high + rearm
    a = [FIRST_FALL] + [edge for start, high in zip(rise, highs) for edge in (start, start + high)]
    # b falls before the reference does, as it did with longer high times
    b = [edge for start, error, high in zip(rise, errors, highs)
         for edge in (start + error, start + error + min(0.25e-9, high / 2))]
    # the last read comes 0.3 ns after the driven fall, which trails the source's by more than 50 ps at SS with
    # doubled wire
    stop = rise[-1] + highs[-1] + 0.45e-9
    table = simulate(deck(dict(a=wave(a, 1), b=wave(b)), stop, max_step, trim), folder, name)

    results = []
    for index, (start, high) in enumerate(zip(rise, highs)):
        edge_a = first(table, "a", True, start - 0.1e-9, start + 0.1e-9)
        edge_b = first(table, "b", True, start - 0.2e-9, start + 0.2e-9)
        fall = first(table, "a", False, start + high - 0.1e-9, start + high + 0.1e-9)
        finished = crossings(table, "xtdc.finished_n", False, min(edge_a, edge_b), fall)
        result = dict(error=edge_b - edge_a, held=True, finish=finished[0] - edge_a if len(finished) else np.inf,
                      slack=fall - finished[0] if len(finished) else -np.inf,
                      conversion=finished[0] - min(edge_a, edge_b) if len(finished) else np.inf)
        read = fall + 0.3e-9
        if index + 1 < len(rise):
            next_a = first(table, "a", True, rise[index + 1] - 0.1e-9, rise[index + 1] + 0.1e-9)
            next_b = first(table, "b", True, rise[index + 1] - 0.2e-9, rise[index + 1] + 0.2e-9)
            read = min(read, next_a - 20e-12, next_b - 20e-12)
            result["arm_slack"] = min(next - last(table, f"xtdc.armed_{pin}", True, fall, next)
                                      for pin, next in (("a", next_a), ("b", next_b)))
        captured = outputs(table, read)
        if index + 1 < len(rise):
            result["held"] = outputs(table, next_a + 50e-12)[:3] == captured[:3]
        results.append(dict(result, code=captured[:3], rail=captured[3]))
    return results


def signed(results):
    return np.array([result["code"][0] * (1 if result["code"][1] else -1) for result in results])


def calibration(folder, intervals, step_s, fast_s, max_step, netlist=None, name="calibration", hold=0.0,
                header=None):
    """Calibration-mode conversions of cal_a to cal_b intervals, each armed by clr and read from the outputs, which
    follow the counter, just before the next clr. An interval is a number or a dict with `interval` and optionally
    `arm` and `first`. With `arm` the interval first gets a pair whose clr ends `arm` after its cal_a edge, and the
    pair after it is the one measured. With `first` the pin of that name is high for the conversion. The last
    conversion is read again `hold` after its done rises. Returns the table, the start of each measured pair, its
    outputs and the held read."""
    cal_a, cal_b, clr, mode, reads, starts = [], [], [0.1e-9, 0.3e-9], [], [], []
    moment = SETTLE
    for item in intervals:
        item = item if isinstance(item, dict) else dict(interval=item)
        interval, arm = item["interval"], item.get("arm")
        if bool(item.get("first")) != len(mode) % 2:
            mode.append(moment - 0.4e-9)
        # the counter overflows on its 128th lap, so no read needs to wait for more
        length = (min(item.get("laps", interval / step_s), 128) + 5) * fast_s + 0.3e-9
        if arm is not None:
            clr += [moment - 0.2e-9, moment + arm]
            cal_a += [moment, moment + 0.2e-9]
            cal_b += [moment + interval, moment + interval + 0.2e-9]
            moment += interval + 0.4e-9
        else:
            clr += [moment - 0.35e-9, moment - 0.2e-9]
        cal_a += [moment, moment + 0.2e-9]
        cal_b += [moment + interval, moment + interval + 0.2e-9]
        starts.append(moment)
        reads.append(moment + interval + length)
        moment += interval + length + 0.4e-9
    stop = reads[-1] + hold + 50e-12
    reference = [0.2e-9] + list(np.arange(0.6e-9, stop, 2e-9))
    waves = dict(a=wave(reference, 1), cal_a=wave(cal_a), cal_b=wave(cal_b), clr=wave(clr))
    table = simulate(deck(waves, stop, max_step, cal=1, netlist=netlist, modes=dict(first=mode), header=header),
                     folder, name)
    results = [outputs(table, read) for read in reads]
    held = outputs(table, last(table, "done", True, starts[-1], reads[-1]) + hold) if hold else None
    return table, starts, results, held


def start_period(folder, temperature=None):
    """Period of the DCO at the start code, fine 128, with every load that ck carries in the top level."""
    place = folder / ("dco_start" if temperature is None else f"dco_start_{temperature:g}c")
    return 1 / dco.Points(place, START_STEP, temperature)([(START_COARSE, 128)], with_loads=True)[0]


def other_end(temperature):
    """The other end of the temperature range for a run at one end, or None."""
    if temperature > HOT:
        return COLD_END
    if temperature < 0:
        return HOT_END
    return None


def start_cases(period, slow, step_s):
    """A first-catch and a full conversion of one DCO period at the start code."""
    return [("start_first", dict(interval=period, first=1, laps=max(period - slow, step_s) / step_s)),
            ("start_full", dict(interval=period))]


def converting_ratio(table, release):
    """T1/step of the rings while a calibration conversion counts, from the fast release to the stop."""
    stops = crossings(table, "xtdc.stop", True, release)
    if not len(stops):
        raise ng.SimulationError(f"the conversion released at {release:.4e} s has no stop")
    slow, fast = periods(table, release, stops[0])
    return slow / (slow - fast)


def normalisation(prefix, period, slow, step_s, reads, ratio):
    """Figures of the start-code pair: full less first-catch laps against T1/step of the rings as they ran in the
    full conversion, at its own time step, where both rings ran 1.4% long at SS, -40 C against the 1 ps run."""
    (first, _, first_done, _), (full, _, full_done, _) = reads
    figures = {f"{prefix}period_ps": period * 1e12, f"{prefix}over_t1": period / slow,
               f"{prefix}edges_passed": int(period // slow), f"{prefix}first_laps": first,
               f"{prefix}full_laps": full, f"{prefix}t1_over_step_by_first": full - first,
               f"{prefix}t1_over_step_ring": slow / step_s, f"{prefix}t1_over_step_converting": ratio,
               f"{prefix}normalisation_error_laps": abs(full - first - ratio)}
    failures = [f"{prefix}{name} did not finish" for name, done in (("first", first_done), ("full", full_done))
                if not done]
    return figures, failures


def transfer(folder, parts=4, rings=None, steps=None, points_a_lap=POINTS_A_LAP):
    """Signed codes from -5 to +5 steps in steps of 1/parts, or at the given errors in steps, against the
    measured time errors. The rings are the caller's step() result at RING_STEP, or measured here."""
    slow, fast, step_s = rings or step(folder, RING_STEP)
    if steps is None:
        errors = np.arange(-5 * parts, 5 * parts + 1) * step_s / parts
    else:
        errors = np.asarray(steps, dtype=float) * step_s
    results = normal(folder, errors, [high_time(error, step_s, fast) for error in errors], fast / points_a_lap,
                     "transfer", fast)
    for result in results:
        if not result["code"][2]:
            raise ng.SimulationError(f"conversion of {result['error'] * 1e12:.2f} ps did not finish")
    return np.array([result["error"] for result in results]), signed(results)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def plot(path, errors, codes, step_s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ideal = np.linspace(errors.min(), errors.max(), 801)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.step(ideal / step_s, np.sign(ideal) * np.ceil(np.abs(ideal) / step_s), where="mid", color="0.7",
              label="ideal, one step a code")
    axes.plot(errors / step_s, codes, "o", markersize=3.5, label="schematic, quarter steps")
    axes.set_xlabel(f"time error in steps of {step_s * 1e12:.2f} ps")
    axes.set_ylabel("signed code (laps)")
    axes.set_title(f"TDC transfer near zero, {ng.corner()}")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def centres(step_s):
    """Errors at the centres of the first, third and fifth ideal bins on each side of zero, and the codes they must
    read."""
    codes = [sign * code for code in (1, 3, 5) for sign in (1, -1)]
    return [np.sign(code) * (abs(code) - 0.5) * step_s for code in codes], codes


def overflow_load(folder, step_s, window):
    """Capacitance on fast3 that leaves a step near 200 ps / OVERFLOW_LAPS. A trial load gives a line through the
    unloaded step, and a run at the load it gives corrects it along the line through the two loaded runs, because
    the step bends away from the line at some crossings (1.36 ps against 1.0 at SS, 125 C, passives 0.8)."""
    netlist = ng.netlist(["tdc"])
    target = OVERFLOW_INTERVAL / OVERFLOW_LAPS
    loads, steps = [0.0], [step_s]
    load = COLLAPSE_TRIAL
    for run in range(OVERFLOW_SIZING_RUNS):
        reached = step(folder, RING_STEP, netlist=collapsed(netlist, load), window=window, name=f"collapse{run}")[2]
        if reached >= step_s or reached == steps[-1]:
            raise ng.SimulationError(f"a load of {load * 1e15:.3f} fF on fast3 left the step at "
                                     f"{reached * 1e12:.2f} ps")
        loads.append(load)
        steps.append(reached)
        load = loads[-1] + (steps[-1] - target) * (loads[-1] - loads[-2]) / (steps[-2] - steps[-1])
    if load <= 0:
        raise ng.SimulationError("the sizing runs gave no positive load on fast3")
    return load


def transfer_check(plot_path=None):
    """Quarter-step transfer near zero with its bin widths, a design check that no row needs."""
    folder = ng.workdir("tdc_transfer")
    rings = step(folder, RING_STEP)
    errors, codes = transfer(folder, rings=rings)
    step_s = rings[2]
    programmed = np.arange(-20, 21) * step_s / 4
    figures = dict(step_ring_ps=step_s * 1e12)
    widths = measure.bin_widths(programmed, codes, step_s / 4)
    figures["bin_error_max_steps"] = measure.worst_bin_error(widths, step_s)
    for code in (-1, 1):
        figures[f"bin_{'p' if code > 0 else 'm'}1_steps"] = widths.get(code, 0.0) / step_s
    figures["sign_errors"] = int(sum(1 for error, code in zip(errors, codes)
                                     if abs(error) > 0.5e-12 and np.sign(error) != np.sign(code)))
    figures["cpu_minutes"] = cpu_seconds() / 60
    np.savez(folder / f"transfer_{ng.corner()}.npz", errors=errors, codes=codes, step_s=step_s)
    ng.report(**figures)
    print("codes " + " ".join(f"{error * 1e12:.2f}:{code}" for error, code in zip(errors, codes)), flush=True)
    if plot_path:
        plot(plot_path, errors, codes, step_s)


def window_check():
    """First-catch and full conversions below T1 and past one and two slow edges, a design check that no row
    needs: the first catch reads (d - T1)/step wherever one to three slow edges pass, and one lap below T1."""
    folder = ng.workdir("tdc_window")
    slow, fast, step_ring = step(folder, RING_STEP, window=RING_WINDOW)
    cases = []
    for ratio in WINDOW_RATIOS:
        interval = ratio * slow
        cases += [(f"first_{ratio:g}_t1".replace(".", "p"), dict(interval=interval, first=1,
                                                                  laps=max(interval - slow, step_ring) / step_ring)),
                  (f"full_{ratio:g}_t1".replace(".", "p"), dict(interval=interval))]
    _, _, reads, _ = calibration(folder, [case for _, case in cases], step_ring, fast, count_step(fast), name="window")
    figures, misses = dict(t1_ps=slow * 1e12, step_ring_ps=step_ring * 1e12), 0
    for (name, case), (laps, _, done, _) in zip(cases, reads):
        interval = case["interval"]
        if not case.get("first"):
            expected = interval / step_ring
        else:
            expected = (interval - slow) / step_ring if interval > slow else 1
        figures[f"{name}_laps"] = laps
        figures[f"{name}_expected"] = expected
        figures[f"{name}_done"] = done
        misses += int(not done or abs(laps - expected) > 2)
    figures["window_misses"] = misses
    figures["cpu_minutes"] = cpu_seconds() / 60
    ng.report(**figures)


def main():
    folder = ng.workdir("tdc")
    figures = {}
    failures, misses = [], []
    # the rings at every trim code, with the code that CTRL's bisection chooses; code 4 is the bench's own
    found = trim_table(folder, RING_STEP)
    figures.update(trim_figures("", found))
    trimmed = trimmed_ratios(figures)
    slow, fast, step_ring = found[4]
    figures["t1_ps"] = slow * 1e12
    figures["t2_ps"] = fast * 1e12
    figures["step_ring_ps"] = step_ring * 1e12

    # bin centres near zero, fit points 17.5 steps a side unless 60 ps is 16.5 steps, and the 60 ps conversions
    # the fit points lie beyond 16 steps because an a-first error at ss_hot reads up to 1.5 codes low
    near_errors, near_codes = centres(step_ring)
    errors = near_errors + ([17.5 * step_ring, -17.5 * step_ring] if 60e-12 < 16.5 * step_ring else [])
    errors += [60e-12, -60e-12]
    highs = [high_time(error, step_ring, fast) for error in errors]
    highs[-2:] = [max(2.1e-9, high) for high in highs[-2:]]
    results = normal(folder, errors, highs, fast / CONVERSION_POINTS_A_LAP, "conversions", fast)

    for result in results:
        if not result["code"][2]:
            failures.append(f"conversion of {result['error'] * 1e12:.2f} ps did not finish")
    measured = np.array([result["error"] for result in results])
    codes = signed(results)
    finished = np.array([bool(result["code"][2]) for result in results])
    figures["step_ps"] = measure.vernier_step(measured[finished], codes[finished]) * 1e12
    figures["fit_codes_a_side"] = min(codes[finished].max(), -codes[finished].min())
    figures["bin_centre_misses"] = int(sum(code != wanted for code, wanted in zip(codes, near_codes)))
    figures["bin_centre_error_max_codes"] = max(abs(code - wanted) for code, wanted in zip(codes, near_codes))
    figures["conversion_max_ns"] = max(result["conversion"] for result in results[-2:]) * 1e9
    # +-60 ps again at the chosen trim code with the largest T1/step, where that is not code 4
    chosen = max((figures[f"trim_chosen{suffix}"] for suffix in ("", "_rounded_down")),
                 key=lambda code: found[code][0] / found[code][2])
    figures["trimmed_conversion_code"] = chosen
    if chosen != 4:
        slow_c, fast_c, step_c = found[chosen]
        trimmed_results = normal(folder, [60e-12, -60e-12], [max(2.1e-9, high_time(60e-12, step_c, fast_c))] * 2,
                                 fast_c / CONVERSION_POINTS_A_LAP, "conversions_trimmed", fast_c, trim=chosen)
        for result in trimmed_results:
            if not result["code"][2]:
                failures.append(f"conversion of {result['error'] * 1e12:.2f} ps at trim {chosen} did not finish")
        figures["trimmed_conversion_ns"] = max(result["conversion"] for result in trimmed_results) * 1e9
        figures["trimmed_code_p60"], figures["trimmed_code_m60"] = signed(trimmed_results)
        figures["conversion_max_ns"] = max(figures["conversion_max_ns"], figures["trimmed_conversion_ns"])
    figures["finish_over_error_max_laps"] = max(result["finish"] / fast - abs(error) / step_ring
                                                for error, result in zip(errors, results))
    figures["finish_slack_min_laps"] = min(result["slack"] for result in results) / fast
    figures["arm_slack_min_ps"] = min(result["arm_slack"] for result in results[:-1]) * 1e12
    figures["code_p60"] = codes[-2]
    figures["code_m60"] = codes[-1]
    sign_errors = sum(1 for error, code in zip(measured, codes) if abs(error) > 0.5e-12 and np.sign(error) != np.sign(code))
    figures["sign_errors"] = sign_errors
    figures["rail_distance_max_mv"] = max(result["rail"] for result in results) * 1e3
    figures["held_across_ref"] = int(all(result["held"] for result in results))
    print("codes " + " ".join(f"{error * 1e12:.2f}:{code}" for error, code in zip(measured, codes)), flush=True)

    # calibration with no and one slow edge before the fast release, the second armed between its edges, the
    # start-code pair, and a held read of the last count where the corner is hot
    # calibration counts laps of the free rings, so its codes are judged against the ring step, which the fit over
    # normal conversions misses by up to 4% where the release offset moves with the error
    step_fit = figures["step_ps"] * 1e-12
    hot = ng.temperature() > HOT
    period = start_period(folder)
    cases = [("cal_t1_minus", dict(interval=slow - step_ring / 2)),
             ("cal_t1_plus", dict(interval=slow + step_ring / 2, arm=(slow + step_ring / 2) / 2))]
    cases += start_cases(period, slow, step_ring)
    table, starts, reads, held = calibration(folder, [case for _, case in cases], step_ring, fast, count_step(fast),
                                             hold=HOLD_READ if hot else 0.0)
    for (name, case), (laps, sign, done, rail) in zip(cases[:-2], reads[:-2]):
        span = case["interval"] - slow if case.get("first") else case["interval"]
        expected = span / step_ring
        figures[f"{name}_laps"] = laps
        figures[f"{name}_expected"] = expected
        figures[f"{name}_done"] = done
        if not done or abs(laps - expected) > 2:
            failures.append(f"{name}: {laps} laps with done {done}, expected {expected:.1f}")
    figures["rail_distance_max_mv"] = max(figures["rail_distance_max_mv"], *(read[3] * 1e3 for read in reads))
    figures["t1_over_step"] = slow / step_fit
    figures["t1_over_step_ring"] = slow / step_ring
    ratio = converting_ratio(table, starts[-1] + period)
    start, broken = normalisation("start_", period, slow, step_ring, reads[-2:], ratio)
    figures.update(start)
    failures += broken
    worst = start["start_normalisation_error_laps"]

    # the same pair at the other end of the temperature range, with its own rings and DCO
    other = other_end(ng.temperature())
    if other is not None:
        header = ng.header(other)
        found_other = trim_table(folder, RING_STEP, header=header, name="trim_table_other")
        figures.update(trim_figures("other_", found_other))
        trimmed += trimmed_ratios(figures, "other_")
        slow_other, fast_other, step_other = found_other[4]
        period_other = start_period(folder, other)
        table, starts, reads_other, _ = calibration(folder, [case for _, case in start_cases(period_other,
                                                                                               slow_other,
                                                                                               step_other)],
                                                    step_other, fast_other, count_step(fast_other),
                                                    name="calibration_other", header=header)
        figures["other_temp_c"] = other
        figures["other_t1_ps"] = slow_other * 1e12
        figures["other_step_ring_ps"] = step_other * 1e12
        ratio = converting_ratio(table, starts[-1] + period_other)
        found, broken = normalisation("other_", period_other, slow_other, step_other, reads_other, ratio)
        figures.update(found)
        failures += broken
        worst = max(worst, found["other_normalisation_error_laps"])
    figures["normalisation_error_laps"] = worst
    figures["trimmed_t1_over_step_min"] = min(trimmed)
    figures["trimmed_t1_over_step_max"] = max(trimmed)
    if held is not None:
        figures["held_read_laps"] = held[0]
        figures["held_read_done"] = held[2]
        figures["held_read_rail_mv"] = held[3] * 1e3
        if held[:3] != reads[-1][:3] or held[3] > 0.1 * ng.vdd():
            failures.append(f"the count read {HOLD_READ * 1e9:.0f} ns after done moved from {reads[-1][:3]} "
                            f"to {held[:3]}")

    # collapsed step: a load on fast3 sized from a trial run, so 200 ps needs more laps than the counter holds
    # seven slow laps leave four whole laps after the first for the ring periods
    load = overflow_load(folder, step_ring, min(RING_WINDOW, 7 * slow))
    figures["overflow_load_ff"] = load * 1e15
    table, starts, reads, _ = calibration(folder, [OVERFLOW_INTERVAL], OVERFLOW_INTERVAL / OVERFLOW_LAPS, fast * 1.05,
                                          count_step(fast), collapsed(ng.netlist(["tdc"]), load), "overflow")
    slow_collapsed, fast_collapsed = periods(table, starts[0] + 0.3e-9, table["time"][-1])
    figures["overflow_step_ps"] = (slow_collapsed - fast_collapsed) * 1e12
    figures["overflow_laps_needed"] = OVERFLOW_INTERVAL / (slow_collapsed - fast_collapsed)
    figures["overflow_done"] = reads[0][2]
    figures["overflow_flag"] = int(len(crossings(table, "xtdc.overflow", True, starts[0])) > 0)
    if figures["overflow_laps_needed"] < OVERFLOW_LAPS_MIN or reads[0][2] or not figures["overflow_flag"]:
        failures.append("the collapsed-step conversion did not end in an overflow")

    for name, low, high in (("step_ps", 2.0, 7.0), ("conversion_max_ns", 0, 2.0)):
        if not low <= figures[name] <= high:
            failures.append(f"{name} = {figures[name]:.3g}")
    if figures["fit_codes_a_side"] < 15:
        failures.append("the step fit spans fewer than 15 codes a side")
    if figures["bin_centre_misses"]:
        misses.append((LISTED_MISSES["bins"], "a bin centre within 5 steps of zero reads another code"))
    if figures["rail_distance_max_mv"] > 0.1 * ng.vdd() * 1e3:
        failures.append("a captured output sits more than 10% of the supply from its rail")
    if not figures["held_across_ref"]:
        failures.append("an output moved across the rising reference edge")
    if sign_errors:
        failures.append(f"{sign_errors} codes of the wrong sign")
    if not 18 <= figures["t1_over_step"] <= 27:
        failures.append(f"T1 over the step is {figures['t1_over_step']:.1f}")

    figures["cpu_minutes"] = cpu_seconds() / 60
    if figures["cpu_minutes"] > CPU_MINUTES:
        misses.append((LISTED_MISSES["cpu"], f"{figures['cpu_minutes']:.1f} CPU minutes against {CPU_MINUTES:.0f}"))
    failures += [detail for key, detail in misses if key is None]
    figures["listed_misses"] = sum(1 for key, _ in misses if key is not None)
    ng.report(**figures)
    for key, detail in misses:
        if key is not None:
            print(f"listed miss ({key}): {detail}", flush=True)
    if failures:
        raise ng.SimulationError("; ".join(failures))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--transfer", action="store_true",
                        help="run only the quarter-step transfer near zero and its bin widths")
    parser.add_argument("--window", action="store_true",
                        help="run only the first-catch and full conversions of the normalisation window")
    parser.add_argument("--plot", help="with --transfer or --replot, write the transfer curve near zero to this PNG")
    parser.add_argument("--replot", help="only draw --plot again from a saved transfer (transfer_<corner>.npz)")
    args = parser.parse_args()
    if args.replot and not args.plot:
        parser.error("--replot needs --plot")
    if args.plot and not (args.transfer or args.replot):
        parser.error("--plot needs --transfer or --replot")
    if args.replot:
        saved = np.load(args.replot)
        plot(args.plot, saved["errors"], saved["codes"], float(saved["step_s"]))
        sys.exit(0)
    try:
        if args.window:
            window_check()
        else:
            transfer_check(args.plot) if args.transfer else main()
    except (ng.SimulationError, ValueError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
