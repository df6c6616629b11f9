import math
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import cosim
from model.cosim import CTRL, DIVN, ENABLE, HOLD, NORM_S, PRESET_START, RELOCK, STATUS, CosimError
from model.plant import Plant, load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")

LOCK_LIMIT = cosim.COLD_START_LIMIT
WATCH_CYCLES = 300
TAIL_CYCLES = 100
LOCK_STEPS = 2.0
HOLD_SECONDS = 10e-6
HOLD_TARGETS_NS = (-1.95, -1.5, -1.0, -0.5, -0.05, 0.05, 0.5, 1.0, 1.5, 1.95)
SWEEP_POINTS = 80
S_TOLERANCE = 0.03
RAMP_PEAK_PS = 30.0
COLD_START_US = 6.0
# T1/step that calibration accepts (CTRL document, normalisation)
RATIO_BOUNDS = (20, 27)
STEP_PS = 40.0
STEP_CYCLES = 40
# lock takes 32 cycles in fine lock at least and the gear 64 conversions
GEAR_CLEAR = 40
GAIN_TOLERANCE = 0.2
LOSS_LAPS = 16
RANGE_STATE = 8
RANGE_FLAG = 0x100
PARK_CYCLES = 1000


def plant_parameters(corner):
    return load(CASES / f"plant_{corner}.toml")


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


# helpers run inside the simulator
def preset_values(parameters, n):
    """Codes nearest N times the reference, with the S, K_f and R that calibration would store."""
    table = parameters.table()
    target = n * parameters.reference_hz
    coarse = int(np.argmin(np.abs(table[:, 128] - target)))
    fine = int(np.clip(np.argmin(np.abs(table[coarse] - target)), 1, 254))
    s_laps = round(1 / parameters.reference_hz / parameters.step_at(4))
    kf_khz = round((table[coarse, fine + 1] - table[coarse, fine - 1]) / 2e3)
    return coarse, fine, s_laps, kf_khz, round(parameters.coarse_step_lsb)


async def lock_up(loop, n, mode):
    if mode == "preset":
        return await loop.preset_start(n, *preset_values(loop.parameters, n))
    return await loop.cold_start(n)


def ctrl_bits(mode):
    return ENABLE | (PRESET_START if mode == "preset" else 0)


async def watch(loop, cycles=WATCH_CYCLES, tail=TAIL_CYCLES):
    """Run with lock expected throughout; fail on a lock drop, a loss-of-lock flag or a tail error over 2 steps."""
    events = loop.lock_lost_events
    step = loop.parameters.step_at(loop.controls.trim)
    errors = []
    codes = (loop.controls.coarse, loop.controls.fine)
    for index in range(cycles):
        await loop.cycle()
        check(loop.lock, f"lock dropped {index} cycles into a locked run at coarse {codes[0]} and fine {codes[1]}, "
                         f"phase error {loop.plant.error * 1e12:.1f} ps (state {loop.state})")
        codes = (loop.controls.coarse, loop.controls.fine)
        if index >= cycles - tail:
            errors.append(loop.plant.error)
    check(loop.lock_lost_events == events, "loss of lock flagged in a locked run")
    worst = max(abs(error) if not math.isnan(error) else math.inf for error in errors)
    check(worst <= LOCK_STEPS * step, f"phase error reached {worst * 1e12:.1f} ps, over {LOCK_STEPS:g} steps")
    return worst


async def wait_lock(loop, limit=LOCK_LIMIT):
    check(await loop.run(limit, until=lambda loop: loop.lock or loop.cal_fail),
          f"no lock within {limit} cycles (state {loop.state})")
    check(not loop.cal_fail, f"cal_fail set (state {loop.state})")


def reachable(parameters, n):
    table = parameters.table()
    target = n * parameters.reference_hz
    return table.min() <= target <= table.max(), f"{table.min() / 1e9:.2f} to {table.max() / 1e9:.2f} GHz"


