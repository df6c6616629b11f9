import re
from dataclasses import dataclass

import numpy as np

from measure import ngspice as ng
from measure.edges import crossings
from measure.power import supply_power

RING = ("ring1", "ring2", "ring3")
KICKS = 48
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
# the kicked ring's edges settle within one period of a kick, so the kicks come two periods apart
KICK_SPACING = 2
FIRST_KICK = 1.5e-9
BIAS_POINTS = 24
LOAD_FF = 5.0


@dataclass
class Sensitivity:
    """Impulse sensitivity of the ring: time shift of the output edges per unit charge put into a ring
    node, against the kick's place in the cycle."""
    period: float
    node: np.ndarray
    phase: np.ndarray
    shift_per_charge: np.ndarray
    bias_phase: np.ndarray
    bias: np.ndarray
    power: float = float("nan")


@dataclass
class DeviceNoise:
    """Noise currents into each held ring node at each bias point: white one-sided PSD (A^2/Hz) and
    the flicker coefficient of each device (A^2, PSD = coefficient / f)."""
    white: np.ndarray
    flicker: np.ndarray
    devices: list


def subcircuit(netlist, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise ng.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def ports(netlist, name):
    text = subcircuit(netlist, name)
    header = re.match(r"\s*\.subckt\s+\S+((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.I).group(1)
    return header.replace("\n+", " ").split()


def probe_subcircuit(netlist):
    """The DCO with its ring nodes brought out as ports, for the kicks and the held-node noise runs."""
    text = subcircuit(netlist, "dco")
    pins = ports(netlist, "dco")
    lines = text.split("\n")
    first = 0
    while first + 1 < len(lines) and lines[first + 1].lstrip().startswith("+"):
        first += 1
    for node in RING:
        if not re.search(rf"\b{node}\b", text):
            raise ng.SimulationError(f"the DCO has no node {node}")
    head = ".subckt dco_probe " + " ".join(pins + list(RING))
    return "\n".join([head] + lines[first + 1:])


def devices(netlist, name="dco", path="xdco"):
    """Hierarchical names of every transistor under one instance, as ngspice names its noise vectors."""
    names = []
    for line in subcircuit(netlist, name).split("\n")[1:]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        if fields[0][0] in "nN":
            names.append(f"n.{path}.{fields[0].lower()}")
        elif fields[0][0] in "xX":
            inner = [field for field in fields[1:] if "=" not in field][-1]
            names += devices(netlist, inner, f"{path}.{fields[0].lower()}")
    return names


def _codes(pins, coarse, fine, vdd):
    lines, nets = [], []
    for pin in pins:
        match = re.fullmatch(r"([cf])(\d+)", pin)
        if not match:
            continue
        value = coarse if match.group(1) == "c" else fine
        level = vdd if (value >> int(match.group(2))) & 1 else 0.0
        lines += [f"V{pin} {pin}_source 0 {level}", f"R{pin} {pin}_source {pin} {{1k*rscale}}"]
    return lines


def _copy(pins, suffix, vdd, coarse, fine, enable):
    """One DCO with its own supply, enable and code sources, and ck loaded by a capacitor."""
    lines = [
        f"Vdco{suffix} dco_source{suffix} 0 {vdd}",
        f"Rdco{suffix} dco_source{suffix} vdd_dco{suffix} {{0.5*rscale}}",
        f"Cdco{suffix} vdd_dco{suffix} 0 {{100p*cscale}}",
        f"Ven{suffix} en_source{suffix} 0 {enable}",
        f"Ren{suffix} en_source{suffix} en{suffix} {{1k*rscale}}",
    ]
    for line in _codes(pins, coarse, fine, vdd):
        name, plus, minus, *rest = line.split()
        lines.append(" ".join([name + suffix, plus + suffix, minus if minus == "0" else minus + suffix] + rest))
    mapping = {pin: pin + suffix for pin in pins}
    mapping["vss"] = "0"
    mapping["vdd_dco"] = f"vdd_dco{suffix}"
    nodes = [mapping[pin] for pin in pins] + [f"{node}{suffix}" for node in RING]
    lines.append(f"Xdco{suffix} " + " ".join(nodes) + " dco_probe")
    lines.append(f"Cload{suffix} ck{suffix} 0 {{{LOAD_FF}f*cscale}}")
    return lines


def kick_times(edge, period):
    """Kick times, about KICK_SPACING periods apart, placing node j's m-th kick at (m + j/3)/16 of the cycle
    after a rising edge of ck, so that each node is kicked at 16 evenly spread phases."""
    first = edge + np.ceil((FIRST_KICK - edge) / period) * period
    return [first + index * (KICK_SPACING + 1 / KICKS) * period for index in range(KICKS)]


def kick_deck(coarse, fine, times, stop, max_step, kicked=True):
    """Two identical DCOs on one time grid, one of them kicked, so that the kicks are read as the
    difference of their edges. Without kicks, only the quiet DCO is run."""
    header = ng.header()
    netlist = ng.netlist(["dco"])
    vdd = ng.header_value("vdd", header)
    pins = ports(netlist, "dco")
    enable = f"pwl(0 0 300p 0 320p {vdd})"
    lines = ["* dco impulse sensitivity", header, netlist, probe_subcircuit(netlist)]
    lines += _copy(pins, "_quiet", vdd, coarse, fine, enable)
    vectors = "v(ck_quiet) " + " ".join(f"v({node}_quiet)" for node in RING)
    copies = ["_quiet", "_kicked"] if kicked else ["_quiet"]
    # the coarse cells' inner nets start where their bias dividers hold them, or the frequency drifts
    # for about 2 ns after the start
    from measure.dco_cells import cell_nets
    nets = [f"v(xdco{copy}.{net})={vdd / 2:.4f}" for copy in copies for net in cell_nets(netlist)]
    lines += [".ic " + " ".join(nets[start:start + 8]) for start in range(0, len(nets), 8)]
    if kicked:
        lines += _copy(pins, "_kicked", vdd, coarse, fine, enable)
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        for position, node in enumerate(RING):
            points = ["0 0"]
            for index, moment in enumerate(times):
                if index % 3 != position:
                    continue
                points += [f"{moment - KICK_WIDTH / 2:.6e} 0", f"{moment:.6e} {peak:.6e}",
                           f"{moment + KICK_WIDTH / 2:.6e} 0"]
            lines.append(f"Ikick_{node} 0 {node}_kicked pwl({' '.join(points)})")
        vectors = "v(ck_kicked) " + vectors
    else:
        vectors += " i(vdco_quiet)"
    lines += [
        ".option method=trap",
        ".control",
        f"tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        f"wrdata kicks.txt {vectors}",
        "echo deck finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), vdd


def sensitivity(folder, coarse, fine, max_step=0.5e-12):
    """A short run of one DCO gives the period and an edge, then the kicked pair is run."""
    deck, vdd = kick_deck(coarse, fine, [], FIRST_KICK - 0.1e-9, max_step, kicked=False)
    ng.run(deck, folder, "period", minutes=10)
    table = ng.read_table(folder / "kicks.txt", ["ck_quiet", *RING, "supply"])
    edges = crossings(table["time"], table["ck_quiet"], vdd / 2)
    edges = edges[edges > 0.8e-9]
    if edges.size < 3:
        raise ng.SimulationError("the DCO made fewer than three edges before the kicks")
    period = float(np.mean(np.diff(edges[-3:])))
    # the DCO's own supply power over its last whole periods, tap buffer and ck load included
    power = supply_power(table["time"], np.full(table["time"].size, vdd), table["supply"], edges[0], edges[-1])
    times = kick_times(edges[-1], period)

    deck, vdd = kick_deck(coarse, fine, times, times[-1] + 4 * period, max_step)
    ng.run(deck, folder, "kicks", minutes=30)
    table = ng.read_table(folder / "kicks.txt", ["ck_kicked", "ck_quiet", *RING])
    isf = read_kicks(table, times, vdd)
    isf.power = power
    return isf


def read_kicks(table, times, vdd):
    """Time shift of the kicked DCO's edges across each kick, and the quiet DCO's ring voltages at
    evenly spaced phases of one cycle before the first kick, for the bias points."""
    kicked = crossings(table["time"], table["ck_kicked"], vdd / 2)
    quiet = crossings(table["time"], table["ck_quiet"], vdd / 2)
    # the kicked copy's last edge can fall past the end of the run
    count = min(kicked.size, quiet.size)
    if abs(kicked.size - quiet.size) > 1 or np.any(np.abs(kicked[:count] - quiet[:count]) > 0.25 * np.median(np.diff(quiet))):
        raise ng.SimulationError("the kicked DCO's edges do not pair with the quiet one's")
    kicked, quiet = kicked[:count], quiet[:count]
    settled = quiet[(quiet > 0.8e-9) & (quiet < times[0])]
    if settled.size < 4:
        raise ng.SimulationError("too few edges before the first kick")
    period = float(np.mean(np.diff(settled)))
    if np.max(np.abs(np.diff(settled) - period)) > 0.02 * period:
        raise ng.SimulationError("the DCO period had not settled before the first kick")
    difference = kicked - quiet

    nodes, phases, shifts = [], [], []
    for index, moment in enumerate(times):
        before = np.flatnonzero(quiet < moment - KICK_WIDTH)
        after_limit = times[index + 1] - KICK_WIDTH if index + 1 < len(times) else quiet[-1] + 1e-15
        after = np.flatnonzero(quiet < after_limit)
        if before.size == 0 or after[-1] - before[-1] < 2:
            raise ng.SimulationError(f"too few edges around kick {index}")
        shifts.append(difference[after[-1]] - difference[before[-1]])
        phases.append((moment - quiet[before[-1]]) % period)
        nodes.append(index % 3)

    start = settled[-2]
    bias_phase = np.arange(BIAS_POINTS) * period / BIAS_POINTS
    bias = np.array([[np.interp(start + phase, table["time"], table[node]) for node in RING]
                     for phase in bias_phase])
    return Sensitivity(period, np.array(nodes), np.array(phases), np.array(shifts) / KICK_CHARGE,
                       bias_phase, bias)


def noise_deck(coarse, fine, bias, names):
    """The DCO with its ring nodes held at each bias point, and the noise current into each held node
    read through a zero-volt source and a 1 V/A transresistance. The default solver is kept, because
    KLU breaks .noise."""
    header = ng.header()
    netlist = ng.netlist(["dco"])
    vdd = ng.header_value("vdd", header)
    pins = ports(netlist, "dco")
    lines = ["* dco device noise at the bias points of one cycle", header, netlist, probe_subcircuit(netlist)]
    lines += _copy(pins, "", vdd, coarse, fine, f"dc {vdd}")
    for position, node in enumerate(RING):
        source = "dc 0 ac 1" if position == 0 else "dc 0"
        lines += [f"Vhold{position} hold{position} 0 {source}",
                  f"Vsense{position} {node} hold{position} 0",
                  f"Hsense{position} sense{position} 0 Vsense{position} 1"]
    # a 1 Gohm shunt on every node, because with the ring held the operating point failed to converge at
    # some bias points (singular at the varactors' inner nodes) at ff_cold with 1 Tohm and at SS, -40 C;
    # it moves the noise at tt by under 1e-6
    lines += [".option rshunt=1e9", ".control"]
    plot = 0
    groups = [names[start:start + 40] for start in range(0, len(names), 40)]
    for point, voltages in enumerate(bias):
        for position, voltage in enumerate(voltages):
            lines.append(f"alter vhold{position} dc={voltage:.6f}")
        for position in range(3):
            plot += 1
            lines += [f"noise v(sense{position}) vhold0 dec 1 1e3 1e10 1", f"setplot noise{2 * plot - 1}",
                      f"wrdata noise_{point}_{position}_total.txt onoise_spectrum"]
            for part, group in enumerate(groups):
                vectors = " ".join(f"onoise_{name}_1overf" for name in group)
                lines.append(f"wrdata noise_{point}_{position}_{part}.txt {vectors}")
    lines += ["echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines)


def device_noise(folder, coarse, fine, bias):
    netlist = ng.netlist(["dco"])
    names = devices(netlist)
    if not names:
        raise ng.SimulationError("the DCO has no transistors")
    ng.run(noise_deck(coarse, fine, bias, names), folder, "noise", minutes=30)
    groups = [names[start:start + 40] for start in range(0, len(names), 40)]
    white = np.zeros((len(bias), 3))
    flicker = np.zeros((len(bias), 3, len(names)))
    for point in range(len(bias)):
        for position in range(3):
            total = np.loadtxt(folder / f"noise_{point}_{position}_total.txt", ndmin=2)
            frequency, density = total[:, 0], total[:, 1]
            one_over_f = []
            for part, group in enumerate(groups):
                data = np.loadtxt(folder / f"noise_{point}_{position}_{part}.txt", ndmin=2)
                if data.shape[1] != 2 * len(group):
                    raise ng.SimulationError(f"noise run {point}/{position} gave {data.shape[1]} columns")
                one_over_f.append(data[:, 1::2])
            one_over_f = np.concatenate(one_over_f, axis=1)
            low = int(np.argmin(np.abs(frequency - 1e3)))
            high = int(np.argmin(np.abs(frequency - 1e9)))
            flicker[point, position] = one_over_f[low] ** 2 * frequency[low]
            white[point, position] = max(density[high] ** 2 - np.sum(one_over_f[high] ** 2), 0.0)
    if not np.all(np.isfinite(white)) or np.all(white == 0):
        raise ng.SimulationError("the noise runs gave no white noise")
    return DeviceNoise(white, flicker, names)


def _periodic(phases, values, grid, period):
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(grid, np.concatenate((x - period, x, x + period)), np.concatenate((y, y, y)))


def coefficients(isf, noise, points=480):
    """A_th and A_fl of the free-running DCO's time deviation,
    S_x(f) = (A_th + A_fl / f) / (2 pi f)^2, with
    A_th = sum over nodes of the cycle average of h^2 S_white and
    A_fl = sum over devices and nodes of (cycle average of h sqrt(B))^2,
    h the edge shift per unit charge and B the flicker coefficient. Devices are independent, and each
    device's flicker is one slow source modulated by its bias over the cycle."""
    grid = np.arange(points) * isf.period / points
    thermal, flicker = 0.0, 0.0
    for node in range(3):
        chosen = isf.node == node
        if chosen.sum() < 4:
            raise ValueError(f"node {RING[node]} has fewer than four kicks")
        h = _periodic(isf.phase[chosen], isf.shift_per_charge[chosen], grid, isf.period)
        white = _periodic(isf.bias_phase, noise.white[:, node], grid, isf.period)
        thermal += float(np.mean(h ** 2 * white))
        for device in range(noise.flicker.shape[2]):
            amplitude = _periodic(isf.bias_phase, np.sqrt(noise.flicker[:, node, device]), grid, isf.period)
            flicker += float(np.mean(h * amplitude)) ** 2
    return thermal, flicker
