import pytest

from benches import tdc
from measure import ngspice as ng

NETLIST = """.subckt tdc a b cal_a cal_b cal clr t0 t1 t2 l0 l1 l2 l3 l4 l5 l6 sign done vdd vss
* finished_n is only named in this comment
Nslow slow1 slow0 vdd vdd pmos_rvt l=20n nfin=2 ; drives before_n
Nfast fast1 fast0 vss vss nmos_rvt l=20n nfin=2
.ends tdc
"""


def test_probes_only_nets_of_the_subcircuit():
    assert tdc.probes(NETLIST) == ("xtdc.slow1", "xtdc.fast1")


def test_probes_every_net_present():
    text = NETLIST.replace("Nfast fast1 fast0", "Nfast fast1 finished_n before_n counting stop overflow armed_a armed_b fast0")
    assert tdc.probes(text) == tdc.PROBES


def test_probes_without_a_tdc_fail():
    with pytest.raises(ng.SimulationError):
        tdc.probes(NETLIST.replace(".subckt tdc", ".subckt other"))
