import sys

from benches.stimulus import cpu_seconds, inverter
from measure import ngspice as ng
from measure.edges import crossings, delays, duty_cycle, transition_times
from measure.power import supply_power

REFERENCE_PERIOD = 4e-9
# 6 GHz carries the budget, 7.5 GHz is the top of the output range
CLOCK_HZ = [6.0e9, 7.5e9]
STOP = 13e-9
REFBUF_DELAY_MAX_PS = 30
REFBUF_DUTY_TOLERANCE_PCT = 3
OUTBUF_EDGE_MAX_PS = 20
OUTBUF_DUTY_TOLERANCE_PCT = 5
ROWS = ["v(ref_in)", "v(ref)", "v(ck)", "v(out)", "v(ref_supply)", "i(Vref_supply)", "v(out_supply)", "i(Vout_supply)"]


def deck(header, netlist, clock_period, name):
    reference_high = REFERENCE_PERIOD / 2 - 50e-12
    clock_high = clock_period / 2 - 20e-12
    return "\n".join(["* reference and output buffers", header, netlist, f"""
.option method=trap

* separate supplies keep each block's power apart
Vref_supply ref_supply 0 {{vdd}}
Rref_supply ref_supply vdd_ref {{0.5*rscale}}
Cref_supply vdd_ref 0 {{100p*cscale}}
Vout_supply out_supply 0 {{vdd}}
Rout_supply out_supply vdd_out {{0.5*rscale}}
Cout_supply vdd_out 0 {{100p*cscale}}
Vbench_supply bench_supply 0 {{vdd}}
Rbench_supply bench_supply vdd_bench {{0.5*rscale}}
Cbench_supply vdd_bench 0 {{100p*cscale}}

* 250 MHz reference from a 50 ohm source with 50 ps edges
Vref_source ref_source 0 pulse(0 {{vdd}} 0.5n 50p 50p {reference_high:.6e} {REFERENCE_PERIOD:.6e})
Rref_source ref_source ref_in {{50*rscale}}
xrefbuf ref_in ref vdd_ref 0 refbuf
Cref_load ref 0 {{3f*cscale}}

* tap stand-in, 20 ps edges through an inverter pair
Vck_source ck_source 0 pulse(0 {{vdd}} 20p 20p 20p {clock_high:.6e} {clock_period:.6e})
{inverter("drive1", "ck_drive", "ck_source", 4, 4)}
{inverter("drive2", "ck", "ck_drive", 4, 4)}
xoutbuf ck out vdd_out 0 outbuf

* next stage, 16 fins on each device and 20 fF of wire
Cout_wire out 0 {{20f*cscale}}
{inverter("load", "next", "out", 16, 16)}
Cnext next 0 {{2f*cscale}}

.tran 0.5p {STOP:.6e}
.control
run
wrdata {name}.txt {" ".join(ROWS)}
echo deck finished
.endc
.end
"""])


def figures(time, source, output, period, supply, current, vdd):
    """Delay, duty, slower 20 to 80% edge and supply power over the whole periods after start-up."""
    level = vdd / 2
    settle = 2 * period
    window = time >= settle - period
    time = time[window]
    source, output, supply, current = source[window], output[window], supply[window], current[window]

    rising = delays(crossings(time, source, level), crossings(time, output, level))
    falling = delays(crossings(time, source, level, rising=False), crossings(time, output, level, rising=False))
    rise = transition_times(time, output, 0.2 * vdd, 0.8 * vdd)
    fall = transition_times(time, output, 0.2 * vdd, 0.8 * vdd, rising=False)
    starts = crossings(time, source, level)
    starts = starts[starts >= settle]
    if starts.size < 2:
        raise ValueError("the run is too short for a whole period after start-up")
    power = supply_power(time, supply, current, starts[0], starts[-1])
    return dict(
        delay_ps=1e12 * max(rising.mean(), falling.mean()),
        duty_pct=100 * duty_cycle(time, output, level, skip=1),
        edge_ps=1e12 * max(rise.mean(), fall.mean()),
        power_mw=1e3 * power,
    )


def main():
    folder = ng.workdir("buffers")
    vdd = ng.vdd()
    results, passed = dict(vdd_v=vdd, temp_c=ng.temperature()), []
    for frequency in CLOCK_HZ:
        label = f"{frequency / 1e9:g}ghz".replace(".", "p")
        name = f"buffers_{label}"
        ng.run(deck(ng.header(), ng.netlist(["refbuf", "outbuf"]), 1 / frequency, name), folder, name)
        table = ng.read_table(folder / f"{name}.txt", ROWS)
        time = table["time"]
        if "refbuf_delay_ps" not in results:
            reference = figures(time, table["v(ref_in)"], table["v(ref)"], REFERENCE_PERIOD,
                                table["v(ref_supply)"], table["i(Vref_supply)"], vdd)
            results.update({f"refbuf_{key}": value for key, value in reference.items()})
        clock = figures(time, table["v(ck)"], table["v(out)"], 1 / frequency,
                        table["v(out_supply)"], table["i(Vout_supply)"], vdd)
        results.update({f"outbuf_{key}_{label}": value for key, value in clock.items()})
        passed.append(clock["edge_ps"] <= OUTBUF_EDGE_MAX_PS
                      and abs(clock["duty_pct"] - 50) <= OUTBUF_DUTY_TOLERANCE_PCT)

    refbuf_passed = (results["refbuf_delay_ps"] <= REFBUF_DELAY_MAX_PS
                     and abs(results["refbuf_duty_pct"] - 50) <= REFBUF_DUTY_TOLERANCE_PCT)
    results.update(refbuf_passed=int(refbuf_passed), outbuf_highest_checked_ghz=max(CLOCK_HZ) / 1e9,
                   outbuf_passed_at_highest=int(passed[CLOCK_HZ.index(max(CLOCK_HZ))]),
                   outbuf_passed=int(all(passed)), cpu_s=cpu_seconds())
    ng.report(**results)
    return 0 if refbuf_passed and all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
