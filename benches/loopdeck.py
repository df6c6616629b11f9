import re
from dataclasses import dataclass, field

import numpy as np

from benches.dco import cell_nets
from circuits import junctions

REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 50e-12
RESET_PERIOD = 1e-9
DCO_START = 0.3e-9
DCO_SETTLE = 0.5e-9
PERIODS_MEASURED = 16
LEAD_PERIOD = 1.5e-9
FINE_BITS = 8
CTRL_COARSE_BITS = 7
CTRL_INPUTS = ["ref", "rst_n"] + [f"l{bit}" for bit in range(7)] + ["sign", "done"] + [f"cnt{bit}" for bit in range(11)]
CTRL_CONTROLS = (["dco_en"] + [f"c{bit}" for bit in range(CTRL_COARSE_BITS)] + [f"f{bit}" for bit in range(FINE_BITS)]
                 + [f"n{bit}" for bit in range(5)] + ["cal", "clr", "t0", "t1", "t2", "fcnt_en", "fcnt_clr", "cal_fail", "lock",
                    "first"])
CTRL_ERROR = [f"e{bit}" for bit in range(9)]
# every tdc port by name, `first` (first-catch calibration) driven by the logic's tdc_first
TDC_CONNECTIONS = dict(a="ref", b="q1", cal_a="q1", cal_b="q2", cal="cal", first="first", clr="clr",
                       t0="t0", t1="t1", t2="t2", sign="sign", done="done", vdd="vdd", vss="0",
                       **{f"l{bit}": f"l{bit}" for bit in range(7)})


