import importlib
import math
import os
import pickle
import resource
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from model.plant import Controls, Plant

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "model" / "cosim_ctrl.sv"
TOP = "cosim_ctrl"

CTRL, DIVN, GAIN_P, PRESET, TRIM, STATUS, CODE, NORM_S, NORM_KF, NORM_R, GAIN_I, ACQ = range(12)
ENABLE, HOLD, RELOCK, PRESET_START = 1, 2, 4, 8

COLD_START_LIMIT = 5000
FINE_STATE = 5
PHASE_STEP_CYCLES = 42
RAMP_FROM_C = -40.0
RAMP_TO_C = 125.0
RAMP_SECONDS = 1e-3
# counter windows one count high and one low in turn, starting either way
RAMP_COUNT_ERRORS = ("alternate", "alternate_low")
SETTLE_CYCLES = 200
LOCKED_TAIL_CYCLES = 100


# one row a reference cycle while Loop.tracing is set: the cycle and time of the rising edge that set the
# controls, the state and status as CTRL showed them then, and what the plant did over the cycle
TRACE_FIELDS = ("cycle", "time_s", "state", "dco_en", "coarse", "fine", "trim", "cal", "first", "fcnt_en",
                "fcnt_clr", "lock", "cal_fail", "status", "laps", "sign", "done", "fcnt", "error_s", "frequency_hz",
                "temperature_c")


def trace_from_fields(rows):
    """A trace table whose rows are dicts of the fields they set, every other field zero."""
    table = np.zeros((len(rows), len(TRACE_FIELDS)))
    for index, row in enumerate(rows):
        for name, value in row.items():
            table[index, TRACE_FIELDS.index(name)] = value
    return table


class CosimError(RuntimeError):
    pass


_clocks = []


