import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.margins import FIGURE, table

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    scale: float
    about: str

    def environment(self):
        return {"SIGNOFF_CORNER": self.name, "SIGNOFF_PROCESS": self.process, "SIGNOFF_VDD": f"{self.vdd:g}",
                "SIGNOFF_TEMP": f"{self.temp:g}", "SIGNOFF_RSCALE": f"{self.scale:g}",
                "SIGNOFF_CSCALE": f"{self.scale:g}"}


CROSSINGS = (
    Crossing("ss_cold", "ss", 0.665, -40, 1.2, "slow and cold"),
    Crossing("ff_hot_low", "ff", 0.665, 125, 0.8, "fast and hot at low supply"),
    Crossing("ss_hot_small_passives", "ss", 0.665, 125, 0.8, "slow transistors, passives 20% small"),
    Crossing("ff_cold_large_passives", "ff", 0.735, -40, 1.2, "fast transistors, passives 20% large"),
)

# each block's shortest bench; the dco bench also runs DIV, RETIME, FCNT and OUTBUF as its loads
BENCHES = {
    "dco": ["benches.dco"],
    "dco_bands": ["benches.dco", "--bands"],
    "tdc": ["benches.tdc"],
    "div": ["benches.div"],
    "retime": ["benches.retime"],
    "fcnt": ["benches.fcnt"],
    "buffers": ["benches.buffers"],
}
LOOP_BENCHES = {"model": ["benches.model"], "loop": ["benches.loop"]}


@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    source: str

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"

    def margin(self, value):
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


ROW = "specification row"
BLOCKS = "architecture, Blocks"
LIMITS = {
    ("dco", "fmin_ghz"): Limit(None, 5.0, f"{ROW} dco_fmin"),
    ("dco", "fmax_ghz"): Limit(7.5, None, f"{ROW} dco_fmax"),
    ("dco", "overlap_min_mhz"): Limit(0.0, None, f"{ROW} dco_band_overlap"),
    ("dco", "kf_6g0_mhz"): Limit(None, 2.0, f"{BLOCKS}, DCO fine step"),
    ("dco", "kf_7g5_mhz"): Limit(None, 2.0, f"{BLOCKS}, DCO fine step"),
    ("dco", "r_6g0_lsb"): Limit(None, 176, f"{BLOCKS}, DCO coarse step"),
    ("dco", "r_7g5_lsb"): Limit(None, 176, f"{BLOCKS}, DCO coarse step"),
    ("dco_bands", "r_max_lsb"): Limit(None, 176, f"{BLOCKS}, DCO coarse step in every band"),
    ("dco_bands", "fine_range_min_steps"): Limit(1.45, None, f"{BLOCKS}, DCO fine range"),
    ("dco_bands", "kf_max_mhz"): Limit(None, 2.0, f"{BLOCKS}, DCO fine step"),
    ("tdc", "step_ps"): Limit(2.0, 7.0, f"{ROW} tdc_step"),
    ("tdc", "conversion_max_ns"): Limit(None, 2.0, f"{ROW} tdc_conversion"),
    ("tdc", "sign_errors"): Limit(None, 0, "tdc bench, sign of every conversion"),
    ("tdc", "overflow_flag"): Limit(1, None, "tdc bench, sticky overflow on a collapsed step"),
    ("tdc", "held_across_ref"): Limit(1, None, "tdc bench, count held a reference period"),
    ("div", "count_errors"): Limit(None, 0, f"{BLOCKS}, DIV"),
    ("div", "runt_pulses"): Limit(None, 0, f"{BLOCKS}, DIV"),
    ("div", "passed_at_highest"): Limit(1, None, f"{BLOCKS}, DIV at the fastest code visited"),
    ("div", "state_count_errors_fast"): Limit(None, 0, f"{BLOCKS}, DIV from random power-up states"),
    ("div", "state_count_errors_lock"): Limit(None, 0, f"{BLOCKS}, DIV from random power-up states"),
    ("retime", "passed_at_highest"): Limit(1, None, f"{BLOCKS}, RETIME at the fastest code visited"),
    ("fcnt", "count_error_max"): Limit(-1, 1, f"{BLOCKS}, FCNT count error"),
    ("fcnt", "passed_at_highest"): Limit(1, None, f"{BLOCKS}, FCNT at the fastest code visited"),
    ("buffers", "refbuf_passed"): Limit(1, None, f"{BLOCKS}, REFBUF"),
    ("buffers", "refbuf_delay_ps"): Limit(None, 30, f"{BLOCKS}, REFBUF delay"),
    ("buffers", "refbuf_duty_pct"): Limit(47, 53, f"{BLOCKS}, REFBUF duty"),
    ("buffers", "outbuf_passed"): Limit(1, None, f"{BLOCKS}, OUTBUF"),
    ("buffers", "outbuf_edge_ps_7p5ghz"): Limit(None, 20, f"{BLOCKS}, OUTBUF edges"),
    ("buffers", "outbuf_duty_pct_7p5ghz"): Limit(45, 55, f"{BLOCKS}, OUTBUF duty"),
    ("model", "bw_min_noise_mhz"): Limit(2.0, None, f"{ROW} bandwidth_low over the noise range"),
    ("model", "bw_max_noise_mhz"): Limit(None, 8.0, f"{ROW} bandwidth_high over the noise range"),
    ("model", "pm_min_noise_deg"): Limit(50, None, f"{ROW} phase_margin over the noise range"),
    ("model", "jitter_ps"): Limit(None, 5.0, f"{ROW} jitter"),
    ("model", "ramp_lol_flags"): Limit(None, 0, f"{ROW} ramp_lock"),
    ("model", "ramp_peak_phase_ps"): Limit(None, 30, f"{ROW} ramp_phase"),
    ("model", "cold_start_us"): Limit(None, 6.0, f"{ROW} cold_start"),
    ("model", "lock_cycles_worst"): Limit(None, 40, "project row lock_cycles_worst"),
    ("loop", "lock_cycles"): Limit(None, 40, f"{ROW} lock_corners"),
    ("loop", "count_errors"): Limit(None, 0, f"{ROW} lock_count"),
    ("loop", "sign_errors"): Limit(None, 0, f"{ROW} lock_sign"),
    ("loop", "agreement_pct"): Limit(None, 20, f"{ROW} model_agreement"),
    ("loop", "spur_dbc"): Limit(None, -35, f"{ROW} reference_spur"),
}
# the DCO and TDC figures whose margin, relative to the limit's scale, picks the crossing for the loop
SCALES = {("dco", "fmin_ghz"): 5.0, ("dco", "fmax_ghz"): 7.5, ("dco", "overlap_min_mhz"): 10.0,
          ("dco_bands", "r_max_lsb"): 176, ("dco_bands", "fine_range_min_steps"): 1.45,
          ("tdc", "step_ps"): 2.0, ("tdc", "conversion_max_ns"): 2.0}


