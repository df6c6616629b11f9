import math

import numpy as np

from measure import ngspice as ng
from measure.edges import crossings
from benches.tdc import REARM_LAP
from benches.loopdeck import REFERENCE_EDGE, tdc_instance

# offsets in steps: half steps near zero, where the bins are widest, and whole steps out to five above and
# three below, about as far as a 20 ps step and its undershoot reach, with signs interleaved so that no run
# of one sign precedes a reading
OFFSETS = (0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0, 0.0, 3.0, -3.0, 4.0, 5.0)
DIVIDER_EDGE = 20e-12
CK_EDGE = 7e-12
FIRST_EDGE = 0.7e-9
# the reference stays high over the release, the conversion and two laps of margin, and low over the tdc's
# own re-arm, which takes about 240 ps at tt and grows with the lap as the tdc bench scales it
RELEASE_LAPS = 1.5
MARGIN_LAPS = 2.0
REARM = 0.25e-9
REARM_MARGIN = 100e-12
# the skew run loads ref and q1 as the tdc's inputs do, near enough to centre the offsets
INPUT_LOAD = 2e-15
OUTPUTS = [f"l{bit}" for bit in range(7)] + ["sign", "done"]


def schedule(offsets, step_s, lap, dco_hz):
    """Nominal q1 edges on the ck grid and the reference high time of each cycle. A cycle lasts a whole
    number of DCO periods and leaves room for its own late reference edge and the next one's early edge."""
    period = 1 / dco_hz
    low = REARM * (lap / REARM_LAP) ** 1.5 + REARM_MARGIN
    widest = max(abs(offset) for offset in offsets)
    edges, highs, moment = [], [], FIRST_EDGE
    for offset in offsets:
        high = (RELEASE_LAPS + abs(offset) + MARGIN_LAPS) * lap
        edges.append(moment)
        highs.append(high)
        moment += math.ceil((high + low + (abs(offset) + widest) * step_s) * dco_hz) * period
    return edges, highs, moment


def pwl(points, supply_v):
    return " ".join(f"{moment:.6e} {level * supply_v:.4f}" for moment, level in points)


def sources(offsets, step_s, lap, dco_hz, supply_v, skew):
    """PWL of the reference source and of the divider output. The divider rises half a DCO period before
    the ck edge that takes it, as in the settling run, and falls about when the reference does, and each
    reference edge comes `offset` steps before its q1 edge, less the skew of the two paths."""
    period = 1 / dco_hz
    edges, highs, stop = schedule(offsets, step_s, lap, dco_hz)
    reference = [(0.0, 1.0), (0.2e-9 - REFERENCE_EDGE / 2, 1.0), (0.2e-9 + REFERENCE_EDGE / 2, 0.0)]
    divider = [(0.0, 0.0)]
    for edge, high, offset in zip(edges, highs, offsets):
        rise = edge - offset * step_s + skew
        reference += [(rise - REFERENCE_EDGE / 2, 0.0), (rise + REFERENCE_EDGE / 2, 1.0),
                      (rise + high - REFERENCE_EDGE / 2, 1.0), (rise + high + REFERENCE_EDGE / 2, 0.0)]
        start = edge - period / 2
        width = max(round(high * dco_hz), 2) * period
        divider += [(start - DIVIDER_EDGE / 2, 0.0), (start + DIVIDER_EDGE / 2, 1.0),
                    (start + width - DIVIDER_EDGE / 2, 1.0), (start + width + DIVIDER_EDGE / 2, 0.0)]
    return pwl(reference, supply_v), pwl(divider, supply_v), edges, stop


