import re
from dataclasses import dataclass

import numpy as np

from measure import ngspice as ng
from model import dco_noise

BOLTZMANN = 1.380649e-23
GRID = np.round(np.arange(0.0, 0.80, 0.05), 3)
NOISE_HZ = 1e9
RANK = 4
SAMPLE_S = 0.5e-12
FILE_COLUMNS = 48
LOAD_FF = dco_noise.LOAD_FF


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str

    @property
    def polarity(self):
        return -1 if self.model.lower().startswith("pmos") else 1

    @property
    def varactor(self):
        return self.drain == self.source


@dataclass
class Table:
    """White drain-current noise amplitude sqrt(S_id) (A/sqrt(Hz), one-sided) of one device on a grid of
    |V_gs| and |V_ds|, and its separable form sum_r gate[r](V_gs) * drain[r](V_ds)."""
    amplitude: np.ndarray
    gate: np.ndarray
    drain: np.ndarray

    def __call__(self, vgs, vds):
        return sum(np.interp(vgs, GRID, g) * np.interp(vds, GRID, d) for g, d in zip(self.gate, self.drain))


def transistors(netlist):
    devices = []
    for line in dco_noise.subcircuit(netlist, "dco").split("\n")[1:]:
        fields = line.split(";")[0].split()
        if not fields or not fields[0][0] in "nN":
            continue
        name, drain, gate, source, bulk, model, *rest = fields
        devices.append(Device(name, drain, gate, source, bulk, model, " ".join(rest)))
    return devices


def resistors(netlist):
    """Resistors of the DCO as (name, node, node, ohms before rscale)."""
    found = []
    for line in dco_noise.subcircuit(netlist, "dco").split("\n")[1:]:
        match = re.match(r"\s*(R\S+)\s+(\S+)\s+(\S+)\s+\{([0-9.]+)(meg|k)?\*rscale\}", line, re.I)
        if match:
            scale = {"meg": 1e6, "k": 1e3, None: 1.0}[match.group(5) and match.group(5).lower()]
            found.append((match.group(1), match.group(2), match.group(3), float(match.group(4)) * scale))
        elif re.match(r"\s*R", line, re.I):
            raise ng.SimulationError(f"a DCO resistor the noise deck cannot read: {line.strip()}")
    return found


def geometry(device):
    return device.model.lower(), device.parameters


