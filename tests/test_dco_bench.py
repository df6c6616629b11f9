import numpy as np
import pytest

from benches import dco
from measure import dco_cells
from measure import ngspice as ng

NETLIST = ng.netlist(["dco"])


def test_cells_are_found_with_their_ring_and_bias():
    nets = dco_cells.cell_nets(NETLIST)
    assert len(nets) == 3 * dco.COARSE_BITS
    rings = dco.cell_rings(NETLIST)
    assert set(rings) == set(nets) and set(rings.values()) == {"ring1", "ring2", "ring3"}
    assert all(0.55 < bias < 0.65 for bias in dco.cell_bias(NETLIST).values())


def test_the_loop_layer_keeps_its_names():
    assert dco.START_COARSE == dco_cells.START_COARSE
    assert dco.cell_nets is dco_cells.cell_nets
    with pytest.raises(ng.SimulationError):
        dco_cells.cell_nets(".subckt other a b\n.ends\n")


def test_currents_are_interpolated_and_fall_back_to_the_header_conditions():
    start = dco.Start()
    start.currents[False, None, None] = [(2e9, 1.0e-3, 0.0), (4e9, 2.0e-3, 0.0)]
    assert start.current((False, None, None), 3e9) == pytest.approx((1.5e-3, 0.0))
    assert start.current((False, 0.705, None), 5e9) == pytest.approx((2.0e-3, 0.0))
    assert start.measured((False, None, 30.0)) and not start.measured((True, None, None))


def test_every_run_starts_its_supply_at_the_loaded_voltage(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    start = dco.Start()
    start.currents[False, None, None] = [(6e9, 2e-3, 0.0)]
    runs = [(89, 128, 1e-9, 0.5e-12, 6e9), (0, 0, 3e-9, 2e-12, 2.6e9)]
    deck, rows, nodes = dco._deck("x", runs, False, start)
    assert nodes[0]["dco"] == pytest.approx(0.70 - 2e-3 * dco.SUPPLY_OHMS)
    assert deck.count("alter cdco ic=0.699") == 2
    assert "v(xdco.cell0_1)=" in deck and rows[:3] == ["v(ck)", "v(vdd_dco)", "i(vdco)"]


def test_a_crossing_sizes_its_runs_from_the_fallback(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    points = dco.Points("unused")
    assert points.guess((0, 0)) == pytest.approx(dco.RANGE_FALLBACK[0])
    assert points.step(dco.TOP_COARSE) == pytest.approx(0.5e-12)


def test_band_guess_inverts_a_period_linear_in_the_codes():
    triples = [(coarse, fine, 1 / (400e-12 - 2e-12 * coarse - 0.01e-12 * fine))
               for coarse in (0, 10, 60, 90, 127) for fine in (0, 255)]
    target = 1 / (400e-12 - 2e-12 * 100 - 0.01e-12 * 128)
    assert dco.band_guess(triples, target) == 100
