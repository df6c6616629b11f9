import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl" / "ctrl.sv"
NORM = ROOT / "rtl" / "ctrl_norm.sv"
PI = ROOT / "rtl" / "ctrl_pi.sv"

REFERENCE_HZ = 250e6
FRACTION_BITS = 24
SDM_FRACTION_BITS = 6


def parameters(path=CTRL):
    """Integer parameters of a SystemVerilog module header, by name."""
    text = Path(path).read_text()
    found = {}
    for name, value in re.findall(r"parameter\s+(?:logic\s*)?(?:\[[^\]]*\]\s*)?(\w+)\s*=\s*([^,\n)]+)", text):
        found[name] = _number(value)
    if not found:
        raise ValueError(f"no parameters in {path}")
    return found


def _number(text):
    text = text.strip().replace("_", "")
    match = re.fullmatch(r"(\d*)'([sS]?)([dDhHbBoO])([0-9a-fA-FxXzZ]+)", text)
    if match:
        base = {"d": 10, "h": 16, "b": 2, "o": 8}[match.group(3).lower()]
        return int(match.group(4), base)
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise ValueError(f"unreadable parameter value {text!r}")


def gains():
    """Proportional and integral register values and the acquisition gear length that CTRL starts with."""
    values = parameters()
    return values["INIT_GAIN_P"], values["INIT_GAIN_I"], values["INIT_ACQ"]


def acquisition_gear(path=PI):
    """Factors on kp and ki in the acquisition gear."""
    text = Path(path).read_text()
    factors = []
    for name in ("ACQ_P_FACTOR", "ACQ_I_FACTOR"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"no {name} in {path}")
        factors.append(int(match.group(1)))
    return tuple(factors)


def latency():
    """Reference cycles from the edges a conversion measured to the fine code that acts on it."""
    values = parameters()
    for name in ("LATENCY", "LOOP_LATENCY", "LATENCY_CYCLES"):
        if name in values:
            return values[name]
    # the TDC result is held from ref fall; a register on ref rise in front of the filter adds one
    # cycle to the code register that follows it
    registered = re.search(r"<=\s*tdc_laps\b", CTRL.read_text())
    return 2 if registered else 1


def filter_coefficients(n, s_laps, kf_hz, gain_p, gain_i):
    """kp and ki as CTRL computes them, in fine LSBs per half lap with 24 fraction bits.
    scale = f_ref/2 * n * 2^16 / (S * K_f[kHz]), kp = gain_p * scale / 16, ki = gain_i * scale / 256."""
    half_reference_khz = round(REFERENCE_HZ / 2e3)
    kf_khz = round(kf_hz / 1e3)
    denominator = int(s_laps) * kf_khz
    if denominator <= 0:
        raise ValueError("S and K_f must be positive")
    scale = (half_reference_khz * int(n) << 16) // denominator
    scale = min(scale, (1 << 21) - 1)
    kp = min((int(gain_p) * scale) >> 4, (1 << 32) - 1)
    ki = (int(gain_i) * scale) >> 8
    return kp, ki
