import argparse
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import crossings as crossing_run
from benches import dco
from benches.loopdeck import next_stage
from measure import ngspice as ng
from benches.stimulus import POWER_HZ, cpu_seconds, required_frequency, supplies, tap_clock
from measure.divider import counts, high_widths, runts, schedule_errors
from measure.edges import crossings
from measure.power import supply_power

ROWS = ["v(ck)", "v(div)", "v(q1)", "v(div_supply)", "i(Vdiv_supply)"]
SWEEP = list(range(20, 31)) + [20]
POWER_RATIO = 24
STEPS_PER_CYCLE = 80
MAX_STEP = 1.25e-12
FLOPS = ["state0_b", "mod0_b", "state1", "mod1", "state2_b", "mod2_b", "state3", "mod3"]

# The code latches are open while this net is high. A run judges the intervals that start at or after the
# first divider edge that follows the first close of the code window once ck runs, so every judged interval
# counts with the code loaded.
CODE_WINDOW = "v(xdiv.state3)"

# Power-up runs: the DCO itself drives DIV and every other load that ck carries in the top level, from
# supplies ramped up from 0 V, at each ratio's own output frequency (N times 250 MHz). Two judged intervals
# show a count that alternates.
POWER_UP_RATIOS = (20, 24, 30)
RAMPS = (0.05e-9, 0.2e-9, 1e-9)
REFERENCE_HZ = 250e6
JUDGED = 2
POWER_UP_STEP = 2e-12
# the DCO starts within about 0.3 ns of the supply, and the first divider edge comes within a cycle
POWER_UP_START = 0.5e-9
POWER_UP_ROWS = ["v(ck)", "v(div)", "v(vdd)", CODE_WINDOW]
STATE_ROWS = ROWS + [CODE_WINDOW]
# stop times: the first divider edge within about a cycle, the code window closing before the next edge or
# the one after it
LEAD_CYCLES = 2.6
TDC_INPUT_FF = 1.5


# Power-up states: every net inside DIV starts at 0 V or at vdd, drawn from fixed seeds, with the code
# steady. Each ratio is started from STATE_SEEDS states at the highest frequency the condition must reach,
# which is where a cold start powers up (the start code), and the ratios of STATE_LOCK_RATIOS also at their
# own output frequency. From a random state the chain's cells may stand anywhere in their count when the code
# window first closes, so the interval from the next divider edge can be a part of a cycle (10 of 26 from one
# state); it is printed, and the three intervals after it are judged.
STATE_SEEDS = 2
STATE_JUDGED = 3
STATE_LOCK_RATIOS = (20, 24, 30)


def inner_nets(netlist, cell="div", path="xdiv"):
    """Hierarchical names of every net inside a subcircuit and the subcircuits it holds, ports and the
    ground excluded."""
    cells = {}
    for name, ports, body in re.findall(r"^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends", netlist, re.M | re.I | re.S):
        cells[name.lower()] = ([port.lower() for port in ports.split() if "=" not in port], body)
    ports, body = cells[cell]
    nets = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            names = [field.lower() for field in fields[1:] if "=" not in field]
            child = names[-1]
            nets += names[:-1]
            nets += inner_nets(netlist, child, f"{path}.{fields[0].lower()}")
            continue
        nets += [field.lower() for field in fields[1:5 if kind == "n" else 3]]
    local = [net for net in dict.fromkeys(nets) if net not in ports and net != "0" and "." not in net]
    return [f"{path}.{net}" for net in local] + [net for net in dict.fromkeys(nets) if "." in net]


def random_state(nets, seed):
    """Each net at 0 V or vdd, drawn from the seed."""
    draw = random.Random(seed)
    return {net: ng.vdd() * draw.randint(0, 1) for net in nets}


def code_sources(changes, stop):
    """One PWL source per n bit, each step 20 ps long, through the 1 kohm output of the control logic."""
    lines = []
    for bit in range(5):
        level = [(n >> bit) & 1 for _, n in changes]
        points = [(0.0, level[0])]
        for (time, _), before, after in zip(changes[1:], level, level[1:]):
            points += [(time, before), (time + 20e-12, after)]
        points.append((stop, level[-1]))
        pwl = " ".join(f"{time:.6e} {{{value}*vdd}}" for time, value in points)
        lines.append(f"Vn{bit} n{bit}_source 0 PWL({pwl})")
        lines.append(f"Rn{bit} n{bit}_source n{bit} {{1k*rscale}}")
    return "\n".join(lines)


