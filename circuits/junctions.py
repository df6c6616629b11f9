"""Junction area and perimeter of every device, from its fins and fingers.

Each source or drain region is a run of diffusion along every fin of the device, 25 nm long at an unshared
end and one gate pitch less the gate (34 nm) between two gates of the same device, where two fingers share
it. The junction lies at the fin's base, so the fin's 32 nm height adds nothing: its area is the fin width
times the run's length, and its perimeter is the run's two long sides plus the end wall at an unshared end.
The sides that face a gate belong to the gate edge. The fins are not merged, so each carries its own
junction. A series stack is drawn as separate devices, each with its own ends, which errs towards more
capacitance.
"""
import re
import sys
from pathlib import Path

FIN_WIDTH = 6.5e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9
SHARED = GATE_PITCH - GATE_LENGTH
END = 25e-9

JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"^(?P<head>N\S+(?:\s+\S+){4}\s+[np]mos_\w+)(?P<params>(?:\s+\w+\s*=\s*(?:\{[^}]*\}|\S+))*)"
                    r"(?P<tail>\s*(?:;.*)?)$", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def regions(fingers):
    """(unshared ends, shared runs) of the source and of the drain, the drain inside for an even count."""
    if fingers < 1:
        raise ValueError(f"{fingers} fingers")
    if fingers == 1:
        return (1, 0), (1, 0)
    if fingers % 2 == 0:
        return (2, fingers // 2 - 1), (0, fingers // 2)
    inner = (fingers - 1) // 2
    return (1, inner), (1, inner)


def per_fin(ends, runs):
    """Area and perimeter of one terminal's junction on one fin."""
    area = FIN_WIDTH * (ends * END + runs * SHARED)
    perimeter = ends * (2 * END + FIN_WIDTH) + runs * 2 * SHARED
    return area, perimeter


def junctions(fins, fingers):
    """asej, adej, psej, pdej of a device with a whole number of fins a finger and of fingers."""
    (source_area, source_perimeter), (drain_area, drain_perimeter) = (per_fin(*side) for side in regions(fingers))
    return {"asej": fins * source_area, "adej": fins * drain_area,
            "psej": fins * source_perimeter, "pdej": fins * drain_perimeter}


def _format(value):
    return f"{value:.4g}"


def _terms(fins_text, fingers):
    """The four parameters as written on a device line; a parametric fin count gives expressions."""
    if re.fullmatch(r"\d+", fins_text):
        return {key: _format(value) for key, value in junctions(int(fins_text), fingers).items()}
    expression = fins_text.strip("{}")
    return {key: f"{{({expression})*{_format(value)}}}" for key, value in junctions(1, fingers).items()}


def rewrite_line(line):
    """The device line with nf given and its junction parameters set by the rule; other lines unchanged."""
    match = DEVICE.match(line.rstrip("\n"))
    if not match:
        return line
    params = [(key, value) for key, value in PARAM.findall(match.group("params"))
              if key.lower() not in JUNCTION_KEYS]
    names = [key.lower() for key, _ in params]
    if "nfin" not in names:
        raise ValueError(f"no nfin on: {line.strip()}")
    if "nf" not in names:
        params.insert(names.index("nfin") + 1, ("nf", "1"))
    values = dict((key.lower(), value) for key, value in params)
    if not re.fullmatch(r"\d+", values["nf"]):
        raise ValueError(f"fingers must be a whole number: {line.strip()}")
    params += list(_terms(values["nfin"], int(values["nf"])).items())
    text = match.group("head") + "".join(f" {key}={value}" for key, value in params)
    tail = match.group("tail").strip()
    newline = "\n" if line.endswith("\n") else ""
    return (f"{text} {tail}" if tail else text) + newline


def rewrite(path):
    path = Path(path)
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    updated = "".join(rewrite_line(line) for line in lines)
    if updated != text:
        path.write_text(updated)
    return updated != text


def line(name, drain, gate, source, bulk, model, fins, fingers=1):
    """A device line for a bench's own load or driver, under the same rule."""
    return rewrite_line(f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} nf={fingers}")


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        if rewrite(argument):
            print(f"rewrote {argument}")
