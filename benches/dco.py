import re
import sys

import numpy as np

from measure import ngspice as ng

STANDIN_FF = 5.0
LOAD_CELLS = ("div", "retime", "fcnt", "outbuf")
DIVIDE = 24
TARGET = 6.0e9
START_PS = 300
SETTLE = 0.8e-9
STOP = 1.6e-9

# A transition's capacitance step depends only on the bits it toggles, and df/dC grows with
# frequency, so while overlaps are positive the least one of every carry depth is in its lowest
# band. Only those bands are run.
OVERLAP_BANDS = (0, 1, 3, 7, 15, 31)


def _supply(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if not match:
        raise ng.SimulationError("the corner header sets no vdd")
    return float(match.group(1))


def _netlist(with_loads):
    cells = ["dco"]
    if with_loads:
        cells += [cell for cell in LOAD_CELLS if (ng.CIRCUITS / f"{cell}.sp").exists()]
    return ng.netlist(cells)


def _loads(netlist, vdd, with_loads):
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I)}
    if not with_loads or not all(cell in defined for cell in LOAD_CELLS):
        return [f"Cstandin ck 0 {{{STANDIN_FF}f*cscale}}"]

    lines = [
        "Vvdd vdd_source 0 {vdd}",
        "Rvdd vdd_source vdd {0.5*rscale}",
        "Cvdd vdd 0 {100p*cscale}",
        "Vfcnt_en fcnt_en 0 0",
        "Vfcnt_clr fcnt_clr 0 0",
    ]
    for k in range(5):
        level = vdd if (DIVIDE >> k) & 1 else 0
        lines += [f"Vn{k} n{k}_source 0 {level}", f"Rn{k} n{k}_source n{k} {{1k*rscale}}"]
    counts = " ".join(f"count{k}" for k in range(11))
    lines += [
        "Xdiv ck n0 n1 n2 n3 n4 div vdd 0 div",
        "Xretime ck div q1 q2 vdd 0 retime",
        f"Xfcnt ck fcnt_en fcnt_clr {counts} vdd 0 fcnt",
        "Xoutbuf ck out vdd 0 outbuf",
        "Nnext_p next out vdd vdd pmos_rvt l=20n nfin=16",
        "Nnext_n next out 0 0 nmos_rvt l=20n nfin=16",
        "Cnext next 0 {20f*cscale}",
    ]
    return lines


def _deck(codes, max_step, with_loads):
    header = ng.header()
    vdd = _supply(header)
    netlist = _netlist(with_loads)
    coarse = " ".join(f"c{k}" for k in range(6))
    fine = " ".join(f"f{k}" for k in range(8))

    lines = [header, netlist]
    lines += [
        "Vdco dco_source 0 {vdd}",
        "Rdco dco_source vdd_dco {0.5*rscale}",
        "Cdco vdd_dco 0 {100p*cscale}",
        f"Ven en_source 0 pwl(0 0 {START_PS}p 0 {START_PS + 20}p {vdd})",
        "Ren en_source en {1k*rscale}",
    ]
    for k in range(6):
        lines += [f"Vc{k} c{k}_source 0 0", f"Rc{k} c{k}_source c{k} {{1k*rscale}}"]
    for k in range(8):
        lines += [f"Vf{k} f{k}_source 0 0", f"Rf{k} f{k}_source f{k} {{1k*rscale}}"]
    lines.append(f"Xdco en {coarse} {fine} ck vdd_dco 0 dco")
    lines += _loads(netlist, vdd, with_loads)
    lines += [".option method=trap", ".control"]

    # Every run starts from 0 V with uic, because the divider's dynamic nodes and the varactors
    # leave the operating point singular. The ring is at rest well before en rises.
    half = vdd / 2
    for index, (coarse_code, fine_code) in enumerate(codes):
        for k in range(6):
            lines.append(f"alter vc{k} dc={vdd if (coarse_code >> k) & 1 else 0}")
        for k in range(8):
            lines.append(f"alter vf{k} dc={vdd if (fine_code >> k) & 1 else 0}")
        lines += [
            f"tran {max_step} {STOP} uic",
            f"meas tran first when v(ck)={half} rise=1 from={SETTLE}",
            f"meas tran second when v(ck)={half} rise=2 from={SETTLE}",
            f"let edges = floor(({STOP} - first)/(second - first) - 0.2) + 1",
            f"meas tran last when v(ck)={half} rise=$&edges from={SETTLE}",
            "meas tran current avg i(vdco) from=$&first to=$&last",
            f"echo point {index} $&first $&last $&edges $&current",
            "destroy all",
        ]
    lines += ["echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines), vdd


def simulate(codes, folder, max_step=0.5e-12, with_loads=True):
    """Frequency in Hz and vdd_dco power in W for each (coarse, fine) pair, all in one deck."""
    deck, vdd = _deck(codes, max_step, with_loads)
    text = ng.run(deck, folder, "dco")
    points = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+) (\S+)", text, re.M):
        first, last, edges, current = (float(value) for value in match.groups()[1:])
        if edges < 3 or last <= first:
            raise ng.SimulationError(f"point {match.group(1)} has too few edges")
        points[int(match.group(1))] = ((edges - 1) / (last - first), -current * vdd)
    if len(points) != len(codes):
        raise ng.SimulationError(f"{len(points)} of {len(codes)} points measured in {folder}")
    return [points[index] for index in range(len(codes))]


