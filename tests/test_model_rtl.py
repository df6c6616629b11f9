import re
import subprocess
from pathlib import Path

import pytest

from model import loop, rtl

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_filter_tb.sv"


@pytest.fixture(scope="module")
def logged(tmp_path_factory):
    image = tmp_path_factory.mktemp("model_filter") / "model_filter.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_filter_tb", str(CASE), *sources],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120).stdout
    rows = [tuple(int(value) for value in match) for match in re.findall(r"^cycle (\d+) (\d+) (\d+) (\d+) (\d+)$",
                                                                         output, re.M)]
    if len(rows) < 100:
        raise AssertionError(f"the testbench logged {len(rows)} cycles")
    return rows


def model_codes(half_laps, latency):
    parameters = loop.LoopParameters(n=24, kf_hz=1e6, step_s=4e-12, s_stored=1000, kf_stored_hz=1e6,
                                     latency_cycles=latency)
    pi = loop.Filter(parameters, preset_fine=128)
    return [pi.update(half) for half in half_laps]


def matches(rows):
    """(first update, latency) pairs for which the model's filter gives every logged fine code."""
    # row r shows the conversion of the edges at rise r - 1
    half = [(2 * laps - 1) * (1 if sign else -1) for _, _, _, laps, sign in rows]
    fine = [row[2] for row in rows]
    found = []
    for latency in (1, 2, 3):
        for first in range(latency, 40):
            used = half[first - latency + 1:]
            if model_codes(used, latency)[:len(fine) - first] == fine[first:]:
                found.append((first, latency))
    return found


def test_model_filter_reproduces_ctrl(logged):
    found = matches(logged)
    assert found, "no latency and start reproduce CTRL's fine codes"
    first, latency = min(found)
    assert latency == rtl.latency() == 2
    assert all(row[1] == 64 for row in logged[first:])
    assert len({row[2] for row in logged[first:]}) > 3


def test_a_wrong_gain_does_not_match(logged, monkeypatch):
    original = rtl.filter_coefficients
    monkeypatch.setattr(rtl, "filter_coefficients", lambda *values: tuple(2 * value for value in original(*values)))
    assert not matches(logged)


def test_reads_ctrl_parameters():
    assert rtl.gains() == (141, 47, 64)
    assert rtl.acquisition_gear() == (5, 12)
    assert rtl.parameters()["INIT_COARSE"] == 64


def test_unreadable_parameters_are_refused(tmp_path):
    path = tmp_path / "broken.sv"
    path.write_text("module broken #(parameter logic [3:0] WIDTH = 4'q9) ();\nendmodule\n")
    with pytest.raises(ValueError):
        rtl.parameters(path)
    path.write_text("module empty ();\nendmodule\n")
    with pytest.raises(ValueError):
        rtl.parameters(path)
    with pytest.raises(ValueError):
        rtl.acquisition_gear(path)