def deck(header, netlist, frequency, changes, stop, name, state=None, rows=ROWS):
    """The divider from the tap stand-in; it starts powered with every flop output high, or from the
    state given, never from every node at 0 V."""
    period = 1 / frequency
    state = state or {f"xdiv.{flop}": ng.vdd() for flop in FLOPS}
    state = {"vdd_div": ng.vdd(), "vdd_bench": ng.vdd(), **state}
    start = " ".join(f"v({node})={value:.4g}" for node, value in state.items())
    return "\n".join([f"* divider at {frequency / 1e9:g} GHz", header, netlist, f"""
.option method=trap

{supplies('div')}
{tap_clock(period)}
{code_sources(changes, stop)}
xdiv ck n0 n1 n2 n3 n4 div vdd_div 0 div

* next stage, the retime flops with tdc input loads
xretime ck div q1 q2 vdd_bench 0 retime
Cq1 q1 0 {{2f*cscale}}
Cq2 q2 0 {{1f*cscale}}
.ic {start}
.control
tran 0.5p {stop:.6e} 0 {min(period / STEPS_PER_CYCLE, MAX_STEP):.3e} uic
wrdata {name}.txt {" ".join(rows)}
echo deck finished
.endc
.end
"""])


def schedule(frequency, ratios):
    """Times at which n steps through ratios. A ratio that arrives just after the code window has closed
    waits for the next window, so each one is held for the rest of an old interval, one more old interval
    and one new one, then for part of an interval that moves by the golden ratio from change to change,
    so the changes fall at spread phases of the divider cycle."""
    period = 1 / frequency
    changes, time = [(0.0, ratios[0])], 2.5 * ratios[0] * period
    if len(ratios) == 1:
        return changes, 3.4 * ratios[0] * period
    for index, n in enumerate(ratios[1:]):
        changes.append((time, n))
        spread = (0.618034 * (index + 1)) % 1.0
        time += (2 * ratios[index] + n + 2 + 0.5 * spread * n) * period
    return changes, time


def check(time, table, frequency, changes):
    period = 1 / frequency
    level = ng.vdd() / 2
    ck_rising = crossings(time, table["v(ck)"], level)
    div_rising = crossings(time, table["v(div)"], level)
    div_falling = crossings(time, table["v(div)"], level, rising=False)
    div_rising = div_rising[(div_rising > ck_rising[0]) & (div_rising < ck_rising[-1])]
    if div_rising.size < 3:
        raise ng.SimulationError("the divider made fewer than three edges")

    # the first interval is the start-up from the initial state and is not judged
    settled = div_rising[1:]
    cycles = counts(ck_rising, settled)
    errors = schedule_errors(ck_rising, settled, [moment for moment, _ in changes], [n for _, n in changes])

    widths = high_widths(settled, div_falling)
    wide = int(np.count_nonzero((widths < 0.5 * period) | (widths > 1.5 * period)))
    after = time > settled[0] - 0.5 * period
    partial = runts(time[after], table["v(div)"][after], 0.2 * ng.vdd(), 0.8 * ng.vdd())
    partial_q1 = runts(time[after], table["v(q1)"][after], 0.2 * ng.vdd(), 0.8 * ng.vdd())

    # div moves on ck falling, so its edge is timed from the last falling edge
    ck_falling = crossings(time, table["v(ck)"], level, rising=False)
    delays = settled - ck_falling[np.searchsorted(ck_falling, settled) - 1]
    return dict(errors=errors, intervals=int(cycles.size), seen={int(count) for count in cycles},
                runts=wide + partial + partial_q1, width=float(widths.min()), delay=float(delays.mean()),
                settled=settled, cycles=cycles)


def simulate(frequency, ratios, label):
    changes, stop = schedule(frequency, ratios)
    folder = ng.workdir("div")
    name = f"div_{label}"
    ng.run(deck(ng.header(), ng.netlist(["div", "retime"]), frequency, changes, stop, name), folder, name)
    table = ng.read_table(folder / f"{name}.txt", ROWS)
    return table, changes, check(table["time"], table, frequency, changes)


def from_state(frequency, n, seed, netlist):
    """One ratio from a random power-up state: the counts of the judged intervals."""
    stop = 0.1e-9 + (STATE_JUDGED + 1 + LEAD_CYCLES) * n / frequency
    folder = ng.workdir("div_states")
    name = f"div_n{n}_{frequency / 1e6:.0f}mhz_seed{seed}"
    state = random_state(inner_nets(netlist), seed)
    ng.run(deck(ng.header(), netlist, frequency, [(0.0, n)], stop, name, state, STATE_ROWS), folder, name)
    table = ng.read_table(folder / f"{name}.txt", STATE_ROWS)
    cycles = loaded_counts(table["time"], table, 0.0, STATE_JUDGED + 1)[0]
    return cycles[0], cycles[1:]


