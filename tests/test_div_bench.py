import re

import numpy as np
import pytest

from benches import div
from measure import ngspice as ng


def square(time, period, start, high_fraction=0.5, vdd=0.7):
    phase = ((time - start) / period) % 1.0
    return np.where((time >= start) & (phase < high_fraction), vdd, 0.0)


def waveforms(counts, ck_period=1e-10, start=1e-9, vdd=0.7, first_window=0):
    """ck from start and div rising at the given counts of ck cycles, each div pulse two cycles wide, and the
    code window high for three cycles ending two cycles before each div edge from edge first_window on."""
    stop = start + (sum(counts) + 40) * ck_period
    time = np.arange(0.0, stop, ck_period / 40)
    ck = square(time, ck_period, start, vdd=vdd)
    div_wave = np.zeros_like(time)
    window = np.zeros_like(time)
    edge = start + 5.25 * ck_period
    for index, count in enumerate([7] + list(counts) + [0]):
        div_wave[(time >= edge) & (time < edge + 2 * ck_period)] = vdd
        if index >= first_window:
            window[(time >= edge - 5 * ck_period) & (time < edge - 2 * ck_period)] = vdd
        edge += count * ck_period
    return time, {"v(ck)": ck, "v(div)": div_wave, div.CODE_WINDOW: window}


@pytest.fixture
def header(monkeypatch, tmp_path):
    text = "* test\n.temp 125\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n"
    path = tmp_path / "header.sp"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return text


def test_judged_intervals_start_once_the_code_has_loaded(header):
    time, table = waveforms([24, 22, 24, 22])
    cycles, hertz = div.loaded_counts(time, table, 0.5e-9, 2)
    assert list(cycles) == [7, 24]
    assert hertz == pytest.approx(10e9, rel=1e-3)
    time, table = waveforms([24, 22, 24, 22], first_window=2)
    cycles, _ = div.loaded_counts(time, table, 0.5e-9, 3)
    assert list(cycles) == [22, 24, 22]


def test_too_few_edges_fail(header):
    time, table = waveforms([24, 24], first_window=2)
    with pytest.raises(ng.SimulationError):
        div.loaded_counts(time, table, 0.5e-9, 2)


def test_a_window_that_never_closes_fails(header):
    time, table = waveforms([24, 24, 24])
    table[div.CODE_WINDOW] = np.full_like(time, 0.7)
    with pytest.raises(ng.SimulationError):
        div.loaded_counts(time, table, 0.5e-9, 2)


def test_edges_during_the_ramp_are_not_taken(header):
    time, table = waveforms([24, 24, 24, 24], first_window=1)
    for name in ("v(div)", div.CODE_WINDOW):
        table[name] = table[name].copy()
        table[name][(time > 0.1e-9) & (time < 0.2e-9)] = 0.7
    cycles, _ = div.loaded_counts(time, table, 0.5e-9, 2)
    assert list(cycles) == [24, 24]


def test_power_up_deck_ramps_every_source_and_carries_every_load():
    deck = div.power_up_deck("* header", "* netlist", 57, 111, 24, 0.2e-9, 20e-9, "run")
    sources = re.findall(r"^V(\S+) (\S+) 0 (.*)$", deck, re.M)
    for name, _, value in sources:
        if name == "fcnt_clr":
            assert value == "0"
        else:
            assert value.startswith("PWL(0 0 2.0000e-10"), name
    levels = {name: value.split()[-1] for name, _, value in sources}
    assert [levels[f"n{bit}"] for bit in range(5)] == ["{0*vdd})", "{0*vdd})", "{0*vdd})", "{1*vdd})", "{1*vdd})"]
    assert [levels[f"c{bit}"] for bit in range(7)] == [f"{{{(57 >> bit) & 1}*vdd}})" for bit in range(7)]
    for instance in ("xdco", "xdiv", "xretime", "xfcnt", "xoutbuf", "Nload_p", "Nload_n", "Cq1", "Cq2", "Cload"):
        assert re.search(rf"^{instance} ", deck, re.M), instance


NESTED = """
.subckt leaf clk a q vdd vss
Nmp1 x clk vdd vdd pmos_rvt l=20n nfin=1
Nmn1 q x mid vss nmos_rvt l=20n nfin=1
Cw_mid mid vss {cwire}
.ends leaf
.subckt div ck n0 div vdd vss
* a comment naming net ghost
xone ck n0 inner vdd vss leaf
xtwo inner n0 div vdd vss leaf fins=2
Cw_inner inner vss {cwire}
.ends div
"""


def test_inner_nets_take_every_level_and_leave_the_ports():
    nets = div.inner_nets(NESTED)
    assert sorted(nets) == sorted(["xdiv.inner", "xdiv.xone.x", "xdiv.xone.mid", "xdiv.xtwo.x", "xdiv.xtwo.mid"])


def test_random_states_repeat_for_a_seed(header):
    nets = div.inner_nets(NESTED)
    first, again, other = div.random_state(nets, 3), div.random_state(nets, 3), div.random_state(nets, 4)
    assert first == again
    assert set(first.values()) <= {0.0, 0.7}
    assert first != other or len(nets) < 3


def test_states_of_the_divider_cover_every_flop_node():
    nets = div.inner_nets(ng.netlist(["div"]))
    for flop in ("xstate0", "xmod0", "xstate1", "xmod1", "xstate2", "xmod2", "xstate3", "xmod3"):
        for node in ("x", "y", "out", "low"):
            assert f"xdiv.{flop}.{node}" in nets
    for net in ("state0_b", "mod1", "p0", "latch_q"):
        assert f"xdiv.{net}" in nets
    assert not any(net.endswith((".ck", ".div", ".vdd", ".vss", ".n0")) for net in nets)
