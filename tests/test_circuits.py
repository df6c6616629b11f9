import re
from pathlib import Path

import pytest

from circuits.junctions import DEVICE, PARAM, junctions, rewrite_line

CIRCUITS = sorted((Path(__file__).resolve().parent.parent / "circuits").glob("*.sp"))
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("rvt", "lvt", "slvt")}
SUPPLIES = {"0", "vss", "vdd", "vdd_dco", "gnd"}
WIRE = "{cwire*cscale}"

# blocks not yet redrawn on the kit's devices, listed misses until they are
LISTED_MISSES = {
}


def _cells(check):
    return [pytest.param(path, id=path.stem, marks=[pytest.mark.xfail(reason=LISTED_MISSES[check, path.stem],
                                                                      strict=True)]
                         if (check, path.stem) in LISTED_MISSES else [])
            for path in CIRCUITS]


def _lines(text):
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line and not line.startswith("*"):
            yield raw, line


def _subcircuits(text):
    """Name, ports, default parameters and body lines of every subcircuit."""
    blocks, current = [], None
    for raw, line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(PARAM.findall(" ".join(word for word in words[2:] if "=" in word)))
            current = {"name": words[1].lower(), "ports": ports, "defaults": defaults, "lines": []}
        elif words[0].lower() == ".ends":
            blocks.append(current)
            current = None
        elif current is not None:
            current["lines"].append((raw, line))
    return blocks


def _devices(path):
    for block in _subcircuits(path.read_text()):
        for raw, line in block["lines"]:
            if line[0] in "Nn":
                yield block, raw, line


@pytest.mark.parametrize("path", _cells("drawable"))
def test_every_device_is_drawable(path):
    wrong = []
    for block, raw, line in _devices(path):
        match = DEVICE.match(line)
        if not match:
            wrong.append(f"{block['name']}: unread device line {line}")
            continue
        model = match.group("head").split()[-1].lower()
        values = {key.lower(): value for key, value in PARAM.findall(match.group("params"))}
        if model not in MODELS:
            wrong.append(f"{block['name']}: {line.split()[0]} has model {model}")
        if values.get("l") != "20n":
            wrong.append(f"{block['name']}: {line.split()[0]} has gate {values.get('l')}")
        fins = values.get("nfin", "")
        if fins.startswith("{"):
            name = fins.strip("{}").strip()
            if not re.fullmatch(r"\d+", block["defaults"].get(name, "")):
                wrong.append(f"{block['name']}: fin count {fins} has no whole default")
        elif not re.fullmatch(r"[1-9]\d*", fins):
            wrong.append(f"{block['name']}: {line.split()[0]} has {fins or 'no'} fins")
        if not re.fullmatch(r"[1-9]\d*", values.get("nf", "")):
            wrong.append(f"{block['name']}: {line.split()[0]} has no whole finger count")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("path", _cells("junctions"))
def test_every_device_has_its_junctions(path):
    wrong = [line.split()[0] for block, raw, line in _devices(path) if rewrite_line(line) != line]
    assert not wrong, f"junction areas missing or not by the rule on {', '.join(wrong)}"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.stem)
def test_whole_fins_in_every_instance(path):
    wrong = []
    for block in _subcircuits(path.read_text()):
        for raw, line in block["lines"]:
            if line[0] in "Xx":
                for key, value in PARAM.findall(line):
                    if key.lower() == "m":
                        wrong.append(f"{block['name']}: m= on {line.split()[0]}")
                    elif key.lower() == "fins" and not re.fullmatch(r"[1-9]\d*", value):
                        wrong.append(f"{block['name']}: {line.split()[0]} has fins={value}")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("path", _cells("wire load"))
def test_every_inner_net_has_its_wire_load(path):
    missing = []
    for block in _subcircuits(path.read_text()):
        nets, loaded = set(), set()
        for raw, line in block["lines"]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                nets.update(words[1:5])
            elif kind == "x":
                nets.update([word for word in words[1:] if "=" not in word][:-1])
            elif kind in "cr":
                nets.update(words[1:3])
                if kind == "c" and words[3] == WIRE:
                    loaded.update(words[1:3])
        inner = {net.lower() for net in nets} - {port.lower() for port in block["ports"]} - SUPPLIES
        missing += [f"{block['name']}.{net}" for net in sorted(inner - {net.lower() for net in loaded})]
    assert not missing, f"no {WIRE} on {', '.join(missing)}"


def test_the_rule_counts_fins_and_fingers():
    one = junctions(1, 1)
    assert one["asej"] == pytest.approx(6.5e-9 * 25e-9)
    assert one["psej"] == pytest.approx(2 * 25e-9 + 6.5e-9)
    assert junctions(4, 1)["adej"] == pytest.approx(4 * one["adej"])

    # two fingers: the source takes both ends, the drain the shared run between the gates
    two = junctions(1, 2)
    assert two["asej"] == pytest.approx(2 * one["asej"])
    assert two["adej"] == pytest.approx(6.5e-9 * 34e-9)
    assert two["pdej"] == pytest.approx(2 * 34e-9)
    assert junctions(1, 3)["asej"] == pytest.approx(junctions(1, 3)["adej"])

    with pytest.raises(ValueError):
        junctions(1, 0)


def test_rewrite_sets_and_keeps():
    line = "Nm1 d g s b nmos_rvt l=20n nfin=2 ; comment"
    written = rewrite_line(line)
    assert "nf=1" in written and written.endswith("; comment")
    assert "asej=3.25e-16" in written and "pdej=1.13e-07" in written
    assert rewrite_line(written) == written
    assert rewrite_line(written.replace("asej=3.25e-16", "asej=1e-16")) == written
    assert "asej={(fins)*1.625e-16}" in rewrite_line("Nm1 d g s b nmos_rvt l=20n nfin={fins}")
    assert rewrite_line("Cw x vss {cwire*cscale}") == "Cw x vss {cwire*cscale}"
    with pytest.raises(ValueError):
        rewrite_line("Nm1 d g s b nmos_rvt l=20n")