async def step_response(loop, shift=STEP_PS * 1e-12):
    """Share of a divider phase step taken out in the five cycles after the loop first responds, over two steps
    of each sign. It is proportional to the proportional gain."""
    shares = []
    for sign in (1, -1, 1, -1):
        loop.plant.shift(sign * shift)
        errors = []
        for _ in range(STEP_CYCLES):
            await loop.cycle()
            errors.append(loop.plant.error)
        check(not any(math.isnan(error) for error in errors), "a conversion missed its edge after a phase step")
        shares.append((errors[3] - errors[8]) / errors[3])
    return float(np.mean(shares))


# cases
async def cold_start_case(loop, n):
    parameters = loop.parameters
    inside, span = reachable(parameters, n)
    try:
        microseconds = await loop.cold_start(n)
    except CosimError as error:
        if not inside:
            raise CaseFailure(f"{error}; N x 250 MHz lies outside the plant's DCO range, {span}") from None
        if loop.cal_fail:
            trim = loop.controls.trim
            s_true = 1 / parameters.reference_hz / parameters.step_at(trim)
            s_read = await loop.read(NORM_S)
            raise CaseFailure(f"{error}; NORM_S reads {s_read}, and the plant's step of "
                              f"{parameters.step_at(trim) * 1e12:.2f} ps at trim {trim} gives S = {s_true:.0f}") from None
        raise
    band = loop.controls.coarse
    worst = await watch(loop)
    check(loop.controls.coarse == band, f"coarse moved from {band} to {loop.controls.coarse} after lock")
    check(loop.controls.n == n, f"n reads {loop.controls.n}")
    check(microseconds <= COLD_START_US, f"lock took {microseconds:.2f} us, over {COLD_START_US:g} us")
    return f"lock {microseconds:.2f} us after reset in band {band}, settled error {worst * 1e12:.1f} ps"


async def never_lock_case(loop, n, done_low=False, mode="cold"):
    if done_low:
        step = loop.plant.step

        def dead(controls):
            return (0, 1, 0, step(controls)[3])
        loop.plant.step = dead
    await loop.start()
    await loop.write(DIVN, n)
    # a preset start runs from the power-on PRESET codes, S and K_f
    await loop.write(CTRL, ctrl_bits(mode))
    locked = False
    failed_at = None
    for index in range(LOCK_LIMIT):
        await loop.cycle()
        locked |= bool(loop.lock)
        if loop.cal_fail and failed_at is None:
            failed_at = index
        if failed_at is not None and index > failed_at + 1000:
            break
    check(not locked, "lock was reported")
    check(failed_at is not None, f"cal_fail not set within {LOCK_LIMIT} cycles (state {loop.state})")
    status = await loop.read(STATUS)
    check(status & 4, "STATUS does not show cal_fail")
    return f"cal_fail {failed_at / loop.parameters.reference_hz * 1e6:.2f} us after enable, no lock"


async def normalisation_case(loop, n):
    """A cold start whose trim leaves the plant's own T1/step within the bounds that calibration accepts."""
    detail = await cold_start_case(loop, n)
    trim = loop.controls.trim
    ratio = loop.parameters.slow_period_at(trim) / loop.parameters.step_at(trim)
    check(RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1],
          f"trim {trim} leaves T1/step at {ratio:.1f}, outside {RATIO_BOUNDS[0]} to {RATIO_BOUNDS[1]}")
    return f"{detail}, trim {trim} (T1/step {ratio:.1f})"


async def s_end_case(loop, n, low, high):
    """A cold start with a working TDC whose S lies near one end of what calibration allows."""
    parameters = loop.parameters
    microseconds = await loop.cold_start(n)
    s_read = await loop.read(NORM_S)
    trim = loop.controls.trim
    ratio = parameters.slow_period_at(trim) / parameters.step_at(trim)
    check(low <= s_read <= high, f"S = {s_read}, outside {low} to {high}")
    worst = await watch(loop, 100, 50)
    return (f"S = {s_read} at trim {trim} (T1/step {ratio:.1f}), lock {microseconds:.2f} us after reset, "
            f"error {worst * 1e12:.1f} ps")


