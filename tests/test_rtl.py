import os
import subprocess
from pathlib import Path

import pytest

from benches import reset

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
WRAPPER = str(ROOT / "benches" / "loop_ctrl.sv")
PLANT = str(ROOT / "tests" / "rtl" / "plant.sv")

BENCHES = {
    "tb_regs": [],
    "tb_start": [],
    "tb_filter": [],
    "tb_sdm": [],
    "tb_norm": [],
    "tb_loop_ctrl": [WRAPPER],
    "tb_hold": [],
    "tb_modes": [],
    "tb_cold": [PLANT],
    "tb_fail": [PLANT],
    "tb_track": [PLANT],
    "tb_gaincal": [],
    "tb_retune": [PLANT],
}


def compile_and_run(top, extra, tmp_path):
    image = tmp_path / f"{top}.vvp"
    source = str(ROOT / "tests" / "rtl" / f"{top}.sv")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", str(image), "-s", top, source, *extra, *RTL],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout


@pytest.mark.parametrize("top", sorted(BENCHES))
def test_bench(top, tmp_path):
    returncode, output = compile_and_run(top, BENCHES[top], tmp_path)
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert returncode == 0, output
    assert not failed, "\n".join(failed)
    assert f"PASS {top}" in output, output


def test_wrapper_takes_parameters(tmp_path):
    image = tmp_path / "loop_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "loop_ctrl",
                    "-P", "loop_ctrl.INIT_FINE=201", "-P", "loop_ctrl.INIT_COARSE=17",
                    WRAPPER, *RTL], check=True, capture_output=True, text=True)
    assert image.stat().st_size > 0


def test_synthesis_has_no_latches(tmp_path):
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    script = (f"read_slang {' '.join(RTL)}; synth -top ctrl; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    result = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                            capture_output=True, text=True, timeout=600, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def reset_image(tmp_path_factory):
    return reset.compile_bench(tmp_path_factory.mktemp("reset"))


def test_reset_bench_every_state(reset_image):
    figures = reset.parse(reset.simulate(reset_image))
    assert figures["cases"] == 19
    assert figures["unknown_outputs"] == 0
    assert figures["reset_value_errors"] == 0
    assert {f"unknown_state{state}_skew{skew}" for state in range(9) for skew in range(2)} < set(figures)


def test_reset_bench_sees_an_unknown(reset_image):
    figures = reset.parse(reset.simulate(reset_image, ["+inject"]))
    assert figures["unknown_outputs"] == 2
    assert figures["unknown_state0_skew0"] == 2


LOG = """case power_up unknown 0 wrong 0 samples 606 reached 1
reset value wrong in case 6 at 1382000: address 4 reads 0003
case state3_skew0 unknown 3 wrong 1 samples 606 reached 1
cases 2 finished 2
tests/rtl/tb_reset.sv:139: $finish called at 5782000 (1ps)
"""


def test_reset_parse_known_answer():
    swapped = "\n".join([LOG.splitlines()[1], LOG.splitlines()[0], *LOG.splitlines()[2:]])
    for text in (LOG, swapped):
        figures = reset.parse(text)
        assert figures["unknown_outputs"] == 3
        assert figures["reset_value_errors"] == 1
        assert figures["cases"] == 2
        assert figures["unknown_state3_skew0"] == 3


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("cases 2", "cases 3"),
    LOG.replace("cases 2 finished 2\n", ""),
    LOG.replace("finished 2", "finished 1"),
    LOG.replace("reached 1\ncases", "reached 0\ncases"),
    LOG.replace("samples 606 reached 1\ncases", "samples 0 reached 1\ncases"),
    LOG + "case power_up unknown 0 wrong 0 samples 606 reached 1\n",
    LOG.replace("unknown 3", "unknown x"),
    LOG + "garbled\n",
])
def test_reset_parse_refuses(text):
    with pytest.raises(reset.ResetError):
        reset.parse(text)


def test_reset_compile_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "tb_reset.sv"
    broken.write_text("module tb_reset; initial begin undefined_task(); end endmodule\n")
    monkeypatch.setattr(reset, "TESTBENCH", broken)
    with pytest.raises(reset.ResetError):
        reset.compile_bench(tmp_path)


def test_reset_main_fails_on_a_wrong_reset_value(monkeypatch, tmp_path):
    monkeypatch.setattr(reset.ng, "workdir", lambda name: tmp_path)
    monkeypatch.setattr(reset, "compile_bench", lambda folder: tmp_path / "tb_reset.vvp")
    monkeypatch.setattr(reset, "simulate", lambda image: LOG)
    assert reset.main() == 1
    monkeypatch.setattr(reset, "simulate", lambda image: LOG.replace("wrong 1", "wrong 0"))
    assert reset.main() == 0
