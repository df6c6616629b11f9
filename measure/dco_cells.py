import re

from measure import ngspice as ng

# coarse code the control logic starts at, about 6.9 GHz at tt with fine at mid-scale; normalisation needs the
# DCO period there between T1 and 2 T1 at every corner, and with the TDC's repeated ring devices the band
# nearest 6 GHz (90) gave 2.07 T1 at ss_hot
START_COARSE = 98


def cell_nets(netlist):
    """Inner nets of the coarse cells, the nets that the bias dividers hold."""
    body = re.search(r"^\s*\.subckt\s+dco\b.*?^\s*\.ends", netlist, re.M | re.I | re.S)
    if not body:
        raise ng.SimulationError("the netlist has no dco subcircuit")
    return sorted(set(re.findall(r"^\s*Rup\S*\s+(\S+)\s", body.group(0), re.M | re.I)))
