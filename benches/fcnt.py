import sys

import numpy as np

from measure import ngspice as ng
from benches.stimulus import POWER_HZ, cpu_seconds, required_frequency, supplies, tap_clock
from measure.divider import runts
from measure.edges import crossings
from measure.power import supply_power

MAX_STEP = 1e-12
BITS = [f"q{bit}" for bit in range(11)]
GATED = "v(xfcnt.count_ck)"
ROWS = ["v(ck)", "v(en)", "v(clr)", "v(fcnt_supply)", "i(Vfcnt_supply)", GATED] + [f"v({bit})" for bit in BITS]

# windows at the fast frequency: length in cycles and where en moves inside a ck period. The last two
# move en within a few ps of the ck falling edge that the enable flop samples on.
WINDOWS = [(128, 0.05), (37, 0.42), (23, 0.81), (19, 0.61), (17, 0.65)]
POWER_WINDOW = 32
CLEAR = (0.3e-9, 0.8e-9)
GAP = 1.0e-9
HOLD_READ = 4.5e-9
IDLE = 1.0e-9


def pwl(events, stop):
    """Levels of a control input from the logic: 20 ps edges at the given times, starting low."""
    points, level = [(0.0, 0.0)], 0.0
    for time in events:
        points += [(time, level), (time + 20e-12, 1.0 - level)]
        level = 1.0 - level
    points.append((stop, level))
    return " ".join(f"{time:.6e} {{{value}*vdd}}" for time, value in points)


def plan(frequency, windows):
    """en and clr edges for a run of windows, each read after GAP and cleared before the next. The last
    window is also read after HOLD_READ, as the logic reads it one reference cycle after it closes, and
    is then cleared and left idle with clr high."""
    period = 1 / frequency
    en, clr, reads = [], list(CLEAR), []
    time = CLEAR[1] + 0.5e-9
    for index, (cycles, phase) in enumerate(windows):
        start = 100e-12 + (np.ceil((time - 100e-12) / period) + phase) * period
        stop = start + cycles * period
        en += [start, stop]
        reads.append(stop + GAP)
        time = stop + GAP + 0.1e-9
        if index < len(windows) - 1:
            clr += [time, time + 0.3e-9]
            time += 0.8e-9
    reads.append(en[-1] + HOLD_READ)
    clr.append(reads[-1] + 0.1e-9)
    return en, clr, reads, clr[-1] + 0.2e-9 + IDLE


def deck(header, netlist, frequency, en, clr, stop, name):
    return "\n".join([f"* frequency counter at {frequency / 1e9:g} GHz", header, netlist, f"""
.option method=trap

{supplies('fcnt')}
{tap_clock(1 / frequency)}
* window and clear from the control logic through its 1 kohm outputs
Ven_source en_source 0 PWL({pwl(en, stop)})
Ren en_source en {{1k*rscale}}
Vclr_source clr_source 0 PWL({pwl(clr, stop)})
Rclr clr_source clr {{1k*rscale}}

xfcnt ck en clr {" ".join(BITS)} vdd_fcnt 0 fcnt
{chr(10).join(f"C{bit} {bit} 0 {{0.5f*cscale}}" for bit in BITS)}

.control
tran 0.5p {stop:.6e} 0 {MAX_STEP:.1e} uic
wrdata {name}.txt {" ".join(ROWS)}
echo deck finished
.endc
.end
"""])


def read_count(table, moment):
    """The window length in cycles from the bits at one moment. The chain counts down from zero."""
    index = np.searchsorted(table["time"], moment)
    if index >= table["time"].size:
        raise ng.SimulationError(f"no sample at {moment * 1e9:.2f} ns")
    level = ng.vdd() / 2
    value = 0
    for bit, name in enumerate(BITS):
        voltage = table[f"v({name})"][index]
        if 0.2 * ng.vdd() < voltage < 0.8 * ng.vdd():
            raise ng.SimulationError(f"{name} sits at {voltage:.3f} V at {moment * 1e9:.2f} ns")
        value += (1 << bit) if voltage > level else 0
    return (-value) % 2048


