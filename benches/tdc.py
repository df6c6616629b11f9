import re
import sys
import time

import numpy as np

from measure import ngspice as ng

PERIOD = 4e-9
EDGE = 20e-12
ERRORS = (60e-12, -60e-12, 20e-12, -20e-12, 5e-12, -5e-12)
PINS = ("a", "b", "cal_a", "cal_b", "cal", "clr", "t0", "t1", "t2")
OUTPUTS = ("l0", "l1", "l2", "l3", "l4", "l5", "l6", "sign", "done")
PROBES = ("xtdc.slow1", "xtdc.fast1", "xtdc.done_n", "xtdc.stop", "xtdc.overflow_n")

DRIVER = """.subckt bench_driver in out vdd vss
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nmn1 mid in vss vss nmos_rvt l=20n nfin=2
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nmn2 out mid vss vss nmos_rvt l=20n nfin=4
Cw_mid mid vss {0.15f*cscale}
.ends
"""


def scale():
    """The corner's capacitor scale, read from the header so that an altered capacitor keeps it."""
    match = re.search(r"cscale\s*=\s*([0-9.eE+-]+)", ng.header())
    return float(match.group(1)) if match else 1.0


def wave(toggles, start=0):
    """PWL points for a logic signal that starts at `start` and toggles at the given times."""
    level = ng.vdd() * start
    points = [(0.0, level)]
    for moment in sorted(toggles):
        points.append((moment, level))
        level = ng.vdd() - level
        points.append((moment + EDGE, level))
    return " ".join(f"{moment:.5e} {value:.4f}" for moment, value in points)


