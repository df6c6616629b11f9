import sys

from measure import ngspice as ng
from measure.edges import crossings, delays, duty_cycle, transition_times
from measure.power import supply_power

REFERENCE_PERIOD = 4e-9
CLOCK_PERIOD = 1 / 6e9
STOP = 13e-9
ROWS = ["v(ref_in)", "v(ref)", "v(ck)", "v(out)", "v(ref_supply)", "i(Vref_supply)", "v(out_supply)", "i(Vout_supply)"]


def deck(header, netlist):
    reference_high = REFERENCE_PERIOD / 2 - 50e-12
    clock_high = CLOCK_PERIOD / 2 - 20e-12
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

* 6 GHz tap stand-in, 20 ps edges through an inverter pair
Vck_source ck_source 0 pulse(0 {{vdd}} 20p 20p 20p {clock_high:.6e} {CLOCK_PERIOD:.6e})
Nmp_drive1 ck_drive ck_source vdd_bench vdd_bench pmos_rvt l=20n nfin=4
Nmn_drive1 ck_drive ck_source 0 0 nmos_rvt l=20n nfin=4
Nmp_drive2 ck ck_drive vdd_bench vdd_bench pmos_rvt l=20n nfin=4
Nmn_drive2 ck ck_drive 0 0 nmos_rvt l=20n nfin=4
xoutbuf ck out vdd_out 0 outbuf

* next stage, 16 fins on each device and 20 fF of wire
Cout_wire out 0 {{20f*cscale}}
Nmp_load next out vdd_bench vdd_bench pmos_rvt l=20n nfin=16
Nmn_load next out 0 0 nmos_rvt l=20n nfin=16
Cnext next 0 {{2f*cscale}}

.tran 0.5p {STOP:.6e}
.control
run
wrdata buffers.txt {" ".join(ROWS)}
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
    ng.run(deck(ng.header(), ng.netlist(["refbuf", "outbuf"])), folder, "buffers")
    table = ng.read_table(folder / "buffers.txt", ROWS)
    vdd = ng.vdd()
    time = table["time"]

    reference = figures(time, table["v(ref_in)"], table["v(ref)"], REFERENCE_PERIOD,
                        table["v(ref_supply)"], table["i(Vref_supply)"], vdd)
    clock = figures(time, table["v(ck)"], table["v(out)"], CLOCK_PERIOD,
                    table["v(out_supply)"], table["i(Vout_supply)"], vdd)
    ng.report(**{f"refbuf_{name}": value for name, value in reference.items()})
    ng.report(**{f"outbuf_{name}": value for name, value in clock.items()})


if __name__ == "__main__":
    sys.exit(main())