def states():
    """Every ratio from random power-up states at the highest frequency, and some at their own."""
    netlist = ng.netlist(["div", "retime"])
    required = required_frequency()
    runs = [(required, n, 1000 * n + seed) for n in SWEEP[:-1] for seed in range(STATE_SEEDS)]
    runs += [(n * REFERENCE_HZ, n, 2000 * n + seed) for n in STATE_LOCK_RATIOS for seed in range(STATE_SEEDS)]
    errors = {}
    partial = 0
    for frequency, n, seed in runs:
        first, cycles = from_state(frequency, n, seed, netlist)
        wrong = int(np.count_nonzero(cycles != n))
        errors[frequency] = errors.get(frequency, 0) + wrong
        partial += int(first != n)
        print(f"N = {n} at {frequency / 1e9:g} GHz from state {seed}: counts ({int(first)}) "
              f"{' '.join(str(int(count)) for count in cycles)}", flush=True)
    return dict(state_runs=len(runs), state_partial_first=partial, state_count_errors_fast=errors[required],
                state_count_errors_lock=sum(value for key, value in errors.items() if key != required))


def dco_codes(targets, folder):
    """Coarse and fine codes of the DCO, with the dco bench's loads, nearest each target frequency, from that
    bench's own short runs at this bench's time step."""
    points = dco.Points(folder, POWER_UP_STEP)
    codes = {}
    for target in targets:
        band = dco.nearest_band(points, target, with_loads=True)
        low, high = points([(band, fine) for fine in dco.KF_CODES], with_loads=True)
        kf = (high - low) / (dco.KF_CODES[1] - dco.KF_CODES[0])
        middle = (low + high) / 2
        fine = min(max(round(np.mean(dco.KF_CODES) + (target - middle) / kf), 0), dco.TOP_FINE)
        codes[target] = (band, fine)
    return codes


def power_up_deck(header, netlist, coarse, fine, n, ramp, stop, name):
    """Every source that the top level takes from the supply, codes and enables too, ramps from 0 V with
    it, so the blocks start from whatever state the ramp leaves them in."""
    def ramped(node, level):
        return f"V{node} {node}_source 0 PWL(0 0 {ramp:.4e} {{{level}*vdd}})\nR{node} {node}_source {node} {{1k*rscale}}"

    count = " ".join(f"cnt{bit}" for bit in range(11))
    codes = [ramped(f"c{bit}", (coarse >> bit) & 1) for bit in range(dco.COARSE_BITS)]
    codes += [ramped(f"f{bit}", (fine >> bit) & 1) for bit in range(8)]
    codes += [ramped(f"n{bit}", (n >> bit) & 1) for bit in range(5)]
    coarse_ports = " ".join(f"c{bit}" for bit in range(dco.COARSE_BITS))
    fine_ports = " ".join(f"f{bit}" for bit in range(8))
    return "\n".join([f"* divider driven by the dco from power-up, N = {n}, supplies ramped in {ramp * 1e9:g} ns",
                      header, netlist, f"""
.option method=trap

* supplies of the top level, ramped from 0 V
Vvdd vdd_source 0 PWL(0 0 {ramp:.4e} {{vdd}})
Rvdd vdd_source vdd {{0.5*rscale}}
Cvdd vdd 0 {{100p*cscale}}
Vdco vdd_dco_source 0 PWL(0 0 {ramp:.4e} {{vdd}})
Rdco vdd_dco_source vdd_dco {{0.5*rscale}}
Cdco vdd_dco 0 {{100p*cscale}}
{ramped("en", 1)}
{ramped("fcnt_en", 1)}
Vfcnt_clr fcnt_clr 0 0
{chr(10).join(codes)}

* oscillator and every load on ck: divider, retiming (q1 and q2 on the tdc's inputs), counter, output buffer
xdco en {coarse_ports} {fine_ports} ck vdd_dco 0 dco
xdiv ck n0 n1 n2 n3 n4 div vdd 0 div
xretime ck div q1 q2 vdd 0 retime
Cq1 q1 0 {{{TDC_INPUT_FF}f*cscale}}
Cq2 q2 0 {{{TDC_INPUT_FF}f*cscale}}
xfcnt ck fcnt_en fcnt_clr {count} vdd 0 fcnt
xoutbuf ck out vdd 0 outbuf
{next_stage()}
.control
tran 0.5p {stop:.6e} 0 {POWER_UP_STEP:.3e} uic
wrdata {name}.txt {" ".join(POWER_UP_ROWS)}
echo deck finished
.endc
.end
"""])