def deck(offsets, step_s, lap, dco_hz, supply_v, max_step, skew, netlist, tdc=True):
    """REFBUF, RETIME and the TDC as the loop deck connects them, ck the settling run's behavioural edge
    from an ideal source. Without the TDC, its inputs carry INPUT_LOAD instead."""
    reference, divider, edges, stop = sources(offsets, step_s, lap, dco_hz, supply_v, skew)
    ck_sharpness = 1.386 / (2 * np.pi * CK_EDGE * dco_hz)
    names = ["ref", "q1"] + (OUTPUTS if tdc else [])
    if tdc:
        inputs = "\n".join(["Rcal cal 0 {1k*rscale}", "Rclr clr 0 {1k*rscale}", "Rfirst first 0 {1k*rscale}",
                            "Rt0 t0 0 {1k*rscale}", "Rt1 t1 0 {1k*rscale}", "Vt2 t2_source 0 {vdd}",
                            "Rt2 t2_source t2 {1k*rscale}", tdc_instance(netlist)])
    else:
        inputs = f"Cref ref 0 {{{INPUT_LOAD:.3e}*cscale}}\nCq1 q1 0 {{{INPUT_LOAD:.3e}*cscale}}"
    text = "\n".join([
        "* tdc transfer with the loop's reference buffer and retiming flops", ng.header(), netlist, f"""
.option method=trap
.options klu
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd {{0.5*rscale}}
Cvdd vdd 0 {{100p*cscale}}

Bck ck 0 V = vdd*0.5*(1 + tanh({ck_sharpness:.6g}*sin(6.283185307*{dco_hz:.9e}*(time - {FIRST_EDGE:.6e}))))
Vdiv div 0 PWL({divider})
xretime ck div q1 q2 vdd 0 retime

Vref ref_source 0 PWL({reference})
Rref ref_source ref_in {{50*rscale}}
xrefbuf ref_in ref vdd 0 refbuf
{inputs}
.ic v(vdd)={supply_v:.6g}
.control
tran 0.5p {stop:.6e} 0 {max_step:.3e} uic
wrdata transfer.txt {" ".join(f"v({name})" for name in names)}
echo deck finished
.endc
.end
"""])
    return text, edges, names


def simulate(folder, name, offsets, step_s, lap, dco_hz, supply_v, max_step, skew, tdc=True):
    """Measured error (q1 less ref at half the supply) of each cycle and, with the TDC, its signed code,
    read just before the next reference edge. The first cycle is left out, because the TDC takes it from
    its power-up state."""
    netlist = ng.netlist(["refbuf", "retime", "tdc"] if tdc else ["refbuf", "retime"])
    text, edges, names = deck(offsets, step_s, lap, dco_hz, supply_v, max_step, skew, netlist, tdc)
    ng.run(text, folder, name)
    table = ng.read_table(folder / "transfer.txt", [f"v({name})" for name in names])
    half = ng.vdd() / 2
    time = table["time"]
    ref = crossings(time, table["v(ref)"], half)
    q1 = crossings(time, table["v(q1)"], half)
    errors, codes = [], []
    for index, edge in enumerate(edges):
        nearest_q1 = q1[np.argmin(np.abs(q1 - edge))] if q1.size else np.inf
        nearest_ref = ref[np.argmin(np.abs(ref - nearest_q1))] if ref.size else np.inf
        if abs(nearest_q1 - edge) > 100e-12 or abs(nearest_ref - nearest_q1) > 100e-12:
            raise ng.SimulationError(f"{name}: no q1 or reference edge near cycle {index}")
        errors.append(nearest_q1 - nearest_ref)
        if not tdc:
            continue
        following = ref[ref > nearest_ref + 0.2e-9]
        read = (following[0] if following.size else time[-1]) - 30e-12
        point = min(np.searchsorted(time, read), time.size - 1)
        bits = [int(table[f"v({output})"][point] > half) for output in OUTPUTS]
        if not bits[8]:
            raise ng.SimulationError(f"{name}: the conversion of {errors[-1] * 1e12:.2f} ps did not finish")
        laps = sum(bit << position for position, bit in enumerate(bits[:7]))
        codes.append(laps if bits[7] else -laps)
    return np.array(errors[1:]), np.array(codes[1:])


def measure(folder, step_s, lap, dco_hz, supply_v, max_step):
    """The TDC's transfer near zero as the loop feeds it, and its offset, the error midway between the
    largest that reads negative and the smallest that reads positive. A run of REFBUF and RETIME alone
    first finds the skew of the two paths, so that the offsets land about zero."""
    errors, _ = simulate(folder, "skew", (0.0, 0.0), step_s, lap, dco_hz, supply_v, max_step, 0.0, tdc=False)
    skew = float(errors[-1])
    errors, codes = simulate(folder, "transfer", (0.0,) + OFFSETS, step_s, lap, dco_hz, supply_v, max_step, skew)
    order = np.argsort(errors)
    errors, codes = errors[order], codes[order]
    negative, positive = errors[codes < 0], errors[codes > 0]
    if not negative.size or not positive.size:
        raise ng.SimulationError("the transfer run read codes of one sign only")
    if negative.max() > positive.min():
        raise ng.SimulationError("the transfer run read a negative code above a positive one")
    return dict(errors=errors, codes=codes, offset=(negative.max() + positive.min()) / 2, skew=skew)