def dco_coarse_bits(netlist):
    """Width of the DCO's coarse code, from the ports of its subcircuit."""
    match = re.search(r"^\s*\.subckt\s+dco\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise ValueError("the netlist holds no dco subcircuit")
    bits = len(re.findall(r"\bc\d+\b", match.group(1), re.I))
    if bits == 0:
        raise ValueError("the dco subcircuit has no coarse code port")
    return bits


def tdc_instance(netlist):
    """The tdc instance, its ports connected by name from the subcircuit in the netlist."""
    match = re.search(r"^\s*\.subckt\s+tdc\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise ValueError("the netlist holds no tdc subcircuit")
    ports = [port for port in match.group(1).split() if "=" not in port]
    unknown = [port for port in ports if port.lower() not in TDC_CONNECTIONS]
    if unknown:
        raise ValueError(f"the tdc has ports the loop does not drive: {', '.join(unknown)}")
    return "xtdc " + " ".join(TDC_CONNECTIONS[port.lower()] for port in ports) + " tdc"


@dataclass
class Setup:
    """One closed-loop deck: the codes the logic starts from and how its reference is placed."""
    n: int
    coarse: int
    fine: int
    dco: str = "transistors"
    frequency: str = ""
    dco_hz: float = 6e9
    first_edge: float = 0.1e-9
    enable_edge: int = 2
    tracking_edge: int = 5
    cycles: int = 56
    error: float = 20e-12
    max_step: float = 2e-12
    reset_release: float = 0.05e-9
    supply_start: dict = field(default_factory=dict)
    cell_bias: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)

    def edge(self, index):
        """Nominal time of a reference edge. Edges up to t-2 come every nanosecond, because only the
        logic's reset synchroniser and sequencer count them and the conversions they start are never
        used."""
        fast = min(index, self.tracking_edge - 2)
        return self.first_edge + fast * RESET_PERIOD + (index - fast) * REFERENCE_PERIOD

    def early_reference(self, vdd):
        """PWL of the edges before the placed train: rising edges 0 to t-2, each high half its period."""
        points = [(0.0, 0.0)]
        for index in range(self.tracking_edge - 1):
            rise = self.edge(index)
            points += [(rise - REFERENCE_EDGE / 2, 0.0), (rise + REFERENCE_EDGE / 2, vdd),
                       (rise + RESET_PERIOD / 2 - REFERENCE_EDGE / 2, vdd),
                       (rise + RESET_PERIOD / 2 + REFERENCE_EDGE / 2, 0.0)]
        return " ".join(f"{moment:.6e} {level:.4g}" for moment, level in points)

    def pause(self):
        """The placement pause: after the fall of edge t-2, and late enough for the DCO period to be
        measured over PERIODS_MEASURED periods once it has run DCO_SETTLE at the preset codes, which the
        logic sets on the edge that enables the DCO."""
        fall = self.edge(self.tracking_edge - 2) + RESET_PERIOD / 2 + 0.05e-9
        preset = max(DCO_START, self.edge(self.enable_edge))
        return max(fall, preset + DCO_SETTLE + (PERIODS_MEASURED + 1.5) / self.dco_hz)


def next_stage():
    """The next stage on the output buffer: a 16-fin inverter and 20 fF of wire."""
    return "\n".join([junctions.line("Nload_p", "load", "out", "vdd", "vdd", "pmos_rvt", 16),
                      junctions.line("Nload_n", "load", "out", "0", "0", "nmos_rvt", 16),
                      "Cload out 0 {20f*cscale}", ""])


def _pulse(start_mid, amplitude):
    width = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    values = [0, amplitude, start_mid - REFERENCE_EDGE / 2, REFERENCE_EDGE, REFERENCE_EDGE, width, REFERENCE_PERIOD]
    return " ".join(f"{value:.6g}" for value in values)


def behavioural_dco(setup, coarse_bits):
    """Phase integrator for the DCO and the divider: the phase node counts DCO cycles, and the divider
    output rises half a DCO cycle before the ck edge that the transistor retiming flops take, so q1 and
    q2 reach the TDC with the edges they have in the whole deck. The counter's copy of ck is gated by its
    window, because only the counter looks at it and each of its edges is an event in the logic."""
    fine = "+".join(f"{2 ** bit}*v(f{bit})" for bit in range(FINE_BITS))
    coarse = "+".join(f"{2 ** bit}*v(c{bit})" for bit in range(coarse_bits))
    sharpness = 1.386 / (2 * np.pi * 15e-12 * setup.dco_hz / setup.n)
    # ck takes 7 ps from 20 to 80%, as the transistor DCO's does; the retiming flops on a sharper ck stopped
    # the ff_cold settling run at 1.5 ps with "timestep too small"
    ck_sharpness = 1.386 / (2 * np.pi * 7e-12 * setup.dco_hz)
    return f"""
* behavioural dco and divider, fitted to this corner's dco runs, with the transistor retiming flops
Bfine fine_value 0 V = ({fine})/vdd
Bcoarse coarse_value 0 V = ({coarse})/vdd
Bfrequency frequency 0 V = {setup.frequency}
Bphase 0 phase I = {{cscale}}*1e9*v(frequency)*(v(dco_run) > vdd/2 ? 1 : 0)
Cphase phase 0 {{1*cscale}}
Bck ck 0 V = vdd*0.5*(1 + tanh({ck_sharpness:.6g}*sin(6.283185307*v(phase))))
Bcount_ck count_ck 0 V = v(ck)*(v(fcnt_en) > vdd/2 ? 1 : 0)
Bdiv div 0 V = vdd*0.5*(1 + tanh({sharpness:.6g}*sin(6.283185307*(v(phase) - 0.5)/{setup.n})))
xretime ck div q1 q2 vdd 0 retime
"""


def frequency_expression(polynomials, coarse_codes):
    """GHz as a function of the code nodes: one polynomial in fine/256 for each coarse code, chosen by the
    nearest coarse value."""
    terms = []
    for code in coarse_codes:
        coefficients = polynomials[code]
        x = "(v(fine_value)/256)"
        polynomial = "+".join(f"{value / 1e9:.12g}*pow({x},{power})" if power else f"{value / 1e9:.12g}"
                              for power, value in enumerate(coefficients))
        terms.append((code, polynomial))
    expression = terms[-1][1]
    for code, polynomial in reversed(terms[:-1]):
        expression = f"(v(coarse_value) < {code + 0.5} ? ({polynomial}) : ({expression}))"
    return expression


def control(setup, vdd, measured_period):
    """Control block. The run pauses just after the fall of reference edge t-2, places edge t-1 and the
    regular train from edge t, which comes `error` before a predicted divider edge, and pauses for good once
    the logic flags the judged window complete, or at `cycles` cycles if it never does. Edge t-1 comes
    LEAD_PERIOD before edge t and is high for half a nanosecond, because the TDC re-arms on the fall before
    the edge it measures and would otherwise take a divider edge that falls in a long gap. The DCO period
    is measured from ck over its last periods when the DCO is transistors, and taken from the behavioural
    model otherwise."""
    half = vdd / 2
    check = setup.pause()
    earliest = check + 0.25e-9 + LEAD_PERIOD
    stop = earliest + 3e-9 + (setup.cycles + 1) * REFERENCE_PERIOD
    nominal = 1 / setup.dco_hz
    before = setup.edge(setup.tracking_edge - 2)
    lines = [
        "save " + " ".join(setup.rows + ["a_finished"]),
        f"stop when time > {check:.6e}",
        f"tran 0.5p {stop:.6e} 0 {setup.max_step:.3e} uic",
        f"meas tran q1_last when v(q1)={half} rise=LAST",
        f"meas tran ref_last when v(ref)={half} rise=LAST",
    ]
    if measured_period:
        lines += [
            f"meas tran ck_last when v(ck)={half} rise=LAST",
            f"let ck_from = ck_last - {(PERIODS_MEASURED + 0.5) * nominal:.6e}",
            f"meas tran ck_first when v(ck)={half} rise=1 from=$&ck_from",
            f"let cycles = floor((ck_last - ck_first)/{nominal:.6e} + 0.5)",
            "let dco_period = (ck_last - ck_first)/cycles",
        ]
    else:
        lines.append(f"let dco_period = {nominal:.9e}")
    lines += [
        f"let buffer_delay = ref_last - {before:.6e}",
        f"let divider_period = {setup.n}*dco_period",
        f"let lowest = {earliest:.6e} + buffer_delay + {setup.error:.6e}",
        "let ahead = ceil((lowest - q1_last)/divider_period)",
        "let predicted = q1_last + ahead*divider_period",
        f"let train = predicted - {setup.error:.6e} - buffer_delay - {REFERENCE_EDGE / 2:.6e}",
        f"let start = train - {LEAD_PERIOD:.6e}",
        f"let finish = predicted + {(setup.cycles + 1) * REFERENCE_PERIOD:.6e}",
        "echo placement $&q1_last $&ref_last $&dco_period $&predicted $&start",
        f"alter @vrefc[pulse] = [ 0 {vdd:.6g} $&start {REFERENCE_EDGE:.6g} {REFERENCE_EDGE:.6g} "
        f"{RESET_PERIOD / 2 - REFERENCE_EDGE:.6g} 1 ]",
        f"alter @vrefb[pulse] = [ 0 {vdd:.6g} $&train {REFERENCE_EDGE:.6g} {REFERENCE_EDGE:.6g} "
        f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.6g} {REFERENCE_PERIOD:.6g} ]",
        "delete all",
        f"stop when v(a_finished) > {half}",
        "stop when time > $&finish",
        "resume",
        "wrdata rows.txt " + " ".join(setup.rows),
        "echo deck finished",
    ]
    return lines


