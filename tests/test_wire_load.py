import re

import pytest

from benches import crossings, margins
from measure import ngspice as ng


def test_the_header_includes_the_wire_load(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("WIRE_LOAD", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert f'.include "{ng.WIRE_LOAD.resolve()}"' in ng.header()
    assert re.search(r"^\.param cwire=0\.15f$", ng.WIRE_LOAD.read_text(), re.M)


def test_another_wire_load_file_replaces_it(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    path = tmp_path / "wire.spice"
    assert margins.doubled_wire_load(path) == pytest.approx(0.30)
    assert ".param cwire=0.3f" in path.read_text()
    monkeypatch.setenv("WIRE_LOAD", str(path))
    assert f'.include "{path.resolve()}"' in ng.header()
    monkeypatch.setenv("WIRE_LOAD", str(tmp_path / "missing.spice"))
    with pytest.raises(ng.SimulationError):
        ng.header()


def test_margins_take_the_nearer_side_of_a_window():
    row = {"min": 2.0, "max": 7.0}
    assert margins.margin(row, 6.5) == pytest.approx(0.5)
    assert margins.margin(row, 1.5) == pytest.approx(-0.5)
    assert margins.margin({"max": -35}, -60) == pytest.approx(25)


def test_every_crossing_limit_names_a_bench_that_runs():
    benches = set(crossings.BENCHES) | set(crossings.LOOP_BENCHES)
    assert {bench for bench, _ in crossings.LIMITS} <= benches
    assert set(crossings.SCALES) <= set(crossings.LIMITS)
    limit = crossings.Limit(1.45, None, "")
    assert limit.margin(1.0) < 0 < limit.margin(2.0)
