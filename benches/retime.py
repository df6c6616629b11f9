import sys

import numpy as np

from measure import ngspice as ng
from benches.stimulus import POWER_HZ, cpu_seconds, inverter, required_frequency, supplies, tap_clock
from measure.divider import runts
from measure.edges import crossings, transition_times
from measure.power import supply_power

ROWS = ["v(ck)", "v(d)", "v(q1)", "v(q2)", "v(retime_supply)", "i(Vretime_supply)"]
N = 20
PULSES = 6
MAX_STEP = 0.5e-12
DIVIDER_DELAY = 21e-12
# q2 - q1 against one ck period, well inside a tdc step at every corner
FOLLOW_LIMIT = 1e-12


def data_source(period, stop):
    """d high for one ck period every N cycles. Most pulses rise where the divider puts them, just after
    a ck falling edge. Two rise 25 ps before the sampling edge and one 15 ps after the edge before it,
    so the q1 delay is seen not to depend on where d moves inside the period."""
    first = 100e-12 + 4 * period
    offsets = [period / 2 - DIVIDER_DELAY] * PULSES
    offsets[2] = 25e-12
    offsets[3] = period - 15e-12
    offsets[4] = 25e-12
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        sample = first + index * N * period
        rise = sample - offset
        points += [(rise, 0.0), (rise + 20e-12, 1.0), (rise + period, 1.0), (rise + period + 20e-12, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points), first


def deck(header, netlist, frequency, name):
    period = 1 / frequency
    stop = 100e-12 + (4 + PULSES * N) * period
    source, first = data_source(period, stop)
    return "\n".join([f"* retime flops at {frequency / 1e9:g} GHz", header, netlist, f"""
.option method=trap

{supplies('retime')}
{tap_clock(period)}
* divider output stand-in, an inverter pair like the divider driver
Vd_source d_source 0 PWL({source})
{inverter("data1", "d_drive", "d_source", 2, 2)}
{inverter("data2", "d", "d_drive", 3, 3)}

xretime ck d q1 q2 vdd_retime 0 retime

* tdc inputs, b and cal_a on q1, cal_b on q2
Cq1 q1 0 {{2f*cscale}}
Cq2 q2 0 {{1f*cscale}}

.control
tran 0.25p {stop:.6e} 0 {MAX_STEP:.1e} uic
wrdata {name}.txt {" ".join(ROWS)}
echo deck finished
.endc
.end
"""]), first


def measure(table, period, first):
    time = table["time"]
    level = ng.vdd() / 2
    ck = crossings(time, table["v(ck)"], level)
    # edges before the first d pulse come from the start-up with every node at 0 V
    q1 = crossings(time, table["v(q1)"], level)
    q1 = q1[q1 > first - 2 * period]
    q2 = crossings(time, table["v(q2)"], level)
    q2 = q2[q2 > first - 2 * period]
    samples = first + np.arange(PULSES) * N * period
    edges = np.array([ck[np.argmin(np.abs(ck - sample))] for sample in samples])
    if q1.size != PULSES or q2.size != PULSES:
        raise ng.SimulationError(f"{q1.size} q1 and {q2.size} q2 pulses for {PULSES} d pulses")
    delay = q1 - edges
    if np.any(delay < 0) or np.any(delay > period / 2):
        raise ng.SimulationError("a q1 edge does not follow its sampling edge")
    follow = q2 - q1
    after = time > first - 2 * period
    for node in ("v(q1)", "v(q2)"):
        if runts(time[after], table[node][after], 0.2 * ng.vdd(), 0.8 * ng.vdd()):
            raise ng.SimulationError(f"{node} has a runt pulse")
    rise = transition_times(time, table["v(q1)"], 0.2 * ng.vdd(), 0.8 * ng.vdd())
    power = supply_power(time, table["v(retime_supply)"], table["i(Vretime_supply)"], edges[0], edges[-1])
    return dict(q1_delay_ps=1e12 * delay.mean(), q1_delay_spread_ps=1e12 * np.ptp(delay),
                q1_rise_ps=1e12 * rise.mean(), q2_minus_q1_error_ps=1e12 * np.max(np.abs(follow - period)),
                q2_delay_ps=1e12 * (q2 - edges - period).mean(), power_mw=1e3 * power)


def main():
    folder = ng.workdir("retime")
    required = required_frequency()
    figures, worked = dict(vdd_v=ng.vdd(), temp_c=ng.temperature(), required_ghz=required / 1e9), []
    for frequency, label in [(POWER_HZ, "_6ghz"), (required, "_fast")]:
        name = f"retime{label}"
        text, first = deck(ng.header(), ng.netlist(["retime"]), frequency, name)
        ng.run(text, folder, name)
        result = measure(ng.read_table(folder / f"{name}.txt", ROWS), 1 / frequency, first)
        power = result.pop("power_mw")
        if frequency == POWER_HZ:
            figures["power_mw"] = power
        figures.update({f"{key}{label}": value for key, value in result.items()})
        if result["q2_minus_q1_error_ps"] <= 1e12 * FOLLOW_LIMIT:
            worked.append(frequency)

    figures["highest_checked_ghz"] = max(required, POWER_HZ) / 1e9
    figures["passed_at_highest"] = int(max(required, POWER_HZ) in worked)
    figures["q2_minus_q1_error_ps"] = max(figures["q2_minus_q1_error_ps_6ghz"], figures["q2_minus_q1_error_ps_fast"])
    figures["cpu_s"] = cpu_seconds()
    ng.report(**figures)
    return 0 if len(worked) == 2 else 1


if __name__ == "__main__":
    sys.exit(main())
