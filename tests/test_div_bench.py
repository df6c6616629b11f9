import re

import numpy as np
import pytest

from benches import div
from measure import ngspice as ng


def square(time, period, start, high_fraction=0.5, vdd=0.7):
    phase = ((time - start) / period) % 1.0
    return np.where((time >= start) & (phase < high_fraction), vdd, 0.0)


def waveforms(counts, ck_period=1e-10, start=1e-9, vdd=0.7):
    """ck from start and div rising at the given counts of ck cycles, each div pulse two cycles wide."""
    stop = start + (sum(counts) + 40) * ck_period
    time = np.arange(0.0, stop, ck_period / 40)
    ck = square(time, ck_period, start, vdd=vdd)
    div_wave = np.zeros_like(time)
    edge = start + 5.25 * ck_period
    for count in [7] + list(counts):
        div_wave[(time >= edge) & (time < edge + 2 * ck_period)] = vdd
        edge += count * ck_period
    div_wave[(time >= edge) & (time < edge + 2 * ck_period)] = vdd
    return time, {"v(ck)": ck, "v(div)": div_wave}


@pytest.fixture
def header(monkeypatch, tmp_path):
    text = "* test\n.temp 125\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n"
    path = tmp_path / "header.sp"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return text


def test_judged_intervals_start_at_the_second_edge(header):
    time, table = waveforms([24, 22, 24, 22])
    cycles, hertz = div.power_up_counts(time, table, 0.5e-9)
    assert list(cycles) == [24, 22]
    assert hertz == pytest.approx(10e9, rel=1e-3)


def test_too_few_edges_fail(header):
    time, table = waveforms([24])
    with pytest.raises(ng.SimulationError):
        div.power_up_counts(time, table, 0.5e-9)


def test_edges_during_the_ramp_are_not_taken(header):
    time, table = waveforms([24, 24, 24, 24])
    table["v(div)"] = table["v(div)"].copy()
    table["v(div)"][(time > 0.1e-9) & (time < 0.2e-9)] = 0.7
    cycles, _ = div.power_up_counts(time, table, 0.5e-9)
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
