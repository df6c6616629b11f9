import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
# the one wire-load setting of the circuits; signoff includes it through its wire_load variable, and a run
# outside signoff takes the file that WIRE_LOAD names, or this one
WIRE_LOAD = CIRCUITS / "wire_load.spice"
DONE = "deck finished"
FAILURES = re.compile(r"(?i)(^error|\berror:|timestep too small|aborted|simulation interrupted|no such file|unknown (device|model|subckt))", re.M)

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, scale=1.0),
    "ss_hot": dict(process="SS", vdd=0.665, temp=125, scale=1.2),
    "ff_cold": dict(process="FF", vdd=0.735, temp=-40, scale=0.8),
}


class SimulationError(RuntimeError):
    pass


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(temperature=None):
    """The conditions of the run: signoff's header, or one written here from the SIGNOFF_ settings, whose
    defaults are those of a named corner, at another temperature where one is given. Benches read supply,
    temperature and passives from it, never from the corner's name, so a crossing needs only its settings."""
    text = _header()
    if temperature is None:
        return text
    if not re.search(r"^\s*\.temp\s", text, re.M | re.I):
        raise SimulationError("the header sets no temperature to change")
    return re.sub(r"^\s*\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.M | re.I)


def _header():
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    defaults = CORNERS.get(corner(), {})

    def setting(name, default):
        value = os.environ.get(f"SIGNOFF_{name.upper()}") or default
        if value is None:
            raise SimulationError(f"corner {corner()} is not a named corner and SIGNOFF_{name.upper()} is not set")
        return value

    process = str(setting("process", defaults.get("process"))).upper()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    wire_load = Path(os.environ.get("WIRE_LOAD") or WIRE_LOAD).resolve()
    if not wire_load.is_file():
        raise SimulationError(f"the wire-load file {wire_load} does not exist")
    return "\n".join([
        f"* {corner()}",
        f".include {pdk}/asap7/models/ngspice/7nm_{process}.pm",
        f".temp {setting('temp', defaults.get('temp'))}",
        f".param vdd={setting('vdd', defaults.get('vdd'))}",
        f".param rscale={setting('rscale', defaults.get('scale'))}",
        f".param cscale={setting('cscale', defaults.get('scale'))}",
        f'.include "{wire_load}"',
    ]) + "\n"


def header_value(name, text=None):
    """A .param or, for temp, the .temp of the header."""
    text = header() if text is None else text
    pattern = r"^\s*\.temp\s+([-+0-9.eE]+)" if name == "temp" else rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)"
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise SimulationError(f"the header sets no {name}")
    return float(match.group(1))


def vdd():
    return header_value("vdd")


def temperature():
    return header_value("temp")


def workdir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / corner()))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def netlist(cells=None):
    """The blocks' subcircuits: signoff's netlist, or the project's own files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    files = sorted(CIRCUITS.glob("*.sp"))
    if cells is not None:
        files = [CIRCUITS / f"{cell}.sp" for cell in cells]
    return "\n".join(file.read_text() for file in files)


def _environment():
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = ROOT / "build" / "spice"
        init.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        # written aside and renamed, because a run started alongside may read the file while it is rewritten
        staged = init / f".spiceinit.{os.getpid()}"
        staged.write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        os.replace(staged, init / ".spiceinit")
        environment["SPICE_USERINIT_DIR"] = str(init)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def run(deck, folder, name, minutes=60):
    """Run one deck in batch mode and return its log. The deck must end its control block with
    `echo deck finished`, because ngspice can exit 0 after an aborted run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=_environment(),
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    log.write_bytes(result.stdout)
    text = result.stdout.decode(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {result.returncode}; see {log}")
    if DONE not in text:
        raise SimulationError(f"{path}: the run did not reach its end; see {log}")
    if match := FAILURES.search(text):
        raise SimulationError(f"{path}: '{match.group(0)}' in {log}")
    return text


def read_table(path, names):
    """Columns written by `wrdata`: ngspice repeats the time column before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns for {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def measures(text, names):
    """Values of .meas results by name; a measure that failed or is missing raises."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if not match:
            raise SimulationError(f"measure {name} is missing or failed")
        values[name] = float(match.group(1))
    return values


def report(**figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
