import sys

import numpy as np

from measure import ngspice as ng
from benches.stimulus import supplies, tap_clock
from measure.edges import crossings
from measure.power import supply_power

FREQUENCY = 6e9
WINDOW_CYCLES = 128
MAX_STEP = 1e-12
BITS = [f"q{bit}" for bit in range(11)]
ROWS = ["v(ck)", "v(en)", "v(clr)", "v(fcnt_supply)", "i(Vfcnt_supply)"] + [f"v({bit})" for bit in BITS]

# control events in ns: clear, window, two reads while held, clear again, idle with clr low and high
CLEAR_START, CLEAR_STOP = 0.3, 1.3
WINDOW_START = 2.013
HOLD_READS = (4.0, 8.0)
SECOND_CLEAR = 9.0
IDLE = (10.0, 13.0, 14.0, 17.0)


def pwl(events, stop):
    """Levels of a control input from the logic: 20 ps edges at the given times, starting low."""
    points, level = [(0.0, 0.0)], 0.0
    for time in events:
        points += [(time, level), (time + 20e-12, 1.0 - level)]
        level = 1.0 - level
    points.append((stop, level))
    return " ".join(f"{time:.6e} {{{value}*vdd}}" for time, value in points)


def deck(header, netlist, window_stop, stop):
    period = 1 / FREQUENCY
    clear_events = [CLEAR_START * 1e-9, CLEAR_STOP * 1e-9, window_stop + SECOND_CLEAR * 1e-9,
                    window_stop + (SECOND_CLEAR + 1) * 1e-9, window_stop + IDLE[2] * 1e-9]
    return "\n".join(["* frequency counter", header, netlist, f"""
.option method=trap

{supplies('fcnt')}
{tap_clock(period)}
* window and clear from the control logic through its 1 kohm outputs
Ven_source en_source 0 PWL({pwl([WINDOW_START * 1e-9, window_stop], stop)})
Ren en_source en {{1k*rscale}}
Vclr_source clr_source 0 PWL({pwl(clear_events, stop)})
Rclr clr_source clr {{1k*rscale}}

xfcnt ck en clr {" ".join(BITS)} vdd_fcnt 0 fcnt
{chr(10).join(f"C{bit} {bit} 0 {{0.5f*cscale}}" for bit in BITS)}

.control
tran 0.5p {stop:.6e} 0 {MAX_STEP:.1e} uic
wrdata fcnt.txt {" ".join(ROWS)}
echo deck finished
.endc
.end
"""])


def read_count(table, moment):
    """The window length in cycles from the bits at one moment. The chain counts down from zero."""
    index = np.searchsorted(table["time"], moment)
    level = ng.vdd() / 2
    value = sum((1 << bit) for bit, name in enumerate(BITS) if table[f"v({name})"][index] > level)
    for name in BITS:
        voltage = table[f"v({name})"][index]
        if 0.2 * ng.vdd() < voltage < 0.8 * ng.vdd():
            raise ng.SimulationError(f"{name} sits at {voltage:.3f} V at {moment * 1e9:.2f} ns")
    return (-value) % 2048, value


def main():
    period = 1 / FREQUENCY
    window_stop = WINDOW_START * 1e-9 + WINDOW_CYCLES * period
    stop = window_stop + IDLE[3] * 1e-9
    folder = ng.workdir("fcnt")
    ng.run(deck(ng.header(), ng.netlist(["fcnt"]), window_stop, stop), folder, "fcnt")
    table = ng.read_table(folder / "fcnt.txt", ROWS)
    time = table["time"]

    # cycles in the window, counted as ck rising edges between the en edges at half swing
    level = ng.vdd() / 2
    ck = crossings(time, table["v(ck)"], level)
    en_rise = crossings(time, table["v(en)"], level)[0]
    en_fall = crossings(time, table["v(en)"], level, rising=False)[0]
    expected = int(np.count_nonzero((ck > en_rise) & (ck < en_fall)))

    cleared, _ = read_count(table, CLEAR_STOP * 1e-9)
    first, raw = read_count(table, window_stop + HOLD_READS[0] * 1e-9)
    second, _ = read_count(table, window_stop + HOLD_READS[1] * 1e-9)
    after_clear, _ = read_count(table, window_stop + (SECOND_CLEAR + 1.5) * 1e-9)

    idle_low = supply_power(time, table["v(fcnt_supply)"], table["i(Vfcnt_supply)"],
                            window_stop + IDLE[0] * 1e-9, window_stop + IDLE[1] * 1e-9)
    idle_high = supply_power(time, table["v(fcnt_supply)"], table["i(Vfcnt_supply)"],
                             window_stop + IDLE[2] * 1e-9 + 0.5e-9, stop - 0.1e-9)
    counting = supply_power(time, table["v(fcnt_supply)"], table["i(Vfcnt_supply)"],
                            WINDOW_START * 1e-9 + 1e-9, window_stop - 1e-9)
    ng.report(window_cycles=expected, count=first, count_raw=raw, count_error=first - expected,
              count_after_hold=second, hold_changes=int(second != first), count_after_clear=after_clear,
              count_at_start=cleared, counting_power_mw=1e3 * counting, idle_power_uw=1e6 * idle_low,
              idle_cleared_power_uw=1e6 * idle_high)
    failed = abs(first - expected) > 1 or second != first or after_clear != 0 or cleared != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
