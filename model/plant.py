import bisect
import math
import random
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

LAPS_FULL = 127
COUNT_MODULUS = 2048
TRIM_CODES = 8


@dataclass
class PlantParameters:
    """Everything a corner sets in the cycle-level plant.

    The DCO period is linear in the switched capacitance, so with no table the tuning law is
    1/f = 1/fmax_hz + (top - coarse) * R * tau + (255 - fine) * tau, with tau fixed by fmin_hz at codes 0.
    A `frequency_table` of shape (coarse_codes, 256) in Hz at the corner's temperature replaces the law.
    """

    corner: str = "tt"
    temperature_c: float = 25.0
    reference_hz: float = 250e6
    reference_duty: float = 0.5

    # dco
    fmin_hz: float = 2.8e9
    fmax_hz: float = 12.6e9
    coarse_step_lsb: float = 150.0
    coarse_codes: int = 128
    frequency_table: np.ndarray | None = None
    slope_per_kelvin: float = -0.0009
    start_delay_s: float = 20e-12
    # rms of the random walk of the DCO's edge time over one reference period, drawn with `seed`
    jitter_s: float = 0.0
    seed: int = 1
    retime_delay_s: float = 15e-12

    # tdc, step and slow period at the centre trim code 4. trim_table holds the slow period and the step at each
    # trim code as the tdc bench measured them, code 0 first, scaled to step_s and slow_period_s at code 4; without
    # it each trim code adds trim_step_s to both
    step_s: float = 3.8e-12
    slow_period_s: float = 90e-12
    trim_step_s: float = 0.4e-12
    trim_table: tuple = ()
    conversion_overhead_s: float = 150e-12
    rearm_delay_s: float = 240e-12
    transfer_errors_s: tuple = ()
    transfer_codes: tuple = ()
    # slow ring's high time over its period: a fast edge that rises while the slow ring is high is judged behind
    # the slow edge before it, and otherwise ahead of the next one
    slow_high_fraction: float = 0.48
    # the R1 rule, and the stop on the first catch that the (m + 1)-th catch rule replaced
    b_after_a: bool = True
    stop_on_first_catch: bool = False

    # fcnt: "edges" counts the DCO edges in the window, "high" and "low" round every window up or down,
    # "alternate" rounds them up and down in turn, "alternate_low" starts with down
    count_error: str = "edges"

    source: dict = field(default_factory=dict)

    def frequency(self, coarse, fine):
        if self.frequency_table is not None:
            return float(self.frequency_table[coarse, fine])
        top = self.coarse_codes - 1
        tau = (1 / self.fmin_hz - 1 / self.fmax_hz) / (top * self.coarse_step_lsb + 255)
        return 1 / (1 / self.fmax_hz + ((top - coarse) * self.coarse_step_lsb + 255 - fine) * tau)

    def table(self):
        if self.frequency_table is not None:
            return np.asarray(self.frequency_table, dtype=float)
        coarse = np.arange(self.coarse_codes)[:, None]
        fine = np.arange(256)[None, :]
        return np.vectorize(self.frequency)(coarse, fine).astype(float)

    def __post_init__(self):
        if self.trim_table:
            if len(self.trim_table) != TRIM_CODES or any(len(entry) != 2 for entry in self.trim_table):
                raise ValueError(f"trim_table needs a slow period and a step for each of {TRIM_CODES} codes")
            if self.trim_table[4][1] <= 0 or min(entry[0] for entry in self.trim_table) <= 0:
                raise ValueError("trim_table needs positive slow periods and a positive step at code 4")

    def step_at(self, trim):
        if self.trim_table:
            return self.step_s * self.trim_table[trim][1] / self.trim_table[4][1]
        return self.step_s + (trim - 4) * self.trim_step_s

    def slow_period_at(self, trim):
        if self.trim_table:
            return self.slow_period_s * self.trim_table[trim][0] / self.trim_table[4][0]
        return self.slow_period_s + (trim - 4) * self.trim_step_s

    def start_code(self, target_hz=6.0e9):
        table = self.table()
        return int(np.argmin(np.abs(table[:, 128] - target_hz)))


def table_from(frequency, coarse_codes=128):
    """Tabulate a tuning fit's frequency(coarse, fine) for `PlantParameters.frequency_table`."""
    return np.array([[frequency(c, f) for f in range(256)] for c in range(coarse_codes)], dtype=float)