def table_deck(device):
    """One device with every terminal held, swept over the grid, printing its drain-terminal current noise
    at 1 GHz and the flicker part of it. A p device is run with its source and bulk at 0 V and negative
    gate and drain, so the grid is |V_gs| and |V_ds| for both kinds."""
    header = ng.header()
    sign = device.polarity
    lines = ["* device noise table", header,
             "Vg g 0 dc 0 ac 1", "Vd d 0 dc 0", "Vsense d dd 0", "Hsense out 0 Vsense 1",
             f"N1 dd g 0 0 {device.model} {device.parameters}", ".control"]
    for vgs in GRID:
        for vds in GRID:
            lines += [f"alter vg dc={sign * vgs:.3f}", f"alter vd dc={sign * vds:.3f}",
                      f"noise v(out) vg lin 1 {NOISE_HZ:.3e} {NOISE_HZ:.3e} 1",
                      "print onoise_spectrum onoise_n1_1overf", "destroy"]
    lines += ["echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(text):
    total = [float(value) for value in re.findall(r"^onoise_spectrum\s*=\s*([-+0-9.eE]+)", text, re.M)]
    flicker = [float(value) for value in re.findall(r"^onoise_n1_1overf\s*=\s*([-+0-9.eE]+)", text, re.M)]
    if len(total) != GRID.size ** 2 or len(flicker) != GRID.size ** 2:
        raise ng.SimulationError(f"the device noise sweep gave {len(total)} of {GRID.size ** 2} points")
    white = np.maximum(np.array(total) ** 2 - np.array(flicker) ** 2, 0.0)
    return separable(np.sqrt(white).reshape(GRID.size, GRID.size))


def separable(amplitude, rank=RANK):
    u, s, vt = np.linalg.svd(amplitude)
    gate = u[:, :rank] * s[:rank]
    return Table(amplitude, gate.T, vt[:rank])


def device_tables(folder, devices):
    tables = {}
    for index, key in enumerate(sorted({geometry(device) for device in devices})):
        device = next(device for device in devices if geometry(device) == key)
        text = ng.run(table_deck(device), folder, f"table_{index}", minutes=20)
        tables[key] = read_table(text)
    return tables


def _pwl(variable, values):
    points = ", ".join(f"{x:.3f}, {y:.6e}" for x, y in zip(GRID, values))
    return f"pwl({variable}, {points})"


def noise_current(device, table):
    """Expression of a device's noise amplitude from its own terminal voltages. Drain and source are taken
    by their voltages, not their names, so a device that conducts backwards is read right way round."""
    d, g, s = (f"v({node})" for node in (device.drain, device.gate, device.source))
    if device.polarity > 0:
        vgs = f"min(max({g}-min({d},{s}),0),{GRID[-1]})"
    else:
        vgs = f"min(max(max({d},{s})-{g},0),{GRID[-1]})"
    vds = f"min(abs({d}-{s}),{GRID[-1]})"
    terms = [f"{_pwl(vgs, gate)}*{_pwl(vds, drain)}" for gate, drain in zip(table.gate, table.drain)]
    return "(" + " + ".join(terms) + ")"


def noisy_subcircuit(netlist, tables, temperature_c, samples, scale):
    """The DCO with a white noise current across every transistor's channel, sized by its own table at its
    present bias, and across every resistor. Each source takes its own column of the sample file, whose
    values are unit normals, scaled so that each column has a one-sided density of scale^2 per hertz."""
    body = dco_noise.subcircuit(netlist, "dco")
    lines = body.split("\n")
    lines[0] = lines[0].replace(".subckt dco ", ".subckt dco_noisy ", 1)
    end = lines.pop()
    added, columns = [], []
    for device in transistors(netlist):
        # a varactor's source and drain are tied, so its channel noise circulates inside it
        if device.varactor:
            continue
        column = f"nz_{device.name.lower()}"
        columns.append(column)
        expression = noise_current(device, tables[geometry(device)])
        added.append(f"B{column} {device.drain} {device.source} i={expression}*v({column})")
    kelvin = temperature_c + 273.15
    for name, plus, minus, ohms in resistors(netlist):
        column = f"nz_{name.lower()}"
        columns.append(column)
        gain = np.sqrt(4 * BOLTZMANN * kelvin / ohms)
        added.append(f"G{column} {plus} {minus} {column} 0 {{{gain:.6e}/sqrt(rscale)}}")
    # filesource reads a line of about 500 characters at most, so the columns are spread over several files
    sigma = scale * np.sqrt(1 / (2 * SAMPLE_S))
    for part, start in enumerate(range(0, len(columns), FILE_COLUMNS)):
        group = columns[start:start + FILE_COLUMNS]
        ports = " ".join(f"{column} 0" for column in group)
        added += [f"Anoise{part} %vd([{ports}]) noise_samples{part}",
                  f".model noise_samples{part} filesource (file=\"{samples}_{part}.txt\" "
                  f"amploffset=[{' '.join(['0'] * len(group))}] amplscale=[{' '.join([f'{sigma:.6e}'] * len(group))}] "
                  "timerelative=false amplstep=false)"]
    return "\n".join(lines + added + [end]), columns


def write_samples(stem, columns, stop, seed):
    """Unit normal samples every SAMPLE_S for every column, drawn from one seeded generator and written
    FILE_COLUMNS to a file."""
    generator = np.random.default_rng(seed)
    count = int(np.ceil(stop / SAMPLE_S)) + 2
    parts = range(0, columns, FILE_COLUMNS)
    files = [open(f"{stem}_{part}.txt", "w") for part in range(len(parts))]
    try:
        for start in range(0, count, 20000):
            rows = np.arange(start, min(start + 20000, count))
            values = generator.standard_normal((rows.size, columns))
            for file, first in zip(files, parts):
                group = values[:, first:first + FILE_COLUMNS]
                np.savetxt(file, np.column_stack([rows * SAMPLE_S, group]), fmt=["%.6e"] + ["%.3f"] * group.shape[1])
    finally:
        for file in files:
            file.close()


def transient_deck(coarse, fine, stop, max_step, subcircuit):
    header = ng.header()
    netlist = ng.netlist(["dco"])
    vdd = ng.header_value("vdd", header)
    pins = dco_noise.ports(netlist, "dco")
    lines = ["* dco with device noise", header, netlist, subcircuit,
             f"Vdco dco_source 0 {vdd}", "Rdco dco_source vdd_dco {0.5*rscale}", "Cdco vdd_dco 0 {100p*cscale}",
             f"Ven en_source 0 pwl(0 0 300p 0 320p {vdd})", "Ren en_source en {1k*rscale}"]
    lines += dco_noise._codes(pins, coarse, fine, vdd)
    mapping = {pin: pin for pin in pins}
    mapping["vss"] = "0"
    lines.append("Xdco " + " ".join(mapping[pin] for pin in pins) + " dco_noisy")
    lines.append(f"Cload ck 0 {{{LOAD_FF}f*cscale}}")
    from measure.dco_cells import cell_nets
    nets = [f"v(xdco.{net})={vdd / 2:.4f}" for net in cell_nets(netlist)]
    lines += [".ic " + " ".join(nets[start:start + 8]) for start in range(0, len(nets), 8)]
    lines += [".option method=trap", ".control", "save v(ck) i(vdco)",
              f"tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e} uic",
              "wrdata edges.txt v(ck) i(vdco)", "echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines), vdd


def accumulated_variance(edges, lags, period=None):
    """Mean square of the k-cycle period sum less k periods, against k, over every start edge. The period is
    best taken from a longer record than the edges given, because a period fitted to the same edges takes
    part of the walk out, by about k/N of it at lag k over N cycles."""
    edges = np.asarray(edges, dtype=float)
    lags = np.asarray(lags, dtype=int)
    if edges.ndim != 1 or edges.size < 2 * lags.max() + 2:
        raise ValueError(f"{edges.size} edges are too few for lags up to {lags.max()}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    if period is None:
        period = (edges[-1] - edges[0]) / (edges.size - 1)
    deviation = edges - edges[0] - period * np.arange(edges.size)
    return period, np.array([np.mean((deviation[k:] - deviation[:-k]) ** 2) for k in lags])


def slope(lags, variance):
    """Slope and intercept of a straight line fitted to the accumulated variance: the slope is the walk's
    growth per cycle, the intercept twice the white jitter of one edge."""
    lags = np.asarray(lags, dtype=float)
    rate, intercept = np.polyfit(lags, np.asarray(variance, dtype=float), 1)
    return float(rate), float(intercept)


def thermal_coefficient(rate, period):
    """A_th from the growth of the k-cycle variance per cycle. A white one-sided S_x = A_th / (2 pi f)^2 is a
    walk whose variance grows by A_th / 2 each second, so rate = A_th * period / 2."""
    return 2 * rate / period