def deck(setup, header, netlist, vdd, image):
    coarse_bits = dco_coarse_bits(netlist)
    n_bits = " ".join(f"n{bit}" for bit in range(5))
    codes = " ".join([f"c{bit}" for bit in range(coarse_bits)] + [f"f{bit}" for bit in range(FINE_BITS)])
    count = " ".join(f"cnt{bit}" for bit in range(11))
    transistors = setup.dco == "transistors"
    regular = setup.tracking_edge

    lines = [f"* closed loop, dco and divider {setup.dco}", header, netlist, f"""
.option method=trap
.options klu

* supplies
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd {{0.5*rscale}}
Cvdd vdd 0 {{100p*cscale}}
Vdco vdd_dco_source 0 {{vdd}}
Rdco vdd_dco_source vdd_dco {{0.5*rscale}}
Cdco vdd_dco 0 {{100p*cscale}}

* the dco runs from the start, whatever the logic's enable
Vrun run_source 0 PWL(0 0 {DCO_START:.4e} 0 {DCO_START + 20e-12:.4e} {{vdd}})
Rrun run_source dco_run {{1k*rscale}}

* reference through 50 ohm: regular edges, then edges placed by the control block
Vrefa ref_source ref_lead PWL({setup.early_reference(vdd)})
Vrefc ref_lead ref_late PULSE({_pulse(setup.edge(regular - 1), 0)})
Vrefb ref_late 0 PULSE({_pulse(setup.edge(regular), 0)})
Rref ref_source ref_in {{50*rscale}}
xrefbuf ref_in ref vdd 0 refbuf

* reset: a low pulse after power-up, so the logic sees a falling edge
Vreset rst_source 0 PWL(0 0 5p {{vdd}} 15p {{vdd}} 20p 0 {setup.reset_release:.4e} 0 {setup.reset_release + 10e-12:.4e} {{vdd}})
Rreset rst_source rst_n {{1k*rscale}}
"""]
    # both supplies start at their loaded voltage, or they sag through the 50 ns of the decoupling
    supply = setup.supply_start
    start = [f"v(vdd)={supply.get('vdd', vdd):.6g}", f"v(vdd_dco)={supply.get('vdd_dco', vdd):.6g}"]
    if transistors:
        # the coarse cell nets start where the running ring holds them, measured in the bench's own dco
        # run, or the frequency drifts while the megohm dividers charge them
        start += [f"v(xdco.{node})={setup.cell_bias.get(node, supply.get('vdd_dco', vdd) / 2):.6g}"
                  for node in cell_nets(netlist)]
        lines.append(f"""* oscillator, divider, retiming, counter and output with its next stage
xdco dco_run {codes} ck vdd_dco 0 dco
xdiv ck {n_bits} div vdd 0 div
xretime ck div q1 q2 vdd 0 retime
xfcnt ck fcnt_en fcnt_clr {count} vdd 0 fcnt
xoutbuf ck out vdd 0 outbuf
{next_stage()}""")
    else:
        lines.append(behavioural_dco(setup, coarse_bits))
    lines.append(".ic " + " ".join(start))
    lines.append(tdc_instance(netlist))

    # ngspice lists each port of the Icarus module from its most significant bit, port by port
    inputs = ["q1", "ck"] + CTRL_INPUTS[::-1] if transistors else ["q1", "count_ck"] + CTRL_INPUTS[:11][::-1]
    outputs = CTRL_CONTROLS[::-1] + CTRL_ERROR[::-1] + ["finished"]
    lines.append(f"""
* control logic in d_cosim
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=20e-12 t_fall=20e-12)
.model ctrl_model d_cosim simulation="ivlng" sim_args=["{image}"]
Actrl_in [{" ".join(inputs)}] [{" ".join(f"d_in{index}" for index in range(len(inputs)))}] to_logic
Actrl [{" ".join(f"d_in{index}" for index in range(len(inputs)))}] [{" ".join(f"d_out{index}" for index in range(len(outputs)))}] ctrl_model
Actrl_out [{" ".join(f"d_out{index}" for index in range(len(outputs)))}] [{" ".join("a_" + name for name in outputs)}] to_analog
""")
    for name in CTRL_CONTROLS + CTRL_ERROR:
        unused = name.startswith("e") or (name.startswith("c") and name[1:].isdigit() and int(name[1:]) >= coarse_bits)
        lines.append(f"R{name} a_{name} {'0' if unused else name} {{1k*rscale}}")
    lines += [".control"] + control(setup, vdd, transistors) + [".endc", ".end", ""]
    return "\n".join(lines)