def load(path):
    """Plant parameters from a case file: a [plant] table of fields and a [source] table naming the run of each."""
    data = tomllib.loads(Path(path).read_text())
    if "plant" not in data:
        raise ValueError(f"{path} has no [plant] table")
    known = {item.name for item in fields(PlantParameters)}
    unknown = set(data["plant"]) - known
    if unknown:
        raise ValueError(f"{path}: unknown plant fields {sorted(unknown)}")
    values = dict(data["plant"])
    for name in ("transfer_errors_s", "transfer_codes"):
        if name in values:
            values[name] = tuple(values[name])
    if "trim_table" in values:
        values["trim_table"] = tuple(tuple(float(value) for value in entry) for entry in values["trim_table"])
    missing = set(values) - set(data.get("source", {})) - {"corner"}
    if missing:
        raise ValueError(f"{path}: no source given for {sorted(missing)}")
    return PlantParameters(**values, source=data.get("source", {}))


@dataclass
class Controls:
    dco_en: int = 0
    coarse: int = 0
    fine: int = 128
    n: int = 24
    cal: int = 0
    first: int = 0
    clr: int = 0
    trim: int = 4
    fcnt_en: int = 0
    fcnt_clr: int = 1


@dataclass
class Conversion:
    armed: float
    start_a: float = math.nan
    start_b: float = math.nan
    laps: int = 0
    sign: int = 1
    catch: float = math.inf
    overflow: bool = False


