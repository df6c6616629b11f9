import re
import sys
import zlib

import numpy as np

from benches import tdc
from measure import ngspice as ng

# ASAP7 has no mismatch models, so the offsets are drawn here: every device instance of the TDC gets its own
# delvtrand, normal with a 10 mV standard deviation, from a generator seeded by the seed's name
SIGMA = 0.010
SEEDS = [f"tdc_seed_{index:02d}" for index in range(20)]
# the step is a difference of two rings run alike, so a 2 ps maximum step stretches both and moves it little
MAX_STEP = 2e-12
# the first seed's window covers five slow laps at ss_hot, and later windows six of the laps it measured
WINDOW = 0.8e-9
LAPS = 6
SETTLE = 0.6e-9
# the aim of CTRL's bisection (TRIM_RATIO)
TRIM_TARGET = 20.0
TRIM_BITS = 3


def subcircuits(text):
    """Subcircuit bodies by name, each a list of lines, with the header line first."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = [line]
        elif words and words[0].lower() == ".ends":
            if name is None:
                raise ng.SimulationError("an .ends without its .subckt")
            cells[name].append(line)
            name = None
        elif name is not None:
            cells[name].append(line)
    if name is not None:
        raise ng.SimulationError(f"subcircuit {name} has no .ends")
    return cells


def scatter(text, seed, top="tdc"):
    """The netlist with the top cell and every cell below it copied once for each instance, each device given its
    own delvtrand. Returns the new subcircuits and the number of devices that were given an offset."""
    cells = subcircuits(text)
    if top not in cells:
        raise ng.SimulationError(f"the netlist has no subcircuit {top}")
    generator = np.random.default_rng(zlib.crc32(seed.encode()))
    copies, devices = [], 0

    def place(name, label):
        nonlocal devices
        lines = []
        for line in cells[name]:
            words = line.split(";")[0].split()
            if words and words[0][0] in "Nn":
                offset = generator.normal(0.0, SIGMA)
                lines.append(line.split(";")[0].rstrip() + f" delvtrand={offset:.6f}")
                devices += 1
            elif words and words[0][0] in "Xx" and words[-1] in cells:
                child = f"{words[-1]}_{label}_{words[0].lower()}"
                place(words[-1], f"{label}_{words[0].lower()}")
                lines.append(" ".join(words[:-1] + [child]))
            elif words and words[0].lower() == ".subckt":
                lines.append(re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}_{label}", line, flags=re.I))
            else:
                lines.append(line)
        copies.append("\n".join(lines))

    place(top, "seed")
    body = "\n\n".join(copies).replace(f".subckt {top}_seed ", f".subckt {top} ", 1)
    return body + "\n", devices


def rings(folder, netlist, window, trim=4):
    return tdc.step(folder, MAX_STEP, trim=trim, netlist=netlist, window=window, name=f"step{trim}", settle=SETTLE)


def bisect(folder, netlist, window):
    """The trim code that a bisection on T1/step chooses, most significant bit first, with T1/step at that code. A
    bit stays set while the step is still too small for the target, since each bit adds load to the slow ring."""
    code, ratios = 0, {}
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        slow, _, step = rings(folder, netlist, window, trial)
        ratios[trial] = slow / step
        if ratios[trial] > TRIM_TARGET:
            code = trial
    if code not in ratios:
        slow, _, step = rings(folder, netlist, window, code)
        ratios[code] = slow / step
    return code, ratios[code]


def main():
    folder = ng.workdir("tdc_seeds")
    text = ng.netlist(["tdc"])
    netlists, steps, window = {}, [], WINDOW
    for seed in SEEDS:
        netlists[seed], devices = scatter(text, seed)
        slow, fast, step = rings(folder / seed, netlists[seed], window)
        window = LAPS * slow
        steps.append(step)
        print(f"{seed}: devices {devices}, slow {slow * 1e12:.3f} ps, fast {fast * 1e12:.3f} ps, "
              f"step {step * 1e12:.3f} ps, T1/step {slow / step:.2f}", flush=True)
    steps = np.array(steps)
    figures = dict(step_min_ps=steps.min() * 1e12, step_max_ps=steps.max() * 1e12,
                   step_sigma_ps=steps.std(ddof=1) * 1e12, seeds=len(steps), sigma_mv=SIGMA * 1e3)

    # trim bisection on the seeds with the least and the largest step
    for label, index in (("least", int(steps.argmin())), ("largest", int(steps.argmax()))):
        code, ratio = bisect(folder / SEEDS[index] / "trim", netlists[SEEDS[index]], window)
        figures[f"trim_{label}"] = code
        figures[f"t1_over_step_{label}_trimmed"] = ratio
        print(f"{label} step, {SEEDS[index]}: trim {code}, T1/step {ratio:.2f}", flush=True)
    figures["cpu_minutes"] = tdc.cpu_seconds() / 60
    ng.report(**figures)


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"tdc_seeds bench failed: {error}", file=sys.stderr)
        sys.exit(1)
