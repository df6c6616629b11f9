import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCH = """
`timescale 1ps/1ps
module judge_tb;
    parameter integer OFFSET = 20;
    parameter integer FIRST_GOOD = 3;
    parameter integer WRONG_COUNT = -1;
    logic [23:0] inputs = '0;
    wire [29:0] controls;
    wire [8:0] error_half;
    wire finished;
    integer edge_index, ck_edges = 0;

    loop_top #(.FIRST_EDGE(2), .HOLD(3), .SHORTEST(5), .LATEST(8)) dut (
        .inputs (inputs), .controls (controls), .error_half (error_half), .finished (finished));

    // dco and divider, the divider edge OFFSET after each reference edge from the fourth on
    initial begin
        #(8000 + OFFSET);
        forever begin
            inputs[22] = 1'b1;
            ck_edges = ck_edges + 1;
            if (ck_edges % 24 == 0 && ck_edges / 24 != WRONG_COUNT) inputs[23] = 1'b1;
            if (ck_edges / 24 == WRONG_COUNT && ck_edges % 24 == 1) inputs[23] = 1'b1;
            #83 inputs[22] = 1'b0;
            inputs[23] = 1'b0;
            #(ck_edges % 3 == 0 ? 84 : 83);
        end
    end

    initial begin
        inputs[1] = 1'b1;
        inputs[10] = 1'b1;
        for (edge_index = 0; edge_index < 30; edge_index = edge_index + 1) begin
            inputs[8:2] = edge_index >= FIRST_GOOD ? 7'd1 : 7'd9;
            #100 inputs[0] = 1'b1;
            #2000 inputs[0] = 1'b0;
            #1900;
        end
        $finish;
    end
endmodule
"""


def judged(tmp_path, **parameters):
    (tmp_path / "judge_tb.sv").write_text(BENCH)
    image = tmp_path / "judge.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "judge_tb"]
    command += [f"-Pjudge_tb.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    command += [str(ROOT / "benches" / name) for name in ("loop_ctrl.sv", "loop_log.sv", "behavioural.sv")]
    command.append(str(tmp_path / "judge_tb.sv"))
    subprocess.run(command, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    text = (tmp_path / "window.txt").read_text()
    match = re.search(r"^judged (\d+)", text, re.M)
    return int(match.group(1)) if match else None, text


@pytest.mark.parametrize("offset", [-600, 20, 600])
def test_window_is_the_shortest_when_locked_at_once(tmp_path, offset):
    assert judged(tmp_path, OFFSET=offset, FIRST_GOOD=3)[0] == 5


@pytest.mark.parametrize("offset", [-600, 600])
def test_late_lock_shows_the_whole_hold(tmp_path, offset):
    # conversions sampled from edge 8 on are good, so cycles 5 on are in lock
    assert judged(tmp_path, OFFSET=offset, FIRST_GOOD=8)[0] == 8


def test_no_lock_ends_at_the_first_bad_cycle_from_the_latest(tmp_path):
    assert judged(tmp_path, FIRST_GOOD=100)[0] == 9


def test_a_wrong_count_restarts_the_hold(tmp_path):
    # the fourth divider edge comes a DCO cycle late, so cycles 3 and 4 count 25 and 23
    number, text = judged(tmp_path, FIRST_GOOD=3, WRONG_COUNT=4)
    assert "cycle 3 good 0 count 25" in text and "cycle 4 good 0 count 23" in text
    assert number == 8
