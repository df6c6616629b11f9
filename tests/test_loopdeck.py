import re

import pytest

from benches import loopdeck
from benches.loopdeck import Setup, deck, tdc_instance
from measure import ngspice as ng

PRESENT = ".subckt tdc a b cal_a cal_b cal clr t0 t1 t2 l0 l1 l2 l3 l4 l5 l6 sign done vdd vss\n.ends\n"
REDRAWN = ".subckt tdc a b cal_a cal_b cal first clr t0 t1 t2 l0 l1 l2 l3 l4 l5 l6 sign done vdd vss\n.ends\n"


def test_tdc_ports_are_connected_by_name():
    assert tdc_instance(PRESENT) == "xtdc ref q1 q1 q2 cal clr t0 t1 t2 l0 l1 l2 l3 l4 l5 l6 sign done vdd 0 tdc"
    assert tdc_instance(REDRAWN) == ("xtdc ref q1 q1 q2 cal first clr t0 t1 t2 l0 l1 l2 l3 l4 l5 l6 sign done "
                                     "vdd 0 tdc")


def test_unknown_tdc_port_is_refused():
    with pytest.raises(ValueError, match="stop"):
        tdc_instance(PRESENT.replace("clr", "clr stop"))


def test_next_stage_carries_junctions():
    for line in loopdeck.next_stage().splitlines():
        if line.startswith("N"):
            assert all(f"{key}=" in line for key in ("nf", "asej", "adej", "psej", "pdej"))


def test_early_edges_are_fast_up_to_the_placed_train():
    setup = Setup(n=24, coarse=90, fine=128, enable_edge=2, tracking_edge=5)
    assert setup.edge(3) - setup.edge(2) == pytest.approx(loopdeck.RESET_PERIOD)
    assert setup.edge(4) - setup.edge(3) == pytest.approx(loopdeck.REFERENCE_PERIOD)
    assert setup.pause() > setup.edge(3) + loopdeck.RESET_PERIOD / 2
    assert setup.pause() >= setup.edge(2) + loopdeck.DCO_SETTLE + loopdeck.PERIODS_MEASURED / setup.dco_hz


@pytest.mark.parametrize("dco", ["transistors", "behavioural"])
def test_deck_starts_supplies_loaded_and_stops_on_the_logic(dco):
    setup = Setup(n=24, coarse=90, fine=128, dco=dco, frequency="6", tracking_edge=5, rows=["v(ref)"],
                  supply_start={"vdd": 0.6991, "vdd_dco": 0.6987})
    text = deck(setup, ng.header(), ng.netlist(), 0.7, "logic.vvp")
    start = re.search(r"^\.ic (.*)$", text, re.M).group(1)
    assert "v(vdd)=0.6991" in start and "v(vdd_dco)=0.6987" in start
    assert "stop when v(a_finished)" in text
    assert re.search(r"^save .*a_finished", text, re.M)
    assert re.search(r"^xretime ck div q1 q2 vdd 0 retime", text, re.M)
    assert "dco_en" not in re.search(r"^Bphase.*$|^xdco.*$", text, re.M).group(0)


@pytest.mark.parametrize("dco", ["transistors", "behavioural"])
def test_first_catch_pin_follows_the_logic(dco):
    setup = Setup(n=24, coarse=90, fine=128, dco=dco, frequency="6", tracking_edge=5, rows=["v(ref)"])
    text = deck(setup, ng.header(), ng.netlist(), 0.7, "logic.vvp")
    assert re.search(r"^xtdc ref q1 q1 q2 cal first clr ", text, re.M)
    assert re.findall(r"^R\w+ (\S+) first ", text, re.M) == ["a_first"]
    outputs = re.search(r"^Actrl_out \[[^\]]*\] \[([^\]]*)\]", text, re.M).group(1).split()
    # the control port is 31 bits, listed from its top bit, so tdc_first leads it
    assert outputs[0] == "a_first" and outputs[30] == "a_dco_en" and outputs[31] == "a_e8"