def frequency(codes, folder, max_step=0.5e-12, with_loads=True):
    return [hertz for hertz, _ in simulate(codes, folder, max_step, with_loads)]


class Points:
    """Runs each code once per load setting and keeps the result."""

    def __init__(self, folder, max_step=0.5e-12):
        self.folder = folder
        self.max_step = max_step
        self.results = {}

    def __call__(self, codes, with_loads=True):
        missing = [code for code in codes if (code, with_loads) not in self.results]
        if missing:
            for code, point in zip(missing, simulate(missing, self.folder, self.max_step, with_loads)):
                self.results[code, with_loads] = point
        return [self.results[code, with_loads][0] for code in codes]

    def power(self, code, with_loads=True):
        return self.results[code, with_loads][1]


def nearest_band(points, target, search_loads):
    """Band whose mid-scale frequency is nearest the target, starting from a guess with the period
    linear in the code."""
    fmin, fmax = points([(0, 0), (63, 255)])
    guess = (1 / fmin - 1 / target) / (1 / fmin - 1 / fmax) * 63
    band = min(max(round(guess), 1), 62)
    while True:
        neighbours = [(band - 1, 128), (band, 128), (band + 1, 128)]
        values = points(neighbours, search_loads)
        nearest = min(zip((abs(value - target) for value in values), neighbours))[1][0]
        if nearest == band or not 1 <= nearest <= 62:
            return band
        band = nearest


def preset(target, folder, max_step=0.5e-12, with_loads=True):
    """Codes nearest the target, with the frequency they give, K_f in Hz per LSB and the coarse
    step in Hz, all at the caller's step and loads."""
    points = Points(folder, max_step)
    band = nearest_band(points, target, with_loads)
    below, middle, above, low, high = points([(band - 1, 128), (band, 128), (band + 1, 128),
                                             (band, 32), (band, 224)], with_loads)
    kf = (high - low) / 192
    fine = min(max(round(128 + (target - middle) / kf), 0), 255)
    reached, = points([(band, fine)], with_loads)
    return band, fine, reached, kf, (above - below) / 2


def main():
    points = Points(ng.workdir("dco"))

    # The ck load moves the ring by well under a fine step, so the band is found with the stand-in.
    band = nearest_band(points, TARGET, search_loads=False)
    fmin, fmax = points([(0, 0), (63, 255)])

    below, _, above, low, high = points([(band - 1, 128), (band, 128), (band + 1, 128),
                                        (band, 32), (band, 224)])
    kf = (high - low) / 192
    step = (above - below) / 2 / kf

    # The ck load shifts both ends of a transition alike, so overlaps are taken with the stand-in.
    overlaps = []
    for coarse in OVERLAP_BANDS:
        top, bottom = points([(coarse, 255), (coarse + 1, 0)], with_loads=False)
        overlaps.append(top - bottom)

    # Ring power moves by about 1% over the whole range, so the mid-scale point of the band
    # nearest 6 GHz stands for 6 GHz.
    power = points.power((band, 128))

    ng.report(fmin_ghz=fmin / 1e9, fmax_ghz=fmax / 1e9, overlap_min_mhz=min(overlaps) / 1e6,
              kf_mhz=kf / 1e6, coarse_step_lsb=step, power_mw=power * 1e3)
    if len(sys.argv) > 2 and sys.argv[1] == "--plot":
        plot(points, band, sys.argv[2])


def plot(points, band, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bands = sorted({*OVERLAP_BANDS, *(coarse + 1 for coarse in OVERLAP_BANDS), 0, 63})
    lowest = points([(coarse, 0) for coarse in bands], with_loads=False)
    highest = points([(coarse, 255) for coarse in bands], with_loads=False)
    fines = [0, 32, 128, 224, 255]
    tuned = points([(band, fine) for fine in fines], with_loads=False)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    left.vlines(bands, np.array(lowest) / 1e9, np.array(highest) / 1e9, color="C0", linewidth=3)
    left.set_xlabel("coarse code")
    left.set_ylabel("frequency (GHz), fine 0 to 255")
    left.axhspan(5.0, 7.5, color="0.92")
    right.plot(fines, np.array(tuned) / 1e9, "o-")
    right.set_xlabel(f"fine code, band {band}")
    right.set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