def loaded_counts(time, table, after, judged):
    """ck cycles in each of the first `judged` divider intervals that start once the code has loaded, and the
    ck frequency over them. Edges are taken at half the supply after the time `after` (the end of a supply
    ramp), and the code has loaded at the first close of the code window once ck runs."""
    level = ng.vdd() / 2
    ck = crossings(time, table["v(ck)"], level)
    ck = ck[ck > after]
    if ck.size < 2:
        raise ng.SimulationError("ck does not run")
    closes = crossings(time, table[CODE_WINDOW], level, rising=False)
    closes = closes[closes > ck[0]]
    if closes.size == 0:
        raise ng.SimulationError("the code window never closed while ck ran")
    edges = crossings(time, table["v(div)"], level)
    edges = edges[(edges > closes[0]) & (edges < ck[-1])]
    if edges.size < judged + 1:
        raise ng.SimulationError(f"the divider made {edges.size} edges after the code loaded, "
                                 f"{judged + 1} are needed to judge {judged} intervals")
    edges = edges[:judged + 1]
    inside = ck[(ck >= edges[0]) & (ck <= edges[-1])]
    hertz = (inside.size - 1) / (inside[-1] - inside[0])
    return counts(ck, edges), hertz


def power_up():
    """The signoff div bench: count errors after power-up with the DCO driving ck."""
    folder = ng.workdir("div_power_up")
    targets = {n: n * REFERENCE_HZ for n in POWER_UP_RATIOS}
    codes = dco_codes(sorted(set(targets.values())), folder / "codes")
    header, netlist = ng.header(), ng.netlist(["dco", "div", "retime", "fcnt", "outbuf"])
    figures = dict(vdd_v=ng.vdd(), temp_c=ng.temperature())
    errors = intervals = 0
    for n in POWER_UP_RATIOS:
        coarse, fine = codes[targets[n]]
        worst = 0
        for ramp in RAMPS:
            stop = ramp + POWER_UP_START + (JUDGED + LEAD_CYCLES) * n / targets[n]
            name = f"n{n}_ramp{ramp * 1e12:g}ps"
            ng.run(power_up_deck(header, netlist, coarse, fine, n, ramp, stop, name), folder, name)
            table = ng.read_table(folder / f"{name}.txt", POWER_UP_ROWS)
            cycles, hertz = loaded_counts(table["time"], table, ramp, JUDGED)
            wrong = int(np.count_nonzero(cycles != n))
            print(f"N = {n}, ramp {ramp * 1e9:g} ns, codes {coarse}/{fine}, {hertz / 1e9:.4f} GHz: counts "
                  f"{' '.join(str(int(count)) for count in cycles)}", flush=True)
            errors += wrong
            intervals += cycles.size
            worst = max(worst, wrong)
        figures[f"power_up_ghz_n{n}"] = hertz / 1e9
        figures[f"power_up_count_errors_n{n}"] = worst
    figures.update(power_up_count_errors=errors, power_up_intervals=intervals, cpu_s=cpu_seconds())
    ng.report(**figures)
    return 0


# Conditions of the design run (make div_conditions): every crossing of the supply and temperature ends with
# slow and fast devices, each with its corner's passives, the two crossings run with the passives the other
# way, and tt: name, process, vdd, temperature and passives.
CONDITIONS = tuple(crossing_run.Crossing(*condition, about="") for condition in (
    ("tt", "tt", 0.70, 25, 1.0),
    ("ss_hot", "ss", 0.665, 125, 1.2),
    ("ss_hot_high", "ss", 0.735, 125, 1.2),
    ("ss_cold", "ss", 0.665, -40, 1.2),
    ("ss_cold_high", "ss", 0.735, -40, 1.2),
    ("ss_hot_small_passives", "ss", 0.665, 125, 0.8),
    ("ff_cold", "ff", 0.735, -40, 0.8),
    ("ff_cold_low", "ff", 0.665, -40, 0.8),
    ("ff_hot_high", "ff", 0.735, 125, 0.8),
    ("ff_hot_low", "ff", 0.665, 125, 0.8),
    ("ff_cold_large_passives", "ff", 0.735, -40, 1.2),
))


