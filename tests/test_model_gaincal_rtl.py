import re
import subprocess
from pathlib import Path

import pytest

from model import gaincal, rtl

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_gaincal_tb.sv"
MODULE = ROOT / "rtl" / "ctrl_gaincal.sv"


@pytest.fixture(scope="module")
def logged(tmp_path_factory):
    image = tmp_path_factory.mktemp("model_gaincal") / "model_gaincal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_gaincal_tb", str(CASE), str(MODULE)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120).stdout
    rows = [tuple(int(value) for value in match)
            for match in re.findall(r"^edge (\d+) (\d+) (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$", output, re.M)]
    if len(rows) < 8000:
        raise AssertionError(f"the testbench logged {len(rows)} edges")
    return rows


def mismatches(rows, settings):
    """Edges at which the model's multiplier or gains differ from the logic's, the first few of them."""
    state = settings.start()
    found = []
    for index, (update, acquire, negative, multiplier, kp, ki, kp_loop, ki_loop) in enumerate(rows):
        if int(state.value()) != multiplier:
            found.append((index, "multiplier", int(state.value()), multiplier))
        scaled = state.gains(kp, ki, -1 if negative else 1, update=bool(update))
        expected = (kp, ki) if acquire else scaled
        if expected != (kp_loop, ki_loop):
            found.append((index, "gains", expected, (kp_loop, ki_loop)))
        if len(found) > 5:
            break
    return found


def test_model_reproduces_the_logic(logged):
    assert not mismatches(logged, gaincal.GainCalibration())
    multipliers = {row[3] for row in logged}
    assert len(multipliers) > 20
    # the gaps, the acquisition pulses and the saturated products all occur in the log
    assert any(not row[0] for row in logged) and any(row[1] for row in logged)
    assert any(row[6] == (1 << 32) - 1 for row in logged)


@pytest.mark.parametrize("change", [dict(lag=7), dict(agree=1), dict(slow_shift=13), dict(fast_cycles=2048)])
def test_a_different_setting_does_not_match(logged, change):
    settings = gaincal.GainCalibration(**change)
    assert mismatches(logged, settings)


def test_logic_parameters_are_the_model_settings():
    values = rtl.parameters(MODULE)
    settings = gaincal.GainCalibration()
    assert (values["LAG"], values["AGREE"], values["DISAGREE"]) == (settings.lag, settings.agree, settings.disagree)
    assert (values["FAST_SHIFT"], values["SLOW_SHIFT"], values["FAST_CYCLES"]) == \
        (settings.fast_shift, settings.slow_shift, settings.fast_cycles)
