from dataclasses import dataclass, field

REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 50e-12
CTRL_INPUTS = ["ref", "rst_n"] + [f"l{bit}" for bit in range(7)] + ["sign", "done"] + [f"cnt{bit}" for bit in range(11)]
CTRL_OUTPUTS = (["dco_en"] + [f"c{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(8)] + [f"n{bit}" for bit in range(5)]
                + ["cal", "clr", "t0", "t1", "t2", "fcnt_en", "fcnt_clr", "cal_fail", "lock"] + [f"e{bit}" for bit in range(9)])


@dataclass
class Parts:
    dco: str = "transistors"
    divider: str = "transistors"
    tdc: str = "transistors"

    def label(self):
        return ", ".join(f"{name} {kind}" for name, kind in vars(self).items())

    def stand_in(self):
        """Whether the divider or the TDC is replaced by its stand-in in the logic's co-simulation."""
        return self.divider != "transistors" or self.tdc != "transistors"

    def logic_image(self):
        return "loop_stand_in.vvp" if self.stand_in() else "loop_ctrl.vvp"


@dataclass
class Setup:
    n: int
    coarse: int
    fine: int
    step_ps: float
    slow_ps: float
    kf_hz: float
    coarse_step_hz: float
    f_preset: float
    reference_edges: list = field(default_factory=list)
    reset_release: float = 0.3e-9
    stop: float = 200e-9
    max_step: float = 1.5e-12


def reference_source(edges, stop):
    """PWL of the 250 MHz reference through its 50 ohm source: rising edges at the given times."""
    points = [(0.0, 0.0)]
    half = REFERENCE_PERIOD / 2
    for edge in edges:
        points += [(edge - REFERENCE_EDGE / 2, 0.0), (edge + REFERENCE_EDGE / 2, 1.0),
                   (edge + half - REFERENCE_EDGE / 2, 1.0), (edge + half + REFERENCE_EDGE / 2, 0.0)]
    points = [point for point in points if point[0] < stop] + [(stop, points[-1][1] if points[-1][0] < stop else 0.0)]
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def behavioural_dco(setup):
    fine = "+".join(f"{2 ** bit}*v(f{bit})" for bit in range(8))
    coarse = "+".join(f"{2 ** bit}*v(c{bit})" for bit in range(6))
    return f"""
* dco stand-in: phase integrator fitted to the dco bench
Bfine fine_value 0 V = ({fine})/vdd
Bcoarse coarse_value 0 V = ({coarse})/vdd
Bfrequency frequency 0 V = {setup.f_preset / 1e9:.9g} + {setup.kf_hz / 1e9:.9g}*(v(fine_value)-{setup.fine}) + {setup.coarse_step_hz / 1e9:.9g}*(v(coarse_value)-{setup.coarse})
Bphase 0 phase I = {{cscale}}*1e9*v(frequency)*(v(dco_en) > vdd/2 ? 1 : 0)
Cphase phase 0 {{1*cscale}}
Bck ck 0 V = vdd*0.5*(1 + tanh(12*sin(6.283185307*v(phase))))
"""


def deck(setup, parts, header, netlist, rows):
    n_bits = " ".join(f"n{bit}" for bit in range(5))
    codes = " ".join([f"c{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(8)])
    laps = " ".join(f"l{bit}" for bit in range(7))
    count = " ".join(f"cnt{bit}" for bit in range(11))
    lines = [f"* closed loop, {parts.label()}", header, netlist, f"""
.option method=trap
.param vdd_ref={{vdd}}

* supplies
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd {{0.5*rscale}}
Cvdd vdd 0 {{100p*cscale}}
Vdco vdd_dco_source 0 {{vdd}}
Rdco vdd_dco_source vdd_dco {{0.5*rscale}}
Cdco vdd_dco 0 {{100p*cscale}}

* reference through 50 ohm
Vref ref_source 0 PWL({reference_source(setup.reference_edges, setup.stop)})
Rref ref_source ref_in {{50*rscale}}
xrefbuf ref_in ref vdd 0 refbuf
* reset: a low pulse after power-up, so the logic sees a falling edge
Vreset rst_source 0 PWL(0 0 20p {{vdd}} 100p {{vdd}} 120p 0 {setup.reset_release:.4e} 0 {setup.reset_release + 20e-12:.4e} {{vdd}})
Rreset rst_source rst_n {{1k*rscale}}
"""]
    if parts.dco == "transistors":
        lines.append(f"xdco dco_en {codes} ck vdd_dco 0 dco")
    else:
        lines.append(behavioural_dco(setup))
    if parts.divider == "transistors":
        lines.append(f"xdiv ck {n_bits} div vdd 0 div")
        lines.append("xretime ck div q1 q2 vdd 0 retime")
    if parts.tdc == "transistors":
        lines.append(f"xtdc ref q1 q1 q2 cal clr t0 t1 t2 {laps} sign done vdd 0 tdc")
    lines.append(f"""
* counter and output with its next stage
xfcnt ck fcnt_en fcnt_clr {count} vdd 0 fcnt
xoutbuf ck out vdd 0 outbuf
Nload_p load out vdd vdd pmos_rvt l=20n nfin=16
Nload_n load out 0 0 nmos_rvt l=20n nfin=16
Cload out 0 {{20f*cscale}}
""" if parts.dco == "transistors" else "")
    stand_in = parts.stand_in()
    # ngspice lists each port of the Icarus module from its most significant bit, port by port
    inputs = CTRL_INPUTS[::-1]
    outputs = CTRL_OUTPUTS[:29][::-1] + CTRL_OUTPUTS[29:][::-1]
    if stand_in:
        # the stand-in divider counts ck only when it replaces the transistors, to avoid an event every DCO edge
        clock = "ck" if parts.divider != "transistors" else "0"
        inputs += ([clock, "ref", "q1"] + n_bits.split())[::-1]
        outputs += (["s_q1"] + [f"s_l{bit}" for bit in range(7)] + ["s_sign", "s_done"])[::-1]
    lines.append(f"""
* control logic in d_cosim
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=20e-12 t_fall=20e-12)
.model ctrl_model d_cosim simulation="ivlng" sim_args=["{parts.logic_image()}"]
Actrl_in [{" ".join(inputs)}] [{" ".join(f"d_in{index}" for index in range(len(inputs)))}] to_logic
Actrl [{" ".join(f"d_in{index}" for index in range(len(inputs)))}] [{" ".join(f"d_out{index}" for index in range(len(outputs)))}] ctrl_model
Actrl_out [{" ".join(f"d_out{index}" for index in range(len(outputs)))}] [{" ".join("a_" + name for name in outputs)}] to_analog
""")
    driven = list(CTRL_OUTPUTS)
    if stand_in:
        if parts.divider != "transistors":
            lines.append("Rs_q1 a_s_q1 q1 {1k*rscale}\nCq1 q1 0 {1f*cscale}")
        else:
            lines.append("Rs_q1 a_s_q1 0 {1k*rscale}")
        tdc_names = [f"l{bit}" for bit in range(7)] + ["sign", "done"]
        for name in tdc_names:
            target = name if parts.tdc != "transistors" else "0"
            lines.append(f"Rs_{name} a_s_{name} {target} {{1k*rscale}}")
    lines += [f"R{name} a_{name} {name} {{1k*rscale}}" for name in driven]
    lines.append(f"""
.control
tran 0.5p {setup.stop:.6e} 0 {setup.max_step:.3e} uic
wrdata rows.txt {" ".join(rows)}
echo deck finished
.endc
.end
""")
    return "\n".join(lines)
