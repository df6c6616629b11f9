import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
WORK = ROOT / "build" / "flow"
STAGE = Path("asap7") / "ctrl" / "base"
CORNERS = ("slow", "fast")

CORNER_SLACK = re.compile(r"^corner (\w+) (setup|hold) slack (\S+)$")
SYNTH_CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    return number(metrics[key], f"{path.name} {key}")


def corner_slacks(path):
    """Worst setup and hold slack of each corner in ps, from the report that the final stage writes."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        found = CORNER_SLACK.match(line)
        if not found:
            raise FlowError(f"unexpected line in {path.name}: {line}")
        corner, check, value = found.groups()
        key = (corner, check)
        if key in slacks:
            raise FlowError(f"{path.name} gives the {check} slack of {corner} twice")
        slacks[key] = number(value, f"{path.name} {corner} {check}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path.name} has no {check} slack for the {corner} corner")
    return slacks


def synthesis_cells(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    counts = [int(found.group(1)) for found in map(SYNTH_CELLS.match, path.read_text().splitlines()) if found]
    if not counts:
        raise FlowError(f"{path.name} gives no cell count")
    return counts[-1]


def parse(work):
    """Figures of the finished run in a flow work folder."""
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    for needed in (results / "6_final.odb", results / "6_final.gds", logs / "6_report.log"):
        if not needed.is_file():
            raise FlowError(f"the flow did not finish: no {needed.name}")

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)

    routing_drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)
    slacks = corner_slacks(reports / "6_corner_slacks.rpt")
    figures = dict(
        drc_violations=routing_drc + antenna,
        routing_drc_errors=routing_drc,
        antenna_violations=antenna,
        setup_slack_slow_ps=slacks["slow", "setup"],
        hold_slack_slow_ps=slacks["slow", "hold"],
        setup_slack_fast_ps=slacks["fast", "setup"],
        hold_slack_fast_ps=slacks["fast", "hold"],
        setup_slack_ps=metric(final, "finish__timing__setup__ws", final_path),
        hold_slack_ps=metric(final, "finish__timing__hold__ws", final_path),
        cells_synthesis=synthesis_cells(reports / "synth_stat.txt"),
        cells=metric(final, "finish__design__instance__count__stdcell", final_path),
        area_um2=metric(final, "finish__design__instance__area__stdcell", final_path),
        utilisation_pct=100 * metric(final, "finish__design__instance__utilization", final_path),
    )
    # the metric is the worse of the two corners, so it must equal one of the report's figures
    for check in ("setup", "hold"):
        worst = min(slacks[corner, check] for corner in CORNERS)
        if abs(figures[f"{check}_slack_ps"] - worst) > 0.01:
            raise FlowError(f"the {check} slack metric {figures[f'{check}_slack_ps']:.2f} ps differs from the "
                            f"worse corner's {worst:.2f} ps")
    return figures


def run_flow():
    cores = len(os.sched_getaffinity(0))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run([sys.executable, str(SCRIPT), "--cores", str(cores)], cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise FlowError(f"the flow script exited with {result.returncode}, log in {WORK / 'flow.log'}")
    return dict(flow_cores=cores, flow_wall_s=wall, flow_cpu_s=cpu)


def main():
    try:
        timing = run_flow()
        figures = parse(WORK)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in {**figures, **timing}.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