async def divn_refused_case(loop, mode):
    await lock_up(loop, 24, mode)
    await watch(loop, 100, 50)
    for value in (19, 31, 0, 15):
        await loop.write(DIVN, value)
        await loop.run(4)
        status = await loop.read(STATUS)
        check(status & 8, f"a write of N = {value} did not set ERR")
        check(await loop.read(DIVN) == 24, f"DIVN changed on a write of {value}")
        check(loop.controls.n == 24, f"n output moved to {loop.controls.n} on a write of {value}")
        await loop.write(STATUS, 8)
        check(not (await loop.read(STATUS)) & 8, "ERR did not clear on a write of one")
        await watch(loop, 50, 20)
    return "19, 31, 0 and 15 refused with ERR, N kept at 24, lock held"


async def n_change_case(loop, first, second, mode):
    await lock_up(loop, first, mode)
    await watch(loop, 200)
    await loop.write(DIVN, second)
    dropped = await loop.run(64, until=lambda loop: not loop.lock)
    check(dropped, "lock stayed asserted after N changed")
    start = loop.plant.time
    await wait_lock(loop)
    relocked = (loop.plant.time - start) * 1e6
    check(loop.controls.n == second, f"n output reads {loop.controls.n}")

    # the same step after a fresh start at the new N gives the gain that K = S/N must restore. Both are taken
    # GEAR_CLEAR cycles after lock is declared, when the acquisition gear is over but the gain calibration, which
    # restarts at one with the integrator and then follows the noise, has barely moved
    await watch(loop, GEAR_CLEAR, GEAR_CLEAR)
    changed = await step_response(loop)
    worst = await watch(loop)
    loop.plant = Plant(loop.parameters)
    await lock_up(loop, second, mode)
    await watch(loop, GEAR_CLEAR, GEAR_CLEAR)
    fresh = await step_response(loop)
    await watch(loop, 200)
    check(abs(changed / fresh - 1) <= GAIN_TOLERANCE,
          f"response to a {STEP_PS:g} ps step after the change is {changed / fresh:.2f} of a fresh start's")
    return (f"relocked at N = {second} {relocked:.2f} us after the write, error {worst * 1e12:.1f} ps, "
            f"step response {changed / fresh:.2f} of a fresh start's")


async def hold_case(loop, target_ns, mode):
    await lock_up(loop, 24, mode)
    await watch(loop, 100, 50)
    events = loop.lock_lost_events
    await loop.write(CTRL, ctrl_bits(mode) | HOLD)
    await loop.run(2)

    # drift the frozen DCO so that the divider edge stands at the target when hold is released
    cycles = round(HOLD_SECONDS * loop.parameters.reference_hz)
    plant = loop.plant
    frozen = plant.dco_frequency(loop.controls.coarse, loop.controls.fine) / (1 + plant.offset)
    wanted = loop.controls.n / (plant.period + (target_ns * 1e-9 - plant.divider_phase()) / cycles)
    plant.offset = wanted / frozen - 1
    codes = set()
    for _ in range(cycles):
        await loop.cycle()
        codes.add((loop.controls.coarse, loop.controls.fine))
        check(not loop.lock, "lock asserted in hold")
    check(loop.lock_lost_events == events, "loss of lock flagged in hold")
    check(len(codes) == 1, f"codes moved in hold ({len(codes)} pairs)")
    released_at = loop.plant.divider_phase()
    check(abs(released_at - target_ns * 1e-9) < 50e-12, f"the drift left the edge at {released_at * 1e9:+.3f} ns")
    await loop.write(CTRL, ctrl_bits(mode))
    start = loop.plant.time
    await wait_lock(loop)
    check(loop.lock_lost_events == events, "loss of lock flagged after release, before lock")
    worst = await watch(loop)
    return f"released at {released_at * 1e9:+.3f} ns, lock {(loop.plant.time - start) * 1e6:.2f} us later, error {worst * 1e12:.1f} ps"