class Loop:
    """CTRL in the simulator with the plant closed around it, one reference cycle per `cycle()`.

    The plant is stepped at the falling reference edge, from the codes that CTRL set at the rising edge
    before it, and its TDC and counter outputs are driven there for CTRL to take at the next rising edge."""

    def __init__(self, dut, parameters):
        from cocotb.triggers import FallingEdge

        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters)
        self.period_ps = round(1e12 / parameters.reference_hz)
        self.falling = FallingEdge(dut.clk)
        self.controls = Controls()
        self.outputs = (0, 1, 0, 0)
        self.lock = 0
        self.cal_fail = 0
        self.status = 0
        self.bus = []
        self.reads = {}
        self.released = None
        self.trace = []
        self.tracing = False
        self.lock_lost_events = 0
        self.peak_error = 0.0

    @property
    def state(self):
        return (self.status >> 4) & 15

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = STATUS
        dut.pwdata.value = 0
        dut.plant.value = 0
        if not _clocks:
            from cocotb.clock import Clock

            # the clock runs in the simulator, so each cycle costs one trigger: its falling edge
            _clocks.append(Clock(dut.clk, self.period_ps, unit="ps"))
            _clocks[0].start(start_high=True)
        await self.falling
        for _ in range(3):
            await self.cycle()
        dut.rst_n.value = 1
        self.released = self.plant.time
        # the release passes a two-flop synchroniser before the registers take a write
        for _ in range(3):
            await self.cycle()

    async def cycle(self):
        dut = self.dut
        word = dut.controls.value.to_unsigned()
        controls = self.controls
        controls.dco_en = word & 1
        controls.coarse = (word >> 1) & 127
        controls.fine = (word >> 8) & 255
        controls.n = (word >> 16) & 31
        controls.cal = (word >> 21) & 1
        controls.clr = (word >> 22) & 1
        controls.trim = (word >> 23) & 7
        controls.fcnt_en = (word >> 26) & 1
        controls.fcnt_clr = (word >> 27) & 1
        self.lock = (word >> 28) & 1
        self.cal_fail = (word >> 29) & 1
        controls.first = (word >> 30) & 1

        self._bus(dut)

        laps, sign, done, fcnt = self.outputs = self.plant.step(controls)
        dut.plant.value = laps | sign << 7 | done << 8 | fcnt << 9
        error = self.plant.error
        # a cycle whose divider edge the TDC cannot see counts as half a reference period
        self.peak_error = max(self.peak_error, self.plant.period / 2 if math.isnan(error) else abs(error))
        if self.tracing:
            plant = self.plant
            began = plant.time - plant.period
            self.trace.append((plant.cycle - 1, began, self.state, controls.dco_en, controls.coarse, controls.fine,
                               controls.trim, controls.cal, controls.first, controls.fcnt_en, controls.fcnt_clr,
                               self.lock, self.cal_fail, self.status, laps, sign, done, fcnt, error,
                               plant.frequency_now, plant.temperature(began)))

        await self.falling

    def _bus(self, dut):
        """One APB phase a cycle; between transfers the address rests on STATUS, which is read every cycle."""
        if not self.bus:
            status = dut.prdata.value.to_unsigned()
            if status & 2 and not self.status & 2:
                self.lock_lost_events += 1
            self.status = status
            return
        kind, address, data, phase = self.bus[0]
        if phase == 0:
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(kind == "write")
            dut.paddr.value = address
            dut.pwdata.value = data
            self.bus[0] = (kind, address, data, 1)
        elif phase == 1:
            dut.penable.value = 1
            self.bus[0] = (kind, address, data, 2)
        else:
            if kind == "read":
                self.reads[address] = dut.prdata.value.to_unsigned()
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            dut.paddr.value = STATUS
            self.bus.pop(0)

    async def write(self, address, data):
        self.bus.append(("write", address, data & 0xFFFF, 0))
        while self.bus:
            await self.cycle()

    async def read(self, address):
        self.bus.append(("read", address, 0, 0))
        while self.bus:
            await self.cycle()
        return self.reads[address]

    async def clear_lock_lost(self):
        await self.write(STATUS, 2)
        self.status &= ~2

    async def run(self, cycles, until=None):
        """Run up to `cycles` cycles; with `until`, stop after the first cycle where it holds and return True."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return until is None

    async def cold_start(self, n, limit=COLD_START_LIMIT):
        """Reset, set N and enable without preset; return the µs from reset release to lock."""
        await self.start()
        await self.write(DIVN, n)
        await self.write(CTRL, ENABLE)
        locked = await self.run(limit, until=lambda loop: loop.lock or loop.cal_fail)
        if not locked or self.cal_fail:
            reason = "cal_fail" if self.cal_fail else f"no lock within {limit} cycles"
            raise CosimError(f"cold start at N = {n}, {self.parameters.corner}: {reason} (state {self.state})")
        return (self.plant.time - self.released) * 1e6

    async def preset_start(self, n, coarse, fine, s_laps, kf_khz, r_lsb, limit=COLD_START_LIMIT):
        """Reset and start in tracking from preset codes and stored S, K_f and R; return the µs to lock."""
        await self.start()
        await self.write(DIVN, n)
        await self.write(PRESET, coarse << 8 | fine)
        await self.write(NORM_S, s_laps)
        await self.write(NORM_KF, kf_khz)
        await self.write(NORM_R, r_lsb)
        await self.write(CTRL, ENABLE | PRESET_START)
        locked = await self.run(limit, until=lambda loop: loop.lock)
        if not locked:
            raise CosimError(f"preset start at N = {n}, {self.parameters.corner}: no lock within {limit} cycles "
                             f"(state {self.state})")
        return (self.plant.time - self.released) * 1e6


# scenarios run inside the simulator
async def cold_start_scenario(loop, n):
    return await loop.cold_start(n)


async def ramp_scenario(loop, n, start_c=RAMP_FROM_C, stop_c=RAMP_TO_C, seconds=RAMP_SECONDS):
    loop.plant.hold_temperature(start_c)
    await loop.cold_start(n)
    await loop.run(SETTLE_CYCLES)
    if not loop.lock:
        raise CosimError(f"lock at {start_c} °C did not hold for {SETTLE_CYCLES} cycles before the ramp")
    if loop.status & 2:
        await loop.clear_lock_lost()
    loop.lock_lost_events = 0
    loop.plant.ramp(start_c, stop_c, seconds)

    loop.peak_error = 0.0
    stop = loop.plant.cycle + round(seconds * loop.parameters.reference_hz)
    while loop.plant.cycle < stop:
        await loop.cycle()
        if loop.status & 2:
            await loop.clear_lock_lost()
    return loop.lock_lost_events, loop.peak_error * 1e12


def trace_table(trace):
    """The rows of a trace as an array of floats with one column a field of TRACE_FIELDS."""
    return np.array(trace, dtype=float).reshape(-1, len(TRACE_FIELDS))


async def cold_start_traced_scenario(loop, n, tail=LOCKED_TAIL_CYCLES):
    """A cold start as cold_start_scenario runs it, traced from reset to `tail` cycles after lock, with the
    registers that normalisation and the gain counts wrote."""
    loop.tracing = True
    microseconds = await loop.cold_start(n)
    await loop.run(tail)
    loop.tracing = False
    registers = {name: await loop.read(address)
                 for name, address in (("trim", TRIM), ("s", NORM_S), ("kf_khz", NORM_KF), ("r", NORM_R))}
    return dict(n=n, lock_us=microseconds, released_s=loop.released, period_s=loop.plant.period,
                registers=registers, trace=trace_table(loop.trace))


async def ramp_traced_scenario(loop, n):
    """The ramp of ramp_scenario, traced from reset to its end."""
    loop.tracing = True
    flags, peak = await ramp_scenario(loop, n)
    return dict(n=n, count_error=loop.parameters.count_error, flags=flags, peak_ps=peak, period_s=loop.plant.period,
                released_s=loop.released, ramp_start_s=loop.plant.ramp_start, trace=trace_table(loop.trace))


async def phase_step_scenario(loop, n, gains, step_s=20e-12, offset_hz=0.0, cycles=PHASE_STEP_CYCLES):
    """Preset start at the codes nearest N times the reference, with the register gains (G_P, G_I), the divider
    edge step_s late and the DCO offset_hz off at the preset codes. Returns the true error, the TDC laps (127
    for an unfinished conversion) and the fine code from entering FINE."""
    parameters = loop.parameters
    plant = loop.plant
    table = parameters.table()
    target = n * parameters.reference_hz
    coarse = int(np.argmin(np.abs(table[:, 128] - target)))
    fine = int(np.argmin(np.abs(table[coarse] - target)))
    kf_khz = round((table[coarse, 224] - table[coarse, 32]) / 192 / 1e3)
    s_laps = round(1 / parameters.reference_hz / parameters.step_at(4))

    await loop.start()
    for address, value in ((DIVN, n), (PRESET, coarse << 8 | fine), (NORM_S, s_laps), (NORM_KF, kf_khz),
                           (NORM_R, round(parameters.coarse_step_lsb)), (GAIN_P, gains[0]), (GAIN_I, gains[1])):
        await loop.write(address, value)

    # the preset codes run at exactly N times the reference until FINE, so the phase holds while the step is
    # placed, and the offset is switched in on entering FINE
    plant.offset = target / table[coarse, fine] - 1
    await loop.write(CTRL, ENABLE | PRESET_START)
    fine_at = None
    errors, laps, fines = [], [], []
    for _ in range(COLD_START_LIMIT):
        await loop.cycle()
        if not math.isnan(plant.error):
            errors.append(plant.error)
            laps.append((loop.outputs[0] if loop.outputs[2] else 127) * (1 if loop.outputs[1] else -1))
            fines.append(loop.controls.fine)
            if fine_at is None:
                # held at the step against the DCO's random walk until the filter runs
                plant.shift(step_s - plant.error)
        if fine_at is None and loop.state == FINE_STATE:
            fine_at = len(errors)
            plant.offset = (target + offset_hz) / table[coarse, fine] - 1
        if fine_at is not None and len(errors) >= fine_at + cycles + 8:
            break
    else:
        raise CosimError(f"preset start at N = {n}, {parameters.corner}: no FINE (state {loop.state})")
    return dict(errors=errors, laps=laps, fines=fines, preset_fine=fine, fine_at=fine_at)


async def execute(dut):
    """The body of the cocotb job: run each scenario of the job file in turn, each with a plant of its own."""
    job = pickle.loads(Path(os.environ["COSIM_JOB"]).read_bytes())
    results = []
    for path, parameters, arguments in job["scenarios"]:
        loop = Loop(dut, parameters)
        try:
            module, name = path.split(":")
            function = getattr(importlib.import_module(module), name)
            results.append(("ok", await function(loop, **arguments)))
        except Exception:
            results.append(("error", traceback.format_exc()))
    Path(job["result"]).write_bytes(pickle.dumps(results))


# parent side
_built = {}


def _folder():
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / os.environ.get("SIGNOFF_CORNER", "tt")))
    folder = (base / "cosim").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(folder=None, rtl=None, start_coarse=None):
    """Verilate CTRL from `rtl` (the project's rtl/ by default) and the wrapper once a process into `folder`,
    with START_COARSE set to `start_coarse` or else to the DCO's start code, benches.dco.START_COARSE."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder or _folder()).resolve()
    if folder in _built:
        return _built[folder]
    runner = get_runner("verilator")
    sources = [*sorted(Path(rtl or ROOT / "rtl").glob("*.sv")), WRAPPER]
    if start_coarse is None:
        from measure.dco_cells import START_COARSE as start_coarse
    parameters = {"START_COARSE": f"7'd{int(start_coarse)}"}
    log = folder / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "verilator", parameters=parameters,
                     build_args=["-Wno-fatal", "-Wno-lint", "-Wno-style", "-O2"], timescale=("1ns", "1ps"),
                     log_file=log)
    except Exception as error:
        raise CosimError(f"verilator build failed: {error}; see {log}") from None
    _built[folder] = runner
    return runner


