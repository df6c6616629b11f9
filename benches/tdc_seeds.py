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
# the first seed's window covers six slow laps at ss_hot, and later windows seven of the laps it measured, which
# leave four whole laps after the first for the ring periods
WINDOW = 0.8e-9
LAPS = 7
SETTLE = 0.6e-9
TRIM_BITS = tdc.TRIM_BITS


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


def bisect(folder, netlist, window, known):
    """The trim codes that CTRL's bisection chooses, with T1/step at each, for readings of T1/step rounded up and
    rounded down (aims of TRIM_RATIO and TRIM_RATIO + 1, as the tdc bench gives them). `known` holds T1/step at
    codes already simulated, and each other code is simulated once, when a bisection first needs it."""
    found = dict(known)

    def ratio(code):
        if code not in found:
            slow, _, step = rings(folder, netlist, window, code)
            found[code] = slow / step
        return found[code]

    chosen = []
    for aim in (tdc.TRIM_RATIO, tdc.TRIM_RATIO + 1):
        code = 0
        for bit in reversed(range(TRIM_BITS)):
            if ratio(code | 1 << bit) > aim:
                code |= 1 << bit
        chosen.append((code, ratio(code)))
    return chosen


def main():
    folder = ng.workdir("tdc_seeds")
    text = ng.netlist(["tdc"])
    netlists, steps, ratios, window = {}, [], [], WINDOW
    for seed in SEEDS:
        netlists[seed], devices = scatter(text, seed)
        slow, fast, step = rings(folder / seed, netlists[seed], window)
        window = LAPS * slow
        steps.append(step)
        ratios.append(slow / step)
        print(f"{seed}: devices {devices}, slow {slow * 1e12:.3f} ps, fast {fast * 1e12:.3f} ps, "
              f"step {step * 1e12:.3f} ps, T1/step {slow / step:.2f}", flush=True)
    steps = np.array(steps)
    figures = dict(step_min_ps=steps.min() * 1e12, step_max_ps=steps.max() * 1e12,
                   step_sigma_ps=steps.std(ddof=1) * 1e12, seeds=len(steps), sigma_mv=SIGMA * 1e3)

    # trim bisection on the seeds with the least and the largest step
    for label, index in (("least", int(steps.argmin())), ("largest", int(steps.argmax()))):
        for (code, ratio), suffix in zip(bisect(folder / SEEDS[index] / "trim", netlists[SEEDS[index]], window,
                                                {4: ratios[index]}),
                                         ("", "_rounded_down")):
            figures[f"trim_{label}{suffix}"] = code
            figures[f"t1_over_step_{label}_trimmed{suffix}"] = ratio
            print(f"{label} step, {SEEDS[index]}, readings rounded {'down' if suffix else 'up'}: trim {code}, "
                  f"T1/step {ratio:.2f}", flush=True)
    figures["cpu_minutes"] = tdc.cpu_seconds() / 60
    trimmed = [figures[f"t1_over_step_{label}_trimmed{suffix}"] for label in ("least", "largest")
               for suffix in ("", "_rounded_down")]
    figures["trimmed_t1_over_step_min"] = min(trimmed)
    figures["trimmed_t1_over_step_max"] = max(trimmed)
    ng.report(**figures)


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"tdc_seeds bench failed: {error}", file=sys.stderr)
        sys.exit(1)