def states_only():
    """The power-up states alone, at the header's condition."""
    figures = dict(vdd_v=ng.vdd(), temp_c=ng.temperature(), required_ghz=required_frequency() / 1e9)
    figures.update(states())
    figures["cpu_s"] = cpu_seconds()
    ng.report(**figures)
    return 0 if figures["state_count_errors_fast"] == 0 and figures["state_count_errors_lock"] == 0 else 1


def at_conditions(jobs, options=(), only=None):
    """The design run at every condition, one worker each, through the crossing run's runner (its log in build/crossings and
    its run folder named by the condition); a summary line a condition."""
    bench = "_".join(["div", *(option.strip("-") for option in options)])

    def one(condition):
        crossing_run.run(condition, bench, ["benches.div", *options])
        return condition.name, crossing_run.figures(condition.name, bench) or {}

    keys = ["required_ghz", "count_errors_fast", "runt_pulses_fast", "ratios_missing", "count_errors_6ghz",
            "state_runs", "state_partial_first", "state_count_errors_fast", "state_count_errors_lock", "power_mw",
            "cpu_s"]
    failed = 0
    with ThreadPoolExecutor(jobs) as pool:
        chosen = [condition for condition in CONDITIONS if only is None or condition.name in only]
        for name, figures in pool.map(one, chosen):
            code = int(figures.get("exit", 1))
            failed += code != 0
            print(f"{name}: exit {code}, " + ", ".join(f"{key} {figures[key]:g}" for key in keys if key in figures),
                  flush=True)
    return 1 if failed else 0


def main():
    required = required_frequency()
    figures = dict(vdd_v=ng.vdd(), temp_c=ng.temperature(), required_ghz=required / 1e9)

    # every ratio at the corner's highest frequency
    table, changes, fast = simulate(required, SWEEP, "fast")
    missing = sorted(set(SWEEP) - fast["seen"])
    fast_passed = not (fast["errors"] or fast["runts"] or missing)
    figures.update(count_errors_fast=fast["errors"], runt_pulses_fast=fast["runts"], intervals_fast=fast["intervals"],
                   ratios_checked=len(set(SWEEP) & fast["seen"]), ratios_missing=len(missing),
                   high_min_ps_fast=1e12 * fast["width"], delay_after_fall_ps_fast=1e12 * fast["delay"])

    # power at 6 GHz over whole intervals after the start-up
    table, changes, slow = simulate(POWER_HZ, [POWER_RATIO], "6ghz")
    window = slow["settled"]
    if window.size < 2:
        raise ng.SimulationError("no whole interval at 6 GHz for the power")
    power = supply_power(table["time"], table["v(div_supply)"], table["i(Vdiv_supply)"], window[0], window[-1])
    slow_passed = not (slow["errors"] or slow["runts"])
    figures.update(count_errors_6ghz=slow["errors"], runt_pulses_6ghz=slow["runts"], intervals_6ghz=slow["intervals"],
                   delay_after_fall_ps_6ghz=1e12 * slow["delay"], power_mw=1e3 * power)

    # every ratio from random power-up states
    figures.update(states())
    states_passed = figures["state_count_errors_fast"] == 0 and figures["state_count_errors_lock"] == 0

    figures["highest_checked_ghz"] = max(required, POWER_HZ) / 1e9
    figures["passed_at_highest"] = int(fast_passed if required >= POWER_HZ else slow_passed)
    figures["count_errors"] = fast["errors"] + slow["errors"]
    figures["runt_pulses"] = fast["runts"] + slow["runts"]
    figures["cpu_s"] = cpu_seconds()
    ng.report(**figures)
    return 0 if fast_passed and slow_passed and states_passed else 1


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="DIV bench: a design run from the tap stand-in, or with "
                                                 "--power-up the sign-off run driven by the DCO from power-up")
    parser.add_argument("--power-up", action="store_true")
    parser.add_argument("--states", action="store_true", help="the power-up states of the design run alone")
    parser.add_argument("--conditions", action="store_true", help="the design run at every condition of CONDITIONS")
    parser.add_argument("--jobs", type=int, default=2, help="conditions run at once, one core each")
    parser.add_argument("--only", help="with --conditions, the names of the conditions to run, comma-separated")
    arguments = parser.parse_args()
    if arguments.conditions:
        only = set(arguments.only.split(",")) if arguments.only else None
        sys.exit(at_conditions(arguments.jobs, ["--states"] if arguments.states else [], only))
    if arguments.states:
        sys.exit(states_only())
    sys.exit(power_up() if arguments.power_up else main())