class Plant:
    """The DCO, divider, retiming, TDC and counter, advanced one reference cycle at a time.

    `step(controls)` takes the codes set at the rising reference edge t_k and returns the TDC and counter
    outputs that CTRL samples at t_k+1."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.table = parameters.table()
        self.rows = self.table.tolist()
        self.transfer = None
        if parameters.transfer_codes:
            errors = np.asarray(parameters.transfer_errors_s, dtype=float) / parameters.step_s
            codes = np.asarray(parameters.transfer_codes, dtype=int)
            if len(errors) != len(codes) or np.any(codes == 0) or not np.all(np.isfinite(errors)):
                raise ValueError("the transfer curve needs one nonzero code for each finite error")
            order = np.argsort(errors)
            errors, codes = errors[order], codes[order]
            self.transfer = (errors.tolist(), codes.tolist())
        self.period = 1 / parameters.reference_hz
        self.random = random.Random(parameters.seed)

        self.time = 0.0
        self.cycle = 0
        self.phase = 0.0
        self.running = False
        self.next_divide = None
        self.edges = []
        self.frequency_now = 0.0

        self.temperature_start = parameters.temperature_c
        self.temperature_rate = 0.0
        self.temperature_stop = parameters.temperature_c
        self.ramp_start = 0.0
        self.offset = 0.0

        self.conversion = None
        self.last_clr = 0
        self.last_cal = 0

        self.count = 0
        self.count_base = 0
        self.window = None
        self.windows = 0

        self.error = math.nan

    # environment
    def temperature(self, time=None):
        if not self.temperature_rate:
            return self.temperature_start
        time = self.time if time is None else time
        value = self.temperature_start + self.temperature_rate * (time - self.ramp_start)
        low, high = sorted((self.temperature_start, self.temperature_stop))
        return min(max(value, low), high)

    def ramp(self, start_c, stop_c, duration_s):
        self.temperature_start = start_c
        self.temperature_stop = stop_c
        self.temperature_rate = (stop_c - start_c) / duration_s
        self.ramp_start = self.time

    def hold_temperature(self, value_c):
        self.temperature_start = self.temperature_stop = value_c
        self.temperature_rate = 0.0

    def divider_phase(self):
        """The last divider edge against the nearest reference edge, from -T/2 to T/2, or NaN before any edge."""
        if not self.edges:
            return math.nan
        offset = (self.edges[-1][0] - self.time) % self.period
        return offset - self.period if offset > self.period / 2 else offset

    def shift(self, seconds):
        """Move every later divider edge by `seconds`, positive later, as a phase step of the DCO."""
        if self.next_divide is not None and self.frequency_now:
            self.next_divide += seconds * self.frequency_now

    def dco_frequency(self, coarse, fine):
        parameters = self.parameters
        # the period is taken as linear in temperature, as a ring's is, with the given slope at the corner
        stretch = 1 - parameters.slope_per_kelvin * (self.temperature() - parameters.temperature_c)
        if stretch <= 0:
            raise ValueError(f"a slope of {parameters.slope_per_kelvin} per kelvin stops the DCO at {self.temperature()} C")
        drift = 1 / stretch
        # a coarse code past the last band of a smaller bank reads as its last band
        coarse = min(coarse, len(self.rows) - 1)
        return self.rows[coarse][fine] * drift * (1 + self.offset)

    # dco, divider and retiming
    def _advance(self, controls):
        start, stop = self.time, self.time + self.period
        if not controls.dco_en:
            self.running = False
            self.frequency_now = 0.0
            return
        if not self.running:
            self.running = True
            start += self.parameters.start_delay_s
            if self.next_divide is None:
                self.next_divide = float(controls.n)
        frequency = self.dco_frequency(controls.coarse, controls.fine)
        self.frequency_now = frequency
        end_phase = self.phase + frequency * (stop - start)
        if self.parameters.jitter_s:
            end_phase += self.random.gauss(0.0, self.parameters.jitter_s * frequency)
        rate = (end_phase - self.phase) / (stop - start)
        while self.next_divide <= end_phase:
            moment = start + (self.next_divide - self.phase) / rate
            self.edges.append((moment + self.parameters.retime_delay_s, 1 / rate))
            self.next_divide += controls.n
        self.phase = end_phase
        if len(self.edges) > 64:
            del self.edges[:-32]

    def _first_edge(self, after, late=0):
        """The first retimed divider edge (late = 0, q1) or the edge one DCO period later (late = 1, q2)."""
        best = math.inf
        for moment, period in reversed(self.edges):
            edge = moment + late * period
            if edge < after:
                if moment + period < after:
                    break
                continue
            best = min(best, edge)
        return best

    # tdc
    def _quantise(self, error, step):
        """Laps and sign of an error: the measured transfer near zero where given, in units of the step at trim 4,
        else the Vernier rule of ceil(|e|/step) laps, never zero."""
        if self.transfer and abs(error) <= 5 * step:
            errors, codes = self.transfer
            scaled = error / step
            index = bisect.bisect_left(errors, scaled)
            if index == len(errors) or index > 0 and scaled - errors[index - 1] < errors[index] - scaled:
                index -= 1
            code = codes[index]
            return abs(code), int(code > 0)
        return max(1, math.ceil(abs(error) / step - 1e-9)), int(error >= 0)

    def judged(self, interval, trim, ahead):
        """Laps to the stop of a start interval d, where the stop needs fast lap j judged ahead of slow edge
        j + ahead, modulo the 4 states of the lap codes, from lap 1 on; None when no lap up to the overflow stops.

        Fast lap j rises d + j T2 after the slow release, and slow edge k at k T1."""
        step = self.parameters.step_at(trim)
        slow = self.parameters.slow_period_at(trim)
        high = self.parameters.slow_high_fraction * slow
        for lap in range(1, LAPS_FULL + 2):
            moment = interval + lap * (slow - step)
            behind = math.floor(moment / slow)
            if moment - behind * slow >= high and (behind + 1 - lap - ahead) % 4 == 0:
                return lap
        return None

    def catches(self, interval, trim=4):
        """Laps to the first catch and to the stop of a start interval, and the slow edges m = floor(d/T1) that
        pass before the fast ring starts.

        The stop is the catch of slow edge j on fast lap j, after d/step laps. The first catch is that of slow
        edge j + 1, the edge after the first one that passed, after (d - T1)/step laps whatever m is, so with m of
        1 or more the laps between the two are T1/step."""
        return self.judged(interval, trim, 1), self.judged(interval, trim, 0), math.floor(
            interval / self.parameters.slow_period_at(trim))

    def _convert(self, conversion, trim, first=False):
        step = self.parameters.step_at(trim)
        fast = self.parameters.slow_period_at(trim) - step
        later = max(conversion.start_a, conversion.start_b)
        interval = abs(conversion.start_b - conversion.start_a)
        if step <= 0:
            # a fast ring no faster than the slow one never catches it, so the counter overflows
            conversion.laps, conversion.sign = LAPS_FULL + 1, int(conversion.start_b >= conversion.start_a)
        else:
            conversion.laps, conversion.sign = self._quantise(conversion.start_b - conversion.start_a, step)
            if first:
                conversion.laps = self.judged(interval, trim, 1) or LAPS_FULL + 1
            elif self.parameters.stop_on_first_catch and interval >= self.parameters.slow_period_at(trim):
                slow = self.parameters.slow_period_at(trim)
                conversion.laps = max(1, math.ceil((interval - math.floor(interval / slow) * slow) / step - 1e-9))
        conversion.overflow = conversion.laps > LAPS_FULL
        conversion.catch = later + conversion.laps * fast + self.parameters.conversion_overhead_s
        conversion.fast = fast

    def _read(self, conversion, moment):
        """laps, sign and done of a conversion as its counter stands at a moment."""
        if conversion is None or math.isnan(conversion.start_a) and math.isnan(conversion.start_b):
            return 0, 1, 0
        if math.isnan(conversion.start_b):
            return 0, 1, 0
        if math.isnan(conversion.start_a):
            return 0, 0, 0
        later = max(conversion.start_a, conversion.start_b)
        if moment < later:
            return 0, conversion.sign, 0
        if not conversion.overflow and moment >= conversion.catch:
            return conversion.laps, conversion.sign, 1
        laps = int((moment - later) / conversion.fast) % (LAPS_FULL + 1)
        return laps, conversion.sign, 0

    def _normal(self, controls):
        duty = self.parameters.reference_duty
        capture = self.time + duty * self.period
        armed = self.time - (1 - duty) * self.period + self.parameters.rearm_delay_s
        conversion = Conversion(armed=armed, start_a=self.time)
        edge = self._first_edge(armed)
        if edge <= capture:
            conversion.start_b = edge
            self._convert(conversion, controls.trim)
            self.error = edge - self.time
        else:
            self.error = math.nan
        return self._read(conversion, capture)

    def _calibration(self, controls):
        sample = self.time + self.period
        if controls.clr:
            self.conversion = None
            return 0, 1, 0
        if self.last_clr or self.conversion is None and not self.last_cal:
            # armed as clr falls, or on entering calibration mode
            self.conversion = Conversion(armed=self.time)
        conversion = self.conversion
        if conversion is None:
            return 0, 1, 0
        if math.isnan(conversion.start_a):
            first = self._first_edge(conversion.armed)
            if first <= sample:
                conversion.start_a = first
                if self.parameters.b_after_a:
                    conversion.start_b = self._first_edge(first, late=1)
                else:
                    conversion.start_b = self._first_edge(conversion.armed, late=1)
                self._convert(conversion, controls.trim, first=controls.first)
        return self._read(conversion, sample)

    # fcnt
    def _counter(self, controls, before, after):
        if controls.fcnt_clr:
            self.count = 0
            self.window = None
        elif controls.fcnt_en:
            if self.window is None:
                self.window = before
                self.count_base = self.count
            self.count = self.count_base + math.floor(after) - math.floor(self.window)
        elif self.window is not None:
            # the window closes on the edge where fcnt_en is seen low
            self.count = self.count_base + self._round(before - self.window, before)
            self.window = None
            self.windows += 1
        return (-self.count) % COUNT_MODULUS

    def _round(self, cycles, end):
        mode = self.parameters.count_error
        if mode == "alternate":
            mode = "high" if self.windows % 2 == 0 else "low"
        elif mode == "alternate_low":
            mode = "low" if self.windows % 2 == 0 else "high"
        if mode == "edges":
            return math.floor(end) - math.floor(self.window)
        if mode == "high":
            return math.floor(cycles) + 1
        if mode == "low":
            return math.ceil(cycles) - 1
        raise ValueError(f"unknown count_error {mode!r}")

    def step(self, controls):
        """Advance from the rising reference edge where `controls` were set to the next one."""
        before = self.phase
        self._advance(controls)

        if controls.cal:
            laps, sign, done = self._calibration(controls)
        else:
            self.conversion = None
            laps, sign, done = self._normal(controls) if not controls.clr else (0, 1, 0)
        self.last_clr = controls.clr
        self.last_cal = controls.cal
        fcnt = self._counter(controls, before, self.phase)

        self.time += self.period
        self.cycle += 1
        return laps, sign, done, fcnt
