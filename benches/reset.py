import re
import subprocess
import sys
from pathlib import Path

from measure import ngspice as ng

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
PLANT = ROOT / "tests" / "rtl" / "plant.sv"

CASE = re.compile(r"^case (\w+) unknown (\d+) wrong (\d+) samples (\d+) reached ([01])$")
SUMMARY = re.compile(r"^cases (\d+) finished (\d+)$")
DETAIL = re.compile(r"^(unknown output|reset value wrong) in case \d+ at ")
FINISH = re.compile(r"^\S+: \$finish called at \d+")


class ResetError(RuntimeError):
    pass


def compile_bench(folder):
    image = Path(folder) / "tb_reset.vvp"
    sources = [str(TESTBENCH), str(PLANT), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ResetError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(text):
    """Cases, unknown-output samples and wrong reset values from the testbench's log. Every line must be one
    the testbench writes, every case must have reached its state and finished, and the count of cases must match
    the summary."""
    cases = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if not line or DETAIL.match(line) or FINISH.match(line):
            continue
        case = CASE.match(line)
        found = SUMMARY.match(line)
        if case:
            name, unknown, wrong, samples, reached = case.groups()
            if name in cases:
                raise ResetError(f"case {name} reported twice")
            if reached != "1":
                raise ResetError(f"case {name} never reached its state")
            if int(samples) == 0:
                raise ResetError(f"case {name} checked no sample")
            cases[name] = (int(unknown), int(wrong))
        elif found:
            summary = (int(found.group(1)), int(found.group(2)))
        else:
            raise ResetError(f"unexpected line: {line}")
    if summary is None:
        raise ResetError("no summary line, the testbench did not finish")
    if summary[0] == 0 or summary[0] != len(cases) or summary[1] != summary[0]:
        raise ResetError(f"{len(cases)} cases reported and {summary[1]} finished against {summary[0]} in the summary")
    figures = dict(unknown_outputs=sum(unknown for unknown, _ in cases.values()),
                   reset_value_errors=sum(wrong for _, wrong in cases.values()), cases=len(cases))
    figures.update({f"unknown_{name}": value[0] for name, value in sorted(cases.items())})
    return figures


def main():
    folder = ng.workdir("reset")
    try:
        figures = parse(simulate(compile_bench(folder)))
    except (ResetError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    ng.report(**figures)
    # no limit reads the reset values, so a wrong one fails the bench
    if figures["reset_value_errors"]:
        print(f"reset: {figures['reset_value_errors']} outputs or registers away from their reset values",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
