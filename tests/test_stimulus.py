from benches.stimulus import REQUIRED_HZ, inverter, required_frequency, tap_clock
from circuits.junctions import rewrite_line


def test_named_corner_takes_its_frequency(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert required_frequency() == REQUIRED_HZ["ss_hot"]


def test_crossing_takes_the_highest_frequency(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert required_frequency() == max(REQUIRED_HZ.values())


def test_bench_devices_carry_their_junctions():
    lines = [line for line in (inverter("drive", "out", "in", 16, 12) + "\n" + tap_clock(1e-10)).splitlines()
             if line.startswith("N")]
    assert len(lines) == 6
    for line in lines:
        assert "l=20n" in line and "nf=1" in line and "asej=" in line
        assert rewrite_line(line) == line
