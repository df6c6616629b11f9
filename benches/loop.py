import argparse
import os
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import ngspice as ng
from measure.edges import crossings
from measure.divider import counts as divider_counts
from measure.settling import lock_cycle
from measure.spur import reference_spur_dbc
from measure.power import supply_power
from measure.netlist import device_count
from benches.loopdeck import Parts, Setup, REFERENCE_PERIOD, deck

ROOT = ng.ROOT
N = 24
TARGET = 6.0e9
INITIAL_ERROR = 20e-12
STAND_IN_OFFSET_PS = float(os.environ.get("STAND_IN_OFFSET_PS", 0.0))
WAIT_CYCLES = 4
TRACKING_CYCLES = 45
GAIN_P = 299
GAIN_I = 100
ACQUISITION_CYCLES = int(os.environ.get("ACQUISITION_CYCLES", 64))
ROWS = ["v(ref)", "v(q1)", "v(ck)", "v(out)", "v(dco_en)", "i(Vvdd)", "i(Vdco)"]


def compile_ctrl(folder, setup, parts, s_value, kf_khz):
    parameters = {
        "INIT_ENABLE": 1, "INIT_PRESET": 1, "INIT_N": setup.n, "INIT_GAIN_P": GAIN_P, "INIT_GAIN_I": GAIN_I,
        "INIT_ACQ": ACQUISITION_CYCLES, "INIT_COARSE": setup.coarse, "INIT_FINE": setup.fine,
        "INIT_S": s_value, "INIT_KF": kf_khz, "INIT_TRIM": 4,
    }
    top = "loop_stand_in_top" if parts.stand_in() else "loop_top"
    sources = ["loop_ctrl.sv", "loop_log.sv"]
    if parts.stand_in():
        parameters |= {"STEP_PS": setup.step_ps, "SLOW_PS": setup.slow_ps, "OFFSET_PS": STAND_IN_OFFSET_PS}
        sources.append("behavioural.sv")
    command = ["iverilog", "-g2012", "-o", str(folder / parts.logic_image()), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    command += [str(ROOT / "benches" / name) for name in sources]
    subprocess.run(command, check=True)


def block_figures(folder, parts):
    """Preset codes, S and K_f from the bench's own dco and tdc runs at the deck's step (design review R9)."""
    if parts.dco == "transistors":
        from benches import dco
        coarse, fine, f_preset, kf, coarse_step = dco.preset(TARGET, folder / "dco", max_step=1.5e-12)
    else:
        coarse, fine, f_preset, kf, coarse_step = 32, 128, TARGET, float(os.environ.get("STAND_IN_KF", 1.5e6)), 60e6
    if parts.tdc == "transistors":
        from benches import tdc
        slow, fast, step = tdc.step(folder / "tdc", 1.5e-12)
    else:
        slow, step = 120e-12, float(os.environ.get("STAND_IN_STEP", 4.5e-12))
    return coarse, fine, f_preset, kf, coarse_step, slow, step


def deck_devices(parts):
    netlist = ng.netlist()
    cells = ["refbuf"]
    cells += ["dco", "fcnt", "outbuf"] if parts.dco == "transistors" else []
    cells += ["div", "retime"] if parts.divider == "transistors" else []
    cells += ["tdc"] if parts.tdc == "transistors" else []
    load = 2 if parts.dco == "transistors" else 0
    return sum(device_count(netlist, cell) for cell in cells) + load


def reference_edges(first, count, shift_after=None, shift=0.0):
    return [first + k * REFERENCE_PERIOD + (shift if shift_after is not None and k > shift_after else 0.0)
            for k in range(count)]


def simulate(folder, setup, parts, name):
    rows_wanted = ROWS if parts.dco == "transistors" else [row for row in ROWS if row != "v(out)"]
    text = deck(setup, parts, ng.header(), ng.netlist(), rows_wanted)
    started_wall = time.time()
    ng.run(text, folder, name, minutes=105)
    rows = ng.read_table(folder / "rows.txt", rows_wanted)
    (folder / "rows.txt").rename(folder / f"{name}.rows.txt")
    seconds = _child_seconds()
    return rows, seconds, time.time() - started_wall


_last_child = [0.0]


def _child_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    spent = total - _last_child[0]
    _last_child[0] = total
    return spent


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dco", default="transistors")
    parser.add_argument("--divider", default="transistors")
    parser.add_argument("--tdc", default="transistors")
    parser.add_argument("--cycles", type=int, default=TRACKING_CYCLES)
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    parts = Parts(args.dco, args.divider, args.tdc)
    folder = ng.workdir("loop")
    vdd = ng.vdd()
    _child_seconds()

    coarse, fine, f_preset, kf, coarse_step, slow, step = block_figures(folder, parts)
    if abs(f_preset - TARGET) > 8 * kf:
        raise ng.SimulationError(f"the DCO does not reach {TARGET / 1e9:.1f} GHz at this corner: the nearest codes "
                                 f"({coarse}, {fine}) give {f_preset / 1e9:.4f} GHz")
    s_value = round(REFERENCE_PERIOD / step)
    kf_khz = round(kf / 1e3)
    print(f"preset: coarse {coarse} fine {fine} at {f_preset / 1e9:.4f} GHz, K_f {kf / 1e6:.3f} MHz, "
          f"step {step * 1e12:.3f} ps, T1 {slow * 1e12:.1f} ps, S {s_value}", file=sys.stderr)
    block_seconds = _child_seconds()

    setup = Setup(n=N, coarse=coarse, fine=fine, step_ps=step * 1e12, slow_ps=slow * 1e12, kf_hz=kf,
                  coarse_step_hz=coarse_step, f_preset=f_preset)
    compile_ctrl(folder, setup, parts, s_value, kf_khz)
    first_edge = 0.5e-9

    # pre-run to the first divider edges after the dco starts
    setup.reference_edges = reference_edges(first_edge, 64)
    setup.stop = setup.reference_edges[5]
    rows, pre_seconds, _ = simulate(folder, setup, parts, "prerun")
    enable = crossings(rows["time"], rows["v(dco_en)"], vdd / 2)
    if len(enable) == 0:
        raise ng.SimulationError("the logic never enabled the DCO in the pre-run")
    enable_index = int(np.argmin(np.abs(np.array(setup.reference_edges) - enable[0])))
    if setup.reference_edges[enable_index] > enable[0]:
        enable_index -= 1
    tracking_index = enable_index + WAIT_CYCLES
    q1 = crossings(rows["time"], rows["v(q1)"], vdd / 2)
    q1 = q1[q1 > enable[0]]
    if len(q1) < 2:
        raise ng.SimulationError("the divider made fewer than two edges after the DCO started")
    divider_period = q1[-1] - q1[-2]
    nominal = setup.reference_edges[tracking_index]
    predicted = q1[-1] + divider_period * math.ceil((nominal - q1[-1]) / divider_period)
    ref = crossings(rows["time"], rows["v(ref)"], vdd / 2)
    sources = [edge for edge in setup.reference_edges[1:] if edge < ref[-1]]
    buffer_delay = float(np.median([ref[np.argmin(np.abs(ref - edge))] - edge for edge in sources]))
    shift = (predicted - INITIAL_ERROR - buffer_delay - nominal) % REFERENCE_PERIOD
    print(f"dco enabled at {enable[0] * 1e9:.3f} ns, divider period {divider_period * 1e9:.4f} ns, "
          f"reference delayed by {shift * 1e12:.1f} ps after edge {enable_index + 1}", file=sys.stderr)

    total_edges = tracking_index + args.cycles + 2
    setup.reference_edges = reference_edges(first_edge, total_edges, shift_after=enable_index + 1, shift=shift)
    first_tracking = setup.reference_edges[tracking_index]
    setup.stop = setup.reference_edges[-1] + REFERENCE_PERIOD / 4

    rows, loop_seconds, wall = simulate(folder, setup, parts, "loop")
    transistors = all(kind == "transistors" for kind in vars(parts).values())
    figures = judge(rows, setup, first_tracking, vdd, folder, args.cycles, transistors)
    figures["devices"] = deck_devices(parts)
    figures["cpu_s"] = loop_seconds
    figures["prerun_cpu_s"] = pre_seconds
    figures["block_cpu_s"] = block_seconds
    plot(rows, figures, first_tracking, args.plot or folder / "lock_transient.png", folder)
    ng.report(**{name: value for name, value in figures.items() if not name.startswith("_")})
    print(f"{parts.label()}: tracking cycles {args.cycles}, loop run {loop_seconds:.0f} s CPU, {wall:.0f} s wall", file=sys.stderr)
    return 0


def judge(rows, setup, first_tracking, vdd, folder, cycles, transistors):
    """Per reference cycle of tracking: the conversion the logic sampled, the divider count and the true error."""
    time_axis = rows["time"]
    ref = crossings(time_axis, rows["v(ref)"], vdd / 2)
    q1 = crossings(time_axis, rows["v(q1)"], vdd / 2)
    ck = crossings(time_axis, rows["v(ck)"], vdd / 2)
    out = crossings(time_axis, rows["v(out)"] if "v(out)" in rows else rows["v(ck)"], vdd / 2)
    tracking = ref[ref >= first_tracking - 1e-12][:cycles + 1]
    if len(tracking) < cycles + 1:
        raise ng.SimulationError(f"only {len(tracking)} reference edges after tracking began")

    log = np.loadtxt(folder / "ctrl_cycles.txt", ndmin=2)
    sampled = {}
    for row in log:
        sampled[row[0] * 1e-12] = row[1:]
    times = np.array(sorted(sampled))
    errors, laps, signs, dones, fine = [], [], [], [], []
    for edge in tracking[1:]:
        index = np.argmin(np.abs(times - edge))
        if abs(times[index] - edge) > 200e-12:
            raise ng.SimulationError(f"the logic logged no cycle near {edge * 1e9:.3f} ns")
        lap, sign, done, error, code = sampled[times[index]][:5]
        fine.append(int(code))
        laps.append(int(lap))
        signs.append(int(sign))
        dones.append(int(done))
        errors.append(int(error))
    laps = np.array(laps)
    dones = np.array(dones)
    signed = np.where(np.array(signs) == 1, laps, -laps)
    effective = np.where(dones == 1, laps, 127)

    nearest_q1 = np.array([q1[np.argmin(np.abs(q1 - edge))] for edge in tracking[:cycles]])
    true_error = nearest_q1 - tracking[:cycles]
    cycle_counts = divider_counts(ck, np.append(nearest_q1, q1[q1 > nearest_q1[-1]][:1]))[:cycles]
    if len(cycle_counts) < cycles:
        raise ng.SimulationError("the divider stopped before the end of the run")

    settled = lock_cycle(effective, cycle_counts, setup.n, limit=2)
    locked = slice(settled, cycles) if settled < cycles else slice(0, cycles)
    count_errors = int(np.sum(cycle_counts[locked] != setup.n))
    step = setup.step_ps * 1e-12
    clear = np.abs(true_error[locked]) > step / 2
    wrong = np.sign(np.array(errors)[locked]) != np.sign(true_error[locked])
    sign_errors = int(np.sum(clear & wrong))

    window_start = tracking[min(settled, cycles - 8)]
    window_stop = tracking[cycles]
    power = 0.0
    for current in ("i(Vvdd)", "i(Vdco)"):
        power += supply_power(time_axis, np.full_like(time_axis, vdd), rows[current], window_start, window_stop)
    lock_edges = out[(out >= window_start) & (out <= window_stop)]
    spur = reference_spur_dbc(lock_edges, 1 / REFERENCE_PERIOD)

    prefix = "" if transistors else "stand_in_"
    figures = {
        f"{prefix}lock_cycles": settled,
        f"{prefix}count_errors": count_errors,
        f"{prefix}sign_errors": sign_errors,
        f"{prefix}power_mw": power * 1e3,
        f"{prefix}spur_dbc": spur,
        "initial_error_ps": true_error[0] * 1e12,
        "final_error_ps": float(np.mean(true_error[-8:])) * 1e12,
        "settled_error_rms_ps": float(np.std(true_error[locked])) * 1e12,
        "step_ps": setup.step_ps,
        "s_laps": round(REFERENCE_PERIOD / step),
        "preset_coarse": setup.coarse,
        "preset_fine": setup.fine,
        "kf_mhz": setup.kf_hz / 1e6,
        "cycles": cycles,
    }
    if transistors:
        figures["lock_cycles_transistors"] = settled
    figures["_signed"] = signed
    figures["_true_error"] = true_error
    figures["_fine"] = np.array(fine)
    return figures


def plot(rows, figures, first_tracking, path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = np.arange(len(figures["_true_error"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(cycles, figures["_true_error"] * 1e12, "o-", markersize=3, label="divider edge minus reference edge")
    upper.step(cycles, figures["_signed"] * figures["step_ps"], where="post", label="TDC code times step")
    upper.axhspan(-2 * figures["step_ps"], 2 * figures["step_ps"], color="0.9")
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    lower.step(cycles, figures["_fine"], where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle after tracking starts")
    lower.axvline(figures.get("lock_cycles", figures.get("stand_in_lock_cycles", 0)), color="k", linestyle=":")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
