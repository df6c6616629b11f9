import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"


def flow_command(target, work=WORK, cores=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    cores = cores or len(os.sched_getaffinity(0))
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", target]


def run(target="finish", work=WORK, cores=None, log=None, fresh=True):
    # the stock Makefile does not track config.mk or the SDC, so every run starts from an empty folder
    if fresh:
        shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log or work / "flow.log", "w") as output:
        result = subprocess.run(flow_command(target, work, cores), cwd=work, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    return result.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", nargs="?", default="finish")
    parser.add_argument("--cores", type=int)
    parser.add_argument("--keep", action="store_true", help="continue in the existing work folder")
    args = parser.parse_args()
    try:
        code = run(args.target, cores=args.cores, fresh=not args.keep)
    except (RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    if code:
        print(f"flow: make {args.target} exited with {code}, log in {WORK / 'flow.log'}", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