async def relock_case(loop, mode):
    await lock_up(loop, 24, mode)
    await watch(loop, 100, 50)
    events = loop.lock_lost_events
    await loop.write(CTRL, ctrl_bits(mode) | RELOCK)
    check(await loop.run(16, until=lambda loop: not loop.lock), "lock stayed asserted after relock")
    start = loop.plant.time
    await wait_lock(loop)
    check(loop.lock_lost_events == events, "relock was flagged as loss of lock")
    worst = await watch(loop)
    return f"relocked {(loop.plant.time - start) * 1e6:.2f} us after the write, error {worst * 1e12:.1f} ps"


async def loss_case(loop, mode, jump=0.04):
    await lock_up(loop, 24, mode)
    await watch(loop, 100, 50)
    coarse = loop.controls.coarse
    events = loop.lock_lost_events
    loop.plant.offset = jump
    check(await loop.run(100, until=lambda loop: loop.lock_lost_events > events),
          f"a {jump:.0%} frequency jump was not flagged within 100 cycles")
    await wait_lock(loop)
    worst = await watch(loop)
    check(loop.controls.coarse != coarse, "relocked without a coarse move")
    return f"{jump:.0%} jump flagged, relocked from coarse {coarse} to {loop.controls.coarse}, error {worst * 1e12:.1f} ps"


async def done_low_in_lock_case(loop, mode, cycles=8):
    """The TDC stops finishing conversions while locked, with no lap counted: lock must be lost and flagged."""
    await lock_up(loop, 24, mode)
    await watch(loop, 100, 50)
    events = loop.lock_lost_events
    step = loop.plant.step

    def stalled(controls):
        return (0, 1, 0, step(controls)[3])
    loop.plant.step = stalled
    check(await loop.run(cycles, until=lambda loop: loop.lock_lost_events > events),
          f"unfinished conversions in lock not flagged within {cycles} cycles")
    check(await loop.run(4, until=lambda loop: not loop.lock), "lock stayed asserted")
    return f"flagged within {cycles} cycles"


async def ramp_case(loop, n):
    flags, peak = await cosim.ramp_scenario(loop, n)
    check(flags == 0, f"{flags} loss-of-lock flags in the ramp")
    check(peak <= RAMP_PEAK_PS, f"peak phase error {peak:.1f} ps in the ramp")
    return f"no flag, peak phase error {peak:.1f} ps"


async def arm_sweep_case(loop, n):
    """Calibration with the arm at every phase of q1: the DCO at its start code is set to exactly N times the
    reference, so every conversion of one start arms at the same phase, and each start moves it."""
    parameters = loop.parameters
    await loop.start()
    await loop.write(DIVN, n)
    await loop.write(CTRL, ENABLE)
    check(await loop.run(64, until=lambda loop: loop.controls.dco_en), "dco_en not raised")
    start_code = loop.controls.coarse
    start_frequency = loop.plant.dco_frequency(start_code, 128) / (1 + loop.plant.offset)
    offset = n * parameters.reference_hz / start_frequency - 1

    period = 1 / parameters.reference_hz
    misses = []
    for index in range(SWEEP_POINTS):
        phase = index * period / SWEEP_POINTS
        loop.plant = Plant(replace(parameters, retime_delay_s=phase))
        loop.plant.offset = offset
        try:
            await loop.cold_start(n)
        except CosimError as error:
            misses.append(f"{phase * 1e12:.0f} ps: {error}")
            continue
        s_read = await loop.read(NORM_S)
        s_true = period / parameters.step_at(loop.controls.trim)
        if abs(s_read / s_true - 1) > S_TOLERANCE:
            misses.append(f"{phase * 1e12:.0f} ps: S = {s_read} against {s_true:.0f}")
    check(not misses, f"{len(misses)} of {SWEEP_POINTS} arm phases failed, first {misses[:2]}")

    # the sweep must reach the arms between q1 and q2: without the R1 rule some of them fail
    dco_period = 1 / (n * parameters.reference_hz)
    between = [phase for phase in (index * period / SWEEP_POINTS for index in range(SWEEP_POINTS))
               if period - dco_period < (phase + parameters.start_delay_s) % period < period]
    caught = 0
    for phase in between:
        loop.plant = Plant(replace(parameters, retime_delay_s=phase, b_after_a=False))
        loop.plant.offset = offset
        try:
            await loop.cold_start(n)
        except CosimError:
            caught += 1
    check(caught > 0, f"none of {len(between)} arms between q1 and q2 failed without the R1 rule")
    return (f"S right at all {SWEEP_POINTS} phases of q1, start code {start_code}; without the R1 rule "
            f"{caught} of {len(between)} arms between q1 and q2 fail")


