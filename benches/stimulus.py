import resource

from circuits.junctions import line
from measure import ngspice as ng

# Highest ck frequency that DIV, RETIME and FCNT must run at each corner, about 10% above the fastest band
# that start-up visits there. At ff_cold that is band 96 of the binary band search (about 11 GHz) or the
# start code (9.9 GHz), at tt band 112 (about 9 GHz) and at ss_hot band 124 (about 8.2 GHz), where the
# divider's own figure of 9 GHz is kept. The table only sets the frequency a run checks. A corner it does
# not name (a crossing of supply and temperature) is checked at the highest of them.
REQUIRED_HZ = {"ff_cold": 12.0e9, "ss_hot": 9.0e9, "tt": 10.0e9}
POWER_HZ = 6.0e9


def required_frequency():
    return REQUIRED_HZ.get(ng.corner(), max(REQUIRED_HZ.values()))


def cpu_seconds():
    """CPU time of this process and of the simulators it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def supplies(block):
    """The block's own supply and the bench's, each through 0.5 ohm with 100 pF, so the block's power is its own."""
    return f"""* supplies, the {block} on its own
V{block}_supply {block}_supply 0 {{vdd}}
R{block}_supply {block}_supply vdd_{block} {{0.5*rscale}}
C{block}_supply vdd_{block} 0 {{100p*cscale}}
Vbench_supply bench_supply 0 {{vdd}}
Rbench_supply bench_supply vdd_bench {{0.5*rscale}}
Cbench_supply vdd_bench 0 {{100p*cscale}}
"""


def inverter(name, output, source, pmos_fins, nmos_fins, supply="vdd_bench", flavour="rvt"):
    """A bench inverter on its own supply, drawn under the junction rule."""
    return "\n".join([line(f"Nmp_{name}", output, source, supply, supply, f"pmos_{flavour}", pmos_fins),
                      line(f"Nmn_{name}", output, source, "0", "0", f"nmos_{flavour}", nmos_fins)])


def tap_clock(period):
    """ck from a stand-in for the DCO tap: 20 ps edges through an inverter pair sized as the tap buffer."""
    return f"""* dco tap stand-in, 20 ps edges through an inverter pair sized as the tap buffer
Vck_source ck_source 0 pulse(0 {{vdd}} 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})
{inverter("drive1", "ck_drive", "ck_source", 6, 6)}
{inverter("drive2", "ck", "ck_drive", 16, 16)}
Cck ck 0 {{2f*cscale}}
"""