def _environment(job_file, results):
    import cocotb_tools.config
    import find_libpython

    environment = dict(os.environ)
    environment.update({
        "PATH": os.pathsep.join([environment.get("PATH", ""), str(cocotb_tools.config.libs_dir)]),
        "PYTHONPATH": os.pathsep.join([str(ROOT), *sys.path]),
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([find_libpython.find_libpython(), cocotb_tools.config.pygpi_entry_point()]),
        "COCOTB_TOPLEVEL": TOP,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": "model.cosim_job",
        "COCOTB_TRUST_INERTIAL_WRITES": "1",
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_RESULTS_FILE": str(results),
        "COCOTB_LOG_LEVEL": "WARNING",
        "COSIM_JOB": str(job_file),
    })
    return environment


def run(scenarios, folder=None, name="job"):
    """Run scenarios, each (function path, parameters, keyword arguments), in one simulator process.
    Returns one ("ok", value) or ("error", text) a scenario."""
    folder = Path(folder or _folder()).resolve()
    build(folder)
    job_dir = folder / name
    job_dir.mkdir(parents=True, exist_ok=True)
    job_file = job_dir / "job.pickle"
    result_file = job_dir / "result.pickle"
    result_file.unlink(missing_ok=True)
    job_file.write_bytes(pickle.dumps({"scenarios": scenarios, "result": str(result_file)}))
    log = job_dir / "sim.log"
    with open(log, "wb") as output:
        # the runner's own test() keeps state between calls, so the simulator is started here
        finished = subprocess.run([str(folder / "verilator" / TOP)], cwd=job_dir, stdin=subprocess.DEVNULL,
                                  stdout=output, stderr=subprocess.STDOUT,
                                  env=_environment(job_file, job_dir / "results.xml"))
    if finished.returncode != 0:
        raise CosimError(f"simulation of {name} exited {finished.returncode}; see {log}")
    if not result_file.exists():
        raise CosimError(f"simulation of {name} wrote no result; see {log}")
    results = pickle.loads(result_file.read_bytes())
    if len(results) != len(scenarios):
        raise CosimError(f"simulation of {name} returned {len(results)} results for {len(scenarios)} scenarios")
    return results