def windows_in(table):
    """ck rising edges between each pair of en edges at half swing."""
    time, level = table["time"], ng.vdd() / 2
    ck = crossings(time, table["v(ck)"], level)
    rising = crossings(time, table["v(en)"], level)
    falling = crossings(time, table["v(en)"], level, rising=False)
    if rising.size != falling.size or np.any(falling <= rising):
        raise ng.SimulationError("en edges do not pair up")
    return [int(np.count_nonzero((ck > start) & (ck < stop))) for start, stop in zip(rising, falling)]


def simulate(frequency, windows, label):
    en, clr, reads, stop = plan(frequency, windows)
    folder = ng.workdir("fcnt")
    name = f"fcnt_{label}"
    ng.run(deck(ng.header(), ng.netlist(["fcnt"]), frequency, en, clr, stop, name), folder, name)
    table = ng.read_table(folder / f"{name}.txt", ROWS)
    expected = windows_in(table)
    if len(expected) != len(windows):
        raise ng.SimulationError(f"{len(expected)} en windows for {len(windows)} planned")
    counted = [read_count(table, moment) for moment in reads]
    errors = [count - cycles for count, cycles in zip(counted, expected)]
    errors.append(counted[-1] - expected[-1])
    cleared = [read_count(table, moment) for moment in (CLEAR[1] + 0.3e-9, clr[-1] + 0.2e-9)]
    # the supplies ramp from 0 V at the start, so the bits are judged from the end of the first clear
    after = table["time"] > CLEAR[1]
    partial = sum(runts(table["time"][after], table[node][after], 0.2 * ng.vdd(), 0.8 * ng.vdd())
                  for node in [GATED] + [f"v({bit})" for bit in BITS])
    return table, en, clr, dict(expected=expected, counted=counted, errors=errors, hold=counted[-1] - counted[-2],
                                cleared=max(cleared), runts=partial)


def main():
    required = required_frequency()
    figures = dict(vdd_v=ng.vdd(), temp_c=ng.temperature(), required_ghz=required / 1e9)

    table, en, clr, fast = simulate(required, WINDOWS, "fast")
    fast_passed = (max(abs(error) for error in fast["errors"]) <= 1 and fast["hold"] == 0 and fast["cleared"] == 0
                   and fast["runts"] == 0)
    figures.update({f"count_{cycles}_fast": count for (cycles, _), count in zip(WINDOWS, fast["counted"])})
    figures.update(count_error_max_fast=max(fast["errors"], key=abs), hold_changes_fast=abs(fast["hold"]),
                   count_after_clear_fast=fast["cleared"], runt_pulses_fast=fast["runts"])

    # power at 6 GHz while counting, then idle with clr low and with clr high
    table, en, clr, slow = simulate(POWER_HZ, [(POWER_WINDOW, 0.3)], "6ghz")
    time, supply, current = table["time"], table["v(fcnt_supply)"], table["i(Vfcnt_supply)"]
    counting = supply_power(time, supply, current, en[0] + 0.2e-9, en[1] - 0.2e-9)
    idle_low = supply_power(time, supply, current, en[1] + 0.2e-9, en[1] + 0.2e-9 + IDLE)
    idle_high = supply_power(time, supply, current, clr[-1] + 0.2e-9, time[-1])
    slow_passed = (max(abs(error) for error in slow["errors"]) <= 1 and slow["hold"] == 0 and slow["cleared"] == 0
                   and slow["runts"] == 0)
    figures.update(count_error_max_6ghz=max(slow["errors"], key=abs), runt_pulses_6ghz=slow["runts"],
                   power_mw=1e3 * counting,
                   idle_power_uw=1e6 * idle_low, idle_cleared_power_uw=1e6 * idle_high)

    figures["highest_checked_ghz"] = max(required, POWER_HZ) / 1e9
    figures["passed_at_highest"] = int(fast_passed if required >= POWER_HZ else slow_passed)
    figures["count_error_max"] = max(fast["errors"] + slow["errors"], key=abs)
    figures["cpu_s"] = cpu_seconds()
    ng.report(**figures)
    return 0 if fast_passed and slow_passed else 1


if __name__ == "__main__":
    sys.exit(main())