def log_path(crossing, bench):
    return RUNS / crossing / f"{bench}.log"


def run(crossing, bench, module):
    path = log_path(crossing.name, bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **crossing.environment())
    environment.pop("SIGNOFF_HEADER", None)
    environment.pop("SIGNOFF_NETLIST", None)
    environment.pop("SIGNOFF_DIR", None)
    began = time.time()
    with open(path, "w") as log:
        result = subprocess.run([sys.executable, "-m", *module], cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(path, "a") as log:
        log.write(f"exit = {result.returncode}\nwall_s = {time.time() - began:.1f}\n")
    print(f"{crossing.name} {bench}: exit {result.returncode}", flush=True)


def figures(crossing, bench):
    path = log_path(crossing, bench)
    if not path.exists():
        return None
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def worst_crossing():
    """The crossing with the least DCO or TDC margin, each margin taken against the scale of its limit."""
    least = {}
    for crossing in CROSSINGS:
        margins = []
        for (bench, name), scale in SCALES.items():
            values = figures(crossing.name, bench)
            if values is None or name not in values:
                raise SystemExit(f"{crossing.name}: {bench} printed no {name}; run the blocks first")
            margins.append((LIMITS[bench, name].margin(values[name]) / scale, f"{bench}.{name}"))
        least[crossing.name] = min(margins)
    name = min(least, key=lambda key: least[key][0])
    return name, least


def cpu(values):
    if values is None:
        return None
    if "cpu_s" in values:
        return values["cpu_s"]
    if "cpu_minutes" in values:
        return values["cpu_minutes"] * 60
    return None


def verdict(limit, value):
    return "met" if limit.margin(value) >= 0 else "missed"


def crossing_section(crossing, benches):
    lines = [crossing.name, "-" * len(crossing.name), "",
             f"{crossing.about[0].upper()}{crossing.about[1:]}: {crossing.process.upper()} devices, "
             f"{crossing.vdd:g} V, "
             f"{crossing.temp:g} C, resistors and capacitors times {crossing.scale:g}.", ""]
    rows, others = [], []
    for bench in benches:
        values = figures(crossing.name, bench)
        if values is None:
            rows.append((bench, "(not run)", "", "", "", "not run"))
            continue
        exit_code = int(values.get("exit", -1))
        own = "passed" if exit_code == 0 else f"failed (exit {exit_code})"
        rows.append((bench, "own checks", own, "", "", f"CPU {cpu(values):.0f} s" if cpu(values) else ""))
        for (name_bench, name), limit in LIMITS.items():
            if name_bench != bench:
                continue
            if name not in values:
                rows.append((bench, name, "not printed", limit.text(), "", "missed"))
                continue
            value = values[name]
            rows.append((bench, name, f"{value:.4g}", limit.text(), f"{limit.margin(value):+.3g}",
                         verdict(limit, value)))
        judged = {name for (name_bench, name) in LIMITS if name_bench == bench}
        others += [f"{bench}.{name} = {value:.4g}" for name, value in values.items()
                   if name not in judged and name not in ("exit", "wall_s") and not name.startswith("band_")]
    lines += table(rows, ("bench", "figure", "value", "limit", "margin", "verdict"))
    if others:
        lines += ["Other figures printed:", "", *[f"- {line}" for line in others], ""]
    return lines


def write_report(path, loop_crossing, note=None):
    lines = ["Crossings", "=========", "",
             "The block benches run once at the crossings that the specification's ranges allow, outside CI, "
             "through ``make crossings`` (benches/crossings.py). Every figure is from the schematic with the "
             "estimated wire load of 0.15 fF on each local net. Each bench judges its own checks and exits non-zero "
             "on a miss, and the table gives each figure with a limit against it. A limit is a specification row "
             "or a budget of the architecture's block table, as named below. The logs are in build/crossings.", ""]
    commit = RUNS / "commit"
    if commit.exists():
        lines += [f"Run: ``make crossings`` on commit {commit.read_text().strip()}." + (f" {note}" if note else ""), ""]
    summary = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            values = figures(crossing.name, bench)
            if values is None:
                continue
            misses = [name for (name_bench, name), limit in LIMITS.items() if name_bench == bench
                      and (name not in values or limit.margin(values[name]) < 0)]
            if int(values.get("exit", -1)) != 0:
                misses.append("own checks")
            if misses:
                summary.append(f"- {crossing.name}, {bench}: {', '.join(misses)}")
    lines += ["Misses", "------", ""] + (summary or ["No block bench missed a limit or its own checks."]) + [""]
    for crossing in CROSSINGS:
        lines += crossing_section(crossing, BENCHES)
    if loop_crossing:
        crossing = next(item for item in CROSSINGS if item.name == loop_crossing)
        name, least = worst_crossing()
        lines += ["Loop at the worst crossing", "--------------------------", "",
                  f"The crossing with the least DCO or TDC margin, each against the scale of its limit, is {name}. "
                  "The least relative margins were:", ""]
        lines += [f"- {key}: {value[0]:+.3f} ({value[1]})" for key, value in least.items()] + [""]
        lines += [f"The model bench and the loop bench (two-run method) ran at {crossing.name}.", ""]
        lines += crossing_section(crossing, LOOP_BENCHES)[5:]
    else:
        lines += ["Loop at the worst crossing", "--------------------------", "",
                  "The model and loop benches have not been run at the worst crossing.", ""]
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true", help="run the block benches at every crossing")
    parser.add_argument("--loop", action="store_true", help="run the model and loop benches at the worst crossing")
    parser.add_argument("--report", help="write the crossing report here")
    parser.add_argument("--note", help="a sentence on the run, added to the report's run line")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()

    if arguments.blocks:
        jobs = [(crossing, bench, module) for crossing in CROSSINGS for bench, module in BENCHES.items()]
        # the longest benches first, so the pool ends together
        order = {"tdc": 0, "dco_bands": 1, "dco": 2}
        jobs.sort(key=lambda job: order.get(job[1], 3))
        with ThreadPoolExecutor(arguments.jobs) as pool:
            list(pool.map(lambda job: run(*job), jobs))
    loop_crossing = None
    if arguments.loop or arguments.report:
        loop_crossing, _ = worst_crossing()
    if arguments.loop:
        crossing = next(item for item in CROSSINGS if item.name == loop_crossing)
        with ThreadPoolExecutor(min(2, arguments.jobs)) as pool:
            list(pool.map(lambda item: run(crossing, *item), LOOP_BENCHES.items()))
    if arguments.report:
        ran_loop = all(figures(loop_crossing, bench) is not None for bench in LOOP_BENCHES)
        write_report(arguments.report, loop_crossing if ran_loop else None, arguments.note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
