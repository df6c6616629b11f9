import sys

import numpy as np

from measure import ngspice as ng
from benches.stimulus import supplies, tap_clock
from measure.divider import counts
from measure.edges import crossings
from measure.power import supply_power

ROWS = ["v(ck)", "v(div)", "v(q1)", "v(div_supply)", "i(Vdiv_supply)"]
SCHEDULE = [20, 24, 30, 20]
INTERVALS = 3
SETTLE = 1
MAX_STEP = 1e-12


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


def deck(header, netlist, frequency, changes, stop, start_state, name):
    period = 1 / frequency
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
{start_state}
.control
tran 0.5p {stop:.6e} 0 {MAX_STEP:.1e} uic
wrdata {name}.txt {" ".join(ROWS)}
echo deck finished
.endc
.end
"""])


def schedule(frequency):
    """Times at which n steps through the schedule, a few whole intervals apart and off the ck grid."""
    period = 1 / frequency
    changes, time = [], 0.0
    for index, n in enumerate(SCHEDULE):
        changes.append((time, n))
        whole = INTERVALS + (SETTLE if index == 0 else 0)
        time += (whole * n + 7.3) * period
    return changes, time


def check(time, table, frequency, changes):
    period = 1 / frequency
    level = ng.vdd() / 2
    ck_rising = crossings(time, table["v(ck)"], level)
    ck_falling = crossings(time, table["v(ck)"], level, rising=False)
    div_rising = crossings(time, table["v(div)"], level)
    div_rising = div_rising[(div_rising > ck_rising[0]) & (div_rising < ck_rising[-1])]
    div_falling = crossings(time, table["v(div)"], level, rising=False)
    if div_rising.size < 2:
        raise ng.SimulationError("the divider made fewer than two edges")
    cycles = counts(ck_rising, div_rising)

    # n in force at each interval, a change counting from the next cycle boundary at the latest
    change_times = np.array([moment for moment, _ in changes])
    values = [n for _, n in changes]
    errors, checked, per_n = 0, 0, {}

    # the first interval is the start-up and is reported apart
    for start, count in zip(div_rising[1:-1], cycles[1:]):
        before = values[np.searchsorted(change_times, start, side="right") - 1]
        previous = values[max(np.searchsorted(change_times, start - 32 * period, side="right") - 1, 0)]
        allowed = {before, previous}
        checked += 1
        if count not in allowed:
            errors += 1
        if before == previous:
            per_n.setdefault(before, []).append(int(count))

    # a runt is a high pulse shorter or longer than one ck period or a spacing below 16 periods
    settled = div_rising[1:]
    falling = div_falling[div_falling > settled[0]]
    widths = falling[: settled.size] - settled[: falling.size]
    runts = int(np.count_nonzero((widths < 0.5 * period) | (widths > 1.5 * period)))
    runts += int(np.count_nonzero(np.diff(settled) < 16 * period))

    # div moves on ck falling, so its edge is timed from the last falling edge
    delays = div_rising - ck_falling[np.searchsorted(ck_falling, div_rising) - 1]
    return dict(errors=errors, checked=checked, per_n=per_n, runts=runts, width=widths.min(),
                delay=delays[1:].mean(), first=int(cycles[0]), rising=div_rising, cycles=cycles)


def main():
    figures = {}
    for frequency, label in [(6e9, "6ghz"), (9e9, "9ghz")]:
        changes, stop = schedule(frequency)
        # the 9 GHz run starts powered with every flop output high instead of every node at 0 V
        start_state = ""
        if frequency > 8e9:
            nodes = ["vdd_div", "vdd_bench", "xdiv.state0_b", "xdiv.mod0_b", "xdiv.state1", "xdiv.mod1",
                     "xdiv.state2_b", "xdiv.mod2_b", "xdiv.state3", "xdiv.mod3"]
            start_state = ".ic " + " ".join(f"v({node})={ng.vdd():.4g}" for node in nodes)
        folder = ng.workdir("div")
        name = f"div_{label}"
        ng.run(deck(ng.header(), ng.netlist(["div", "retime"]), frequency, changes, stop, start_state, name), folder,
               name)
        table = ng.read_table(folder / f"div_{label}.txt", ROWS)
        time = table["time"]
        result = check(time, table, frequency, changes)
        for n in (20, 24, 30):
            if len(result["per_n"].get(n, [])) < 2:
                raise ng.SimulationError(f"fewer than two whole intervals at N = {n}, {label}")
        figures[f"count_errors_{label}"] = result["errors"]
        figures[f"intervals_{label}"] = result["checked"]
        figures[f"runt_pulses_{label}"] = result["runts"]
        figures[f"high_min_ps_{label}"] = 1e12 * result["width"]
        figures[f"delay_after_fall_ps_{label}"] = 1e12 * result["delay"]
        figures[f"first_count_{label}"] = result["first"]

        if frequency == 6e9:
            period = 1 / frequency
            rising = result["rising"][1:]
            window = [edge for edge, count in zip(rising[:-1], result["cycles"][1:])
                      if count == 24 and edge > changes[1][0] + 32 * period]
            if len(window) < 2:
                raise ng.SimulationError("no whole intervals at N = 24 for the power")
            power = supply_power(time, table["v(div_supply)"], table["i(Vdiv_supply)"], window[0], window[-1])
            figures["power_mw"] = 1e3 * power

    figures["count_errors"] = figures["count_errors_6ghz"] + figures["count_errors_9ghz"]
    figures["runt_pulses"] = figures["runt_pulses_6ghz"] + figures["runt_pulses_9ghz"]
    ng.report(**figures)
    return 1 if figures["count_errors"] or figures["runt_pulses"] else 0


if __name__ == "__main__":
    sys.exit(main())
