import sys

import numpy as np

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


def deck(header, netlist, frequency, changes, stop, name):
    period = 1 / frequency
    # start powered with every flop output high, not from every node at 0 V
    nodes = ["vdd_div", "vdd_bench"] + [f"xdiv.{flop}" for flop in FLOPS]
    start = " ".join(f"v({node})={ng.vdd():.4g}" for node in nodes)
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
wrdata {name}.txt {" ".join(ROWS)}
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

    figures["highest_checked_ghz"] = max(required, POWER_HZ) / 1e9
    figures["passed_at_highest"] = int(fast_passed if required >= POWER_HZ else slow_passed)
    figures["count_errors"] = fast["errors"] + slow["errors"]
    figures["runt_pulses"] = fast["runts"] + slow["runts"]
    figures["cpu_s"] = cpu_seconds()
    ng.report(**figures)
    return 0 if fast_passed and slow_passed else 1


if __name__ == "__main__":
    sys.exit(main())