async def fine_end_case(loop, n, end):
    """Preset start in the last band with the target near one end of the fine range, so no coarse move is left."""
    parameters = loop.parameters
    table = parameters.table()
    coarse, low, fraction = (len(table) - 1, 254, 0.6) if end == "top" else (0, 0, 0.4)
    frequency = table[coarse, low] + fraction * (table[coarse, low + 1] - table[coarse, low])
    scale = n * parameters.reference_hz / frequency
    loop.plant.offset = scale - 1
    # the preset is the inner code next to the target, so the loop settles towards the rail at both ends
    fine = 254 if end == "top" else 1
    s_laps = round(1 / parameters.reference_hz / parameters.step_at(4))
    kf_khz = round((table[coarse, 255] - table[coarse, 0]) / 255 * scale / 1e3)
    await loop.preset_start(n, coarse, fine, s_laps, kf_khz, round(parameters.coarse_step_lsb))
    worst = await watch(loop, 600)
    check(loop.controls.coarse == coarse, f"coarse code {loop.controls.coarse} rather than {coarse}")
    return f"held 600 cycles at coarse {coarse}, fine near {low + fraction}, error {worst * 1e12:.1f} ps"


async def beyond_range_case(loop, n, end, excess_lsb=3.0, move_cycles=2000, limit=4000):
    """Lock in the last band, then move the target past the end of the fine range: the rail must be flagged
    while the phase error is still inside the far-error window."""
    parameters = loop.parameters
    table = parameters.table()
    coarse, fine, edge, inner = (len(table) - 1, 200, 255, 254) if end == "top" else (0, 55, 0, 1)
    start_offset = n * parameters.reference_hz / table[coarse, fine] - 1
    lsb = abs(table[coarse, edge] - table[coarse, inner])
    beyond = table[coarse, edge] + (lsb if end == "top" else -lsb) * excess_lsb
    stop_offset = n * parameters.reference_hz / beyond - 1
    loop.plant.offset = start_offset
    s_laps = round(1 / parameters.reference_hz / parameters.step_at(4))
    kf_khz = round(lsb * (1 + start_offset) / 1e3)
    await loop.preset_start(n, coarse, fine, s_laps, kf_khz, round(parameters.coarse_step_lsb))
    await watch(loop, 300)

    events = loop.lock_lost_events
    step = parameters.step_at(loop.controls.trim)
    worst = 0.0
    for index in range(limit):
        fraction = min(1.0, index / move_cycles)
        loop.plant.offset = start_offset + fraction * (stop_offset - start_offset)
        await loop.cycle()
        if loop.lock_lost_events > events:
            break
        error = loop.plant.error
        worst = max(worst, abs(error) if not math.isnan(error) else math.inf)
    check(loop.lock_lost_events > events, f"a target {excess_lsb:g} LSB past the {end} of the range was not flagged")
    check(worst <= LOSS_LAPS * step, f"flagged only after the phase error reached {worst * 1e12:.1f} ps, "
                                     f"past the far-error window of {LOSS_LAPS} laps")
    return f"flagged {index} cycles into the move, phase error at most {worst * 1e12:.1f} ps"