def run_parallel(jobs, folder=None, workers=1, name_prefix=""):
    """Run several jobs, {name: scenarios}, at most `workers` simulator processes at a time. A bench under
    signoff has one core, so one process is the default."""
    folder = Path(folder or _folder()).resolve()
    build(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, scenarios, folder, f"{name_prefix}{name}")
                   for name, scenarios in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def _value(result):
    status, value = result
    if status != "ok":
        raise CosimError(value)
    return value


def cold_start(parameters, n):
    """µs from reset to lock, from N written and the loop enabled without preset; raises without lock."""
    return _value(run([("model.cosim:cold_start_scenario", parameters, {"n": n})], name=f"cold_start_{n}")[0])


def ramp(parameters, n):
    """Loss-of-lock flags and peak phase error in ps through a -40 to 125 °C ramp in 1 ms, the worse of two
    runs whose counter windows alternate between one count high and one low, in both orders."""
    jobs = {f"ramp_{n}_{mode}": [("model.cosim:ramp_scenario", replace(parameters, count_error=mode), {"n": n})]
            for mode in RAMP_COUNT_ERRORS}
    results = run_parallel(jobs)
    return worst_ramp([_value(results[name][0]) for name in jobs])


def cold_start_trace(parameters, n):
    """The traced cold start at N: the lock time in µs, the registers and the trace."""
    return _value(run([("model.cosim:cold_start_traced_scenario", parameters, {"n": n})],
                      name=f"cold_start_trace_{n}")[0])


