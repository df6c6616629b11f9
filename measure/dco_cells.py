import re

from measure import ngspice as ng

# coarse code the control logic starts at, 6.11 GHz at tt with fine at mid-scale
START_COARSE = 90


def cell_nets(netlist):
    """Inner nets of the coarse cells, the nets that the bias dividers hold."""
    body = re.search(r"^\s*\.subckt\s+dco\b.*?^\s*\.ends", netlist, re.M | re.I | re.S)
    if not body:
        raise ng.SimulationError("the netlist has no dco subcircuit")
    return sorted(set(re.findall(r"^\s*Rup\S*\s+(\S+)\s", body.group(0), re.M | re.I)))