async def out_of_range_case(loop, n, retry_n):
    """A cold start at an N that the plant's DCO cannot reach must end in RANGE with the flag in STATUS, stay
    there without lock, and leave it for a new N that the DCO reaches."""
    parameters = loop.parameters
    inside, span = reachable(parameters, n)
    check(not inside, f"N x 250 MHz lies inside the plant's DCO range, {span}")
    await loop.start()
    await loop.write(DIVN, n)
    await loop.write(CTRL, ENABLE)
    start = loop.plant.time
    locked = False
    for _ in range(LOCK_LIMIT):
        await loop.cycle()
        locked |= bool(loop.lock)
        if loop.state == RANGE_STATE or loop.cal_fail:
            break
    check(not loop.cal_fail, f"cal_fail set (state {loop.state})")
    check(loop.state == RANGE_STATE, f"no RANGE within {LOCK_LIMIT} cycles (state {loop.state})")
    flagged = (loop.plant.time - start) * 1e6
    await loop.run(2)
    codes = (loop.controls.coarse, loop.controls.fine)
    end = (len(parameters.table()) - 1, 255) if n * parameters.reference_hz > parameters.table().max() else (0, 0)
    check(codes == end, f"parked at coarse {codes[0]} and fine {codes[1]} rather than {end}")
    for _ in range(PARK_CYCLES):
        await loop.cycle()
        locked |= bool(loop.lock)
        check(loop.state == RANGE_STATE, f"left RANGE for state {loop.state} with N unchanged")
        check((loop.controls.coarse, loop.controls.fine) == codes, "codes moved in RANGE")
    check(not locked, "lock was reported")
    status = await loop.read(STATUS)
    check(status & RANGE_FLAG and not status & 5, f"STATUS reads {status:#06x}")

    await loop.write(DIVN, retry_n)
    start = loop.plant.time
    await wait_lock(loop)
    relocked = (loop.plant.time - start) * 1e6
    worst = await watch(loop, 200)
    check(not (await loop.read(STATUS)) & RANGE_FLAG, "the range flag stayed set in lock")
    return (f"RANGE {flagged:.2f} us after enable at coarse {codes[0]}, fine {codes[1]}, no lock in "
            f"{PARK_CYCLES} cycles parked; N = {retry_n} then locked {relocked:.2f} us after the write, "
            f"error {worst * 1e12:.1f} ps")


async def run_case(loop, name, function, arguments):
    """A case's outcome: passed, detail and CPU seconds of the simulator process."""
    began = time.process_time()
    try:
        detail = await globals()[function](loop, **arguments)
        passed = True
    except (CaseFailure, CosimError) as error:
        detail, passed = str(error), False
    return {"name": name, "passed": passed, "detail": detail, "cpu_s": time.process_time() - began}


# cases that this design is known to miss, printed and listed on the pending list, never counted as a pass; a
# listed case that passes counts as a failure until it is taken off the list
LISTED_MISSES = {"tt:fine_top_end": "case_logic_fine_top_end_tt"}


# bench side
@dataclass
class Case:
    name: str
    corner: str
    function: str
    arguments: dict = field(default_factory=dict)
    changes: dict = field(default_factory=dict)
    job: str = "main"


