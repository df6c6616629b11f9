import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
WRAPPER = str(ROOT / "benches" / "loop_ctrl.sv")

BENCHES = {
    "tb_regs": [],
    "tb_start": [],
    "tb_filter": [],
    "tb_sdm": [],
    "tb_norm": [],
    "tb_loop_ctrl": [WRAPPER],
    "tb_hold": [],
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