def ramp_traces(parameters, divides):
    """The traced ramps at each N in both orders of the counter's errors, as the model bench runs them."""
    scenarios = [("model.cosim:ramp_traced_scenario", replace(parameters, count_error=mode), {"n": n})
                 for n in divides for mode in RAMP_COUNT_ERRORS]
    return [_value(result) for result in run(scenarios, name="ramp_traces")]


def phase_step(parameters, n, gains, steps=(20e-12, -20e-12), offsets=(0.0,), cycles=PHASE_STEP_CYCLES):
    """Settling after a phase step from preset codes, as the loop bench's whole deck counts it, for each step
    and DCO offset: {(step, offset): (cycles, error at the first edge the filter used)}."""
    from measure.settling import lock_cycle
    from model import rtl

    cases = [(step, offset) for step in steps for offset in offsets]
    scenarios = [("model.cosim:phase_step_scenario", parameters,
                  {"n": n, "gains": tuple(gains), "step_s": step, "offset_hz": offset, "cycles": cycles})
                 for step, offset in cases]
    results = run(scenarios, name=f"phase_step_{n}_{gains[0]}_{gains[1]}")
    settled = {}
    for case, result in zip(cases, results):
        value = _value(result)
        fines = value["fines"]
        moved = next(index for index in range(value["fine_at"], len(fines)) if fines[index] != value["preset_fine"])
        first = moved - rtl.latency()
        laps = np.abs(value["laps"][first:first + cycles])
        settled[case] = (lock_cycle(laps, np.full(laps.size, n), n), value["errors"][first])
    return settled


def worst_ramp(values):
    """The most loss-of-lock flags and the largest peak phase error of several ramps."""
    if not values:
        raise CosimError("no ramp result")
    return max(int(value[0]) for value in values), max(float(value[1]) for value in values)


def column(table, name):
    return table[:, TRACE_FIELDS.index(name)]


def windows(table):
    """Every counter window of a trace, as a dict a window: the rows it spans (the read row last), the state,
    codes, trim and first-catch mode it ran with, its length in cycles, the count that CTRL reads after it, and
    the laps of the first finished conversion in it (0 for none)."""
    enabled = column(table, "fcnt_en") > 0.5
    found = []
    start = None
    for row, on in enumerate(enabled):
        if on and start is None:
            start = row
        elif not on and start is not None:
            read = row
            done = np.flatnonzero(column(table, "done")[start:read + 1] > 0.5)
            found.append(dict(
                first_row=start, read_row=read, state=int(column(table, "state")[start]),
                coarse=int(column(table, "coarse")[start]), fine=int(column(table, "fine")[start]),
                trim=int(column(table, "trim")[start]), first=int(column(table, "first")[start]),
                cycles=read - start, count=int(-column(table, "fcnt")[read]) % 2048,
                laps=int(column(table, "laps")[start + done[0]]) if done.size else 0))
            start = None
    return found


def ramp_peak(result):
    """The largest phase error of a traced ramp in seconds, with the row where it falls, counted as the bench
    counts it: a cycle whose divider edge the TDC cannot see is half a reference period."""
    table = result["trace"]
    rows = np.flatnonzero(column(table, "time_s") >= result["ramp_start_s"] - result["period_s"] / 2)
    if rows.size == 0:
        raise CosimError("the trace holds no cycle of the ramp")
    errors = np.abs(column(table, "error_s")[rows])
    errors[np.isnan(errors)] = result["period_s"] / 2
    worst = int(np.argmax(errors))
    return float(errors[worst]), int(rows[worst])


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