def cases(mode="cold"):
    """Every case of one start mode. The cases that take no mode are listed with the cold starts only."""
    if mode == "preset":
        return [replace(case, name=f"{case.name}_preset", job=f"{case.job}_preset",
                        arguments={**case.arguments, "mode": "preset"})
                for case in cases("cold") if "mode" in case.arguments]
    listed = []
    for corner in CORNERS:
        for n in (20, 24, 30):
            listed.append(Case(f"cold_start_n{n}", corner, "cold_start_case", {"n": n}, job=f"start_{corner}"))
    listed += [
        # T1/step of 30 and 18 at tt (T1 of 105.3 ps) with a trim too weak to correct it; these and the synthetic
        # TDCs below take the linear trim law of trim_step_s in place of the corner's measured table
        Case("t1_over_step_30", "tt", "never_lock_case", {"n": 24},
             {"step_s": 3.51e-12, "slow_period_s": 105.3e-12, "trim_step_s": 0.02e-12, "trim_table": ()}),
        Case("t1_over_step_18", "tt", "never_lock_case", {"n": 24},
             {"step_s": 5.85e-12, "slow_period_s": 105.3e-12, "trim_step_s": 0.02e-12, "trim_table": ()}),
        # working TDCs near either end of S, with T1 kept between a half and one period of the start code
        Case("s_high_t1_53ps", "ff_cold", "s_end_case", {"n": 24, "low": 1650, "high": 2350},
             {"step_s": 2.21e-12, "slow_period_s": 53e-12, "trim_step_s": 0.56e-12, "trim_table": ()},
             job="start_ff_cold"),
        Case("s_low_t1_155ps", "ss_hot", "s_end_case", {"n": 24, "low": 470, "high": 700},
             {"step_s": 6.45e-12, "slow_period_s": 155e-12, "trim_step_s": 1.33e-12, "trim_table": ()},
             job="start_ss_hot"),
    ]
    # the rings of the sign-off run of a1486ea, whose start code runs at 1.64 T1 at tt and 1.78 T1 at ss_hot, past
    # the slow ring's high time after the passed edge, and a ring of 62 ps at tt, past which two slow edges pass;
    # the corner's measured trim table is scaled to these at code 4
    listed += [
        Case("start_1p64_t1", "tt", "normalisation_case", {"n": 24}, {"step_s": 4.14e-12, "slow_period_s": 88.4e-12}),
        Case("start_1p78_t1", "ss_hot", "normalisation_case", {"n": 24}, {"step_s": 5.60e-12, "slow_period_s": 125.3e-12},
             job="start_ss_hot"),
        Case("start_two_edges_passed", "tt", "normalisation_case", {"n": 24},
             {"step_s": 2.90e-12, "slow_period_s": 62e-12}),
    ]
    listed += [
        Case("collapsed_step_1p1ps", "tt", "never_lock_case", {"n": 24},
             {"step_s": 1.1e-12, "trim_step_s": 0.1e-12, "trim_table": ()}),
        Case("collapsed_step_0p3ps", "tt", "never_lock_case", {"n": 24},
             {"step_s": 0.3e-12, "trim_step_s": 0.03e-12, "trim_table": ()}),
        Case("done_low_from_reset", "tt", "never_lock_case", {"n": 24, "done_low": True, "mode": mode}),
        Case("divn_refused", "tt", "divn_refused_case", {"mode": mode}),
        Case("n_30_to_20_locked", "tt", "n_change_case", {"first": 30, "second": 20, "mode": mode}),
        Case("relock", "tt", "relock_case", {"mode": mode}),
        Case("loss_of_lock_recovery", "tt", "loss_case", {"mode": mode}),
        Case("done_low_in_lock", "tt", "done_low_in_lock_case", {"mode": mode}),
        Case("beyond_top_flagged", "tt", "beyond_range_case", {"n": 30, "end": "top"}),
        Case("beyond_bottom_flagged", "tt", "beyond_range_case", {"n": 20, "end": "bottom"}),
        Case("n30_above_dco_range_flagged", "tt", "out_of_range_case", {"n": 30, "retry_n": 24}, {"fmax_hz": 7.4e9}),
        Case("n20_below_dco_range_flagged", "tt", "out_of_range_case", {"n": 20, "retry_n": 24}, {"fmin_hz": 5.1e9}),
    ]
    # at ff_cold the move of the tt cases gives a tracking error of about 45 ps, past the 16 laps of a 2.43 ps
    # step while the target is still inside the range, so the slow and fast corners move at half the rate
    for corner in CORNERS[1:]:
        listed += [
            Case("beyond_top_half_rate_flagged", corner, "beyond_range_case",
                 {"n": 30, "end": "top", "move_cycles": 4000, "limit": 8000}),
            Case("beyond_bottom_half_rate_flagged", corner, "beyond_range_case",
                 {"n": 20, "end": "bottom", "move_cycles": 4000, "limit": 8000}),
        ]
    for target in HOLD_TARGETS_NS:
        listed.append(Case(f"hold_release_{target:+.2f}ns", "tt", "hold_case", {"target_ns": target, "mode": mode},
                           job="hold"))
    for corner in CORNERS:
        listed += [
            Case("fine_top_end", corner, "fine_end_case", {"n": 30, "end": "top"}, job=f"start_{corner}"),
            Case("fine_bottom_end", corner, "fine_end_case", {"n": 20, "end": "bottom"}, job=f"start_{corner}"),
        ]
    listed += [
        Case("cal_arm_sweep_n20", "tt", "arm_sweep_case", {"n": 20}, job="sweep"),
        Case("ramp_n20_counts_high_first", "tt", "ramp_case", {"n": 20}, {"count_error": "alternate"}, job="ramp"),
        Case("ramp_n20_counts_low_first", "tt", "ramp_case", {"n": 20}, {"count_error": "alternate_low"},
             job="ramp_low"),
        Case("ramp_n20_counts_high_first", "ss_hot", "ramp_case", {"n": 20}, {"count_error": "alternate"},
             job="ramp_ss_hot"),
        Case("ramp_n20_counts_high_first", "ff_cold", "ramp_case", {"n": 20}, {"count_error": "alternate"},
             job="ramp_ff_cold"),
    ]
    return listed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes, rtl = ("cold", "preset"), None
    if argv and argv[0] in ("--cold", "--preset"):
        modes, argv = (argv[0][2:],), argv[1:]
    if argv and argv[0] == "--rtl":
        rtl, argv = argv[1], argv[2:]
    selected = [case for mode in modes for case in cases(mode)]
    if argv:
        selected = [case for case in selected if any(word in f"{case.corner}:{case.name}" for word in argv)]
    corners = {corner: plant_parameters(corner) for corner in CORNERS}

    jobs = {}
    for case in selected:
        parameters = replace(corners[case.corner], **case.changes)
        arguments = {"name": f"{case.corner}:{case.name}", "function": case.function, "arguments": case.arguments}
        jobs.setdefault(case.job, []).append(("benches.logic:run_case", parameters, arguments))

    # the long jobs first, so that two processes stay busy to the end
    jobs = dict(sorted(jobs.items(), key=lambda item: not item[0].startswith(("ramp", "sweep"))))
    began = time.time()
    try:
        cosim.build(rtl=rtl)
        results = cosim.run_parallel(jobs, name_prefix="logic")
    except CosimError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    found = {}
    for name, scenarios in jobs.items():
        for (_, _, arguments), (status, value) in zip(scenarios, results[name]):
            if status != "ok":
                value = {"name": arguments["name"], "passed": False, "detail": value.strip().splitlines()[-1],
                         "cpu_s": math.nan}
            found[arguments["name"]] = value
    outcomes = [found[f"{case.corner}:{case.name}"] for case in selected]

    width = max(len(outcome["name"]) for outcome in outcomes)
    failures, misses = 0, []
    for outcome in outcomes:
        listed = LISTED_MISSES.get(outcome["name"])
        verdict = "pass" if outcome["passed"] else "miss" if listed else "FAIL"
        print(f"{outcome['name']:<{width}}  {verdict}  {outcome['cpu_s']:6.1f} s  {outcome['detail']}")
        if listed and outcome["passed"]:
            print(f"{outcome['name']} passes but is listed as a miss ({listed}); take it off the list")
        if listed and not outcome["passed"]:
            misses.append(f"listed miss ({listed}): {outcome['name']}, {outcome['detail']}")
        failures += int(outcome["passed"] == bool(listed))
    print(f"simulator CPU {cosim.child_cpu_seconds():.0f} s, wall {time.time() - began:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"listed_misses = {len(misses)}")
    for line in misses:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