def deck(waves, stop, max_step=0.5e-12, trim=4, alter="", cal=0):
    """Testbench around one TDC. A pin that moves is driven through an inverter pair, a static pin through 1 kohm,
    and every output carries 1 fF."""
    levels = dict(a=0, b=0, cal=cal, clr=0, cal_a=0, cal_b=0, t0=trim & 1, t1=(trim >> 1) & 1, t2=(trim >> 2) & 1)
    lines = [
        "* tdc testbench",
        ng.header(),
        ng.netlist(["tdc"]),
        DRIVER,
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd {0.5*rscale}",
        "Cdecouple vdd 0 {100p*cscale}",
    ]
    for pin in PINS:
        if pin in waves:
            lines += [f"Vsrc_{pin} src_{pin} 0 pwl({waves[pin]})",
                      f"Xfirst_{pin} src_{pin} mid_{pin} vdd 0 bench_driver",
                      f"Xsecond_{pin} mid_{pin} {pin} vdd 0 bench_driver"]
        else:
            lines += [f"Vsrc_{pin} src_{pin} 0 {ng.vdd() * levels[pin]:.4f}",
                      f"Rsrc_{pin} src_{pin} {pin} {{1k*rscale}}"]
    lines.append("Xtdc " + " ".join(PINS) + " l0 l1 l2 l3 l4 l5 l6 sign done vdd 0 tdc")
    lines += [f"Cload_{name} {name} 0 {{1f*cscale}}" for name in OUTPUTS]
    vectors = " ".join(f"v({name})" for name in ("a", "b", "cal_a", "cal_b", "clr") + OUTPUTS + PROBES)
    lines += [
        # the rings have no stable operating point, so the run starts from zero and the first re-arm clears it
        ".ic v(vdd)={vdd}",
        ".option method=trap",
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        alter,
        "run",
        f"wrdata tdc.txt {vectors}",
        "echo deck finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, folder, name):
    ng.run(text, folder, name)
    names = ("a", "b", "cal_a", "cal_b", "clr") + OUTPUTS + PROBES
    return ng.read_table(folder / "tdc.txt", names)


def crossings(table, name, rising=True, start=0.0, end=np.inf):
    """Times where a signal crosses half the supply, interpolated between points."""
    time, value = table["time"], table[name] - ng.vdd() / 2
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    moments = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return moments[(moments >= start) & (moments <= end)]


def first(table, name, rising, start, end):
    moments = crossings(table, name, rising, start, end)
    if not len(moments):
        raise ng.SimulationError(f"no {'rising' if rising else 'falling'} edge of {name} in {start:.3e}..{end:.3e}")
    return moments[0]


def outputs(table, moment):
    """laps, sign and done at one moment. Sign and done must sit at logic levels, and so must the laps when done
    is high; laps captured from a counter that was still running are not checked."""
    index = np.searchsorted(table["time"], moment)
    values = {name: table[name][index] for name in OUTPUTS}
    bits = {name: int(value > ng.vdd() / 2) for name, value in values.items()}
    checked = OUTPUTS if bits["done"] else ("sign", "done")
    for name in checked:
        if 0.2 * ng.vdd() < values[name] < 0.8 * ng.vdd():
            raise ng.SimulationError(f"{name} at {values[name]:.3f} V at {moment:.3e} s")
    laps = sum(bits[f"l{bit}"] << bit for bit in range(7))
    return laps, bits["sign"], bits["done"]


def periods(table, start, end):
    """Mean periods of the slow and the fast ring over their laps between start and end."""
    result = []
    for name in ("xtdc.slow1", "xtdc.fast1"):
        edges = crossings(table, name, True, start, end)
        if len(edges) < 4:
            raise ng.SimulationError(f"{name} made too few laps")
        result.append((edges[-1] - edges[1]) / (len(edges) - 2))
    return result


def normal(folder):
    """Conversions at 250 MHz, one error a reference cycle, each read after the capture at the next falling edge."""
    rise = [2.2e-9 + index * PERIOD for index in range(len(ERRORS))]
    a = [0.2e-9] + [moment for start in rise for moment in (start, start + PERIOD / 2)]
    b = [moment for start, error in zip(rise, ERRORS) for moment in (start + error, start + error + 1.9e-9)]
    table = simulate(deck(dict(a=wave(a, 1), b=wave(b)), rise[-1] + PERIOD / 2 + 0.4e-9), folder, "normal")

    results = []
    for index, start in enumerate(rise):
        edge_a = first(table, "a", True, start - 0.1e-9, start + 0.1e-9)
        edge_b = first(table, "b", True, start - 0.1e-9, start + 0.2e-9)
        fall = first(table, "a", False, start + 1e-9, start + 3e-9)
        finished = crossings(table, "xtdc.done_n", False, max(edge_a, edge_b), fall)
        captured = outputs(table, fall + 0.3e-9)
        held = captured
        if index + 1 < len(rise):
            held = outputs(table, first(table, "a", True, fall + 1e-9, fall + 3e-9) + 50e-12)
        slow, fast = periods(table, start, fall)
        results.append(dict(nominal=ERRORS[index], error=edge_b - edge_a, code=captured, held=held == captured,
                            conversion=finished[0] - max(edge_a, edge_b) if len(finished) else np.inf,
                            slow=slow, fast=fast))
    return results


def step(folder, max_step, trim=4):
    """Slow and fast ring periods and their difference, with both rings released together."""
    start = 0.5e-9
    table = simulate(deck(dict(a=wave([0.1e-9, start], 1), b=wave([start])), start + 1.6e-9, max_step, trim),
                     folder, f"step{trim}")
    slow, fast = periods(table, start, start + 1.6e-9)
    return slow, fast, slow - fast


def calibration(folder):
    """Calibration mode: a 167 ps pair, then a re-arm that ends between cal_a and cal_b of a 60 ps pair."""
    between = (5.80e-9, 5.85e-9, 5.86e-9)
    pairs = [(0.5e-9, 0.667e-9, 2.0e-9), (between[0], between[2], 0.3e-9), (6.6e-9, 6.66e-9, 0.3e-9)]
    cal_a = [moment for start, _, width in pairs for moment in (start, start + width)]
    cal_b = [moment for _, start, width in pairs for moment in (start, start + width)]
    a = [1.2e-9, 3.2e-9, 5.2e-9, 7.2e-9, 9.2e-9]
    clr = [0.1e-9, 0.3e-9, 5.6e-9, between[1]]
    waves = dict(a=wave(a, 1), cal_a=wave(cal_a), cal_b=wave(cal_b), clr=wave(clr))
    table = simulate(deck(waves, 9.6e-9, cal=1), folder, "calibration")
    first_pair = outputs(table, 5.5e-9)
    after_arm = outputs(table, 9.5e-9)
    return first_pair, after_arm


def overflow(folder):
    """Calibration mode with a 200 ps pair and the step collapsed to about 1.5 ps by extra load on the fast ring,
    so the lap counter wraps before the fast edge catches up."""
    a = [1.9e-9 + index * PERIOD / 2 for index in range(9)]
    waves = dict(a=wave(a, 1), cal_a=wave([0.5e-9]), cal_b=wave([0.7e-9]), clr=wave([0.1e-9, 0.3e-9]))
    table = simulate(deck(waves, a[-1] + 0.4e-9, cal=1, alter=f"alter c.xtdc.cf1 = {1.351e-15 * scale():.4e}"),
                     folder, "overflow")
    captures = [outputs(table, moment + 0.3e-9) for moment in a[::2]]
    wrapped = crossings(table, "xtdc.overflow_n", False, 0.7e-9)
    stopped = crossings(table, "xtdc.stop", True, 0.7e-9)
    slow, fast = periods(table, 0.5e-9, a[-1])
    return captures, wrapped, stopped, slow - fast


def main():
    began = time.time()
    folder = ng.workdir("tdc")
    results = normal(folder)

    slow = np.mean([result["slow"] for result in results])
    fast = np.mean([result["fast"] for result in results])
    errors = np.array([abs(result["error"]) for result in results])
    laps = np.array([result["code"][0] for result in results])
    figures = dict(step_ps=(slow - fast) * 1e12, step_fit_ps=np.polyfit(laps, errors, 1)[0] * 1e12,
                   t1_ps=slow * 1e12, t2_ps=fast * 1e12, t1_over_step=slow / (slow - fast))
    for result in results:
        laps, sign, done = result["code"]
        if not done:
            raise ng.SimulationError(f"conversion of {result['error'] * 1e12:.1f} ps did not finish")
        if sign != (result["error"] > 0):
            raise ng.SimulationError(f"conversion of {result['error'] * 1e12:.1f} ps has sign {sign}")
        label = ("p" if result["nominal"] > 0 else "m") + f"{abs(result['nominal']) * 1e12:.0f}"
        figures[f"code_{label}"] = laps if sign else -laps
    figures["conversion_max_ns"] = max(result["conversion"] for result in results) * 1e9
    figures["held_across_ref"] = int(all(result["held"] for result in results))

    first_pair, after_arm = calibration(folder)
    figures["cal_laps_167"] = first_pair[0]
    figures["cal_done_167"] = first_pair[2]
    figures["cal_armed_between_laps"] = after_arm[0]
    figures["cal_armed_between_sign"] = after_arm[1]
    figures["cal_armed_between_done"] = after_arm[2]

    for trim in (0, 7):
        figures[f"step_trim{trim}_ps"] = step(folder, 0.5e-12, trim)[2] * 1e12
    captures, wrapped, stopped, collapsed = overflow(folder)
    figures["overflow_step_ps"] = collapsed * 1e12
    figures["overflow_done"] = max(done for _, _, done in captures)
    figures["overflow_wrapped"] = int(len(wrapped) > 0)
    figures["overflow_stopped"] = int(len(stopped) > 0)
    figures["run_s"] = time.time() - began
    ng.report(**figures)


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
