from collections import deque
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from model import loop, noise
from model.tdc import OperatingPoint

# first pass: broad tones for a rough gain; second pass: tones about each lane's own -3 dB point
BROAD_TONES_HZ = (1.5e6, 3e6, 6e6, 12e6)
NEAR_RATIOS = (0.85, 1.0, 1.18)
# each tone's rms against the DCO's walk in one cycle (first pass) and against the measured spread in front of
# the TDC (second pass), both about 0.1 ps at tt beside a spread of 0.9 ps
BROAD_TONE_RATIO = 0.35
NEAR_TONE_RATIO = 0.12
BROAD_CYCLES = 8192
NEAR_CYCLES = 131072


@dataclass
class Lanes:
    """Many locked loops run side by side, one column a loop: the kept errors and codes (or None), the sums
    of the error and of the modulation against each lane's tones over the kept cycles, the rms error in front
    of the TDC over the kept cycles, and the calibration multipliers at the end."""
    error_s: np.ndarray | None
    half_laps: np.ndarray | None
    spread_s: np.ndarray
    error_tones: np.ndarray | None
    modulation_tones: np.ndarray | None
    multiplier: np.ndarray | None


def locked_lanes(cases, quantiser, standard_walk, standard_white, walk_scale, white_scale, tones_hz=None,
                 tone_rms_s=0.0, driven=None, calibration=None, cycles_kept=None, keep=True):
    """The cycle-level locked loop of loop.simulate with noise.locked_run's noise, for every case at once.

    cases is a list of LoopParameters that share the quantiser and the latency. standard_walk and standard_white
    are unit normal draws (cycles long), scaled for each lane by walk_scale and white_scale, so lanes with the
    same seed see the same noise. tones_hz (lanes by tones) phase-modulates the reference edges of the lanes
    with the sign in driven, each tone at its lane's tone_rms_s, and the error and the modulation are summed
    against every lane's tones on the fly over the kept cycles. The filter is loop.Filter's tracking path done on
    arrays, with the gain calibration when given, and a test holds it to loop.simulate bit for bit."""
    lanes = len(cases)
    latency = cases[0].latency_cycles
    if any(case.latency_cycles != latency for case in cases):
        raise ValueError("every lane must have the same latency")
    if any(case.calibration not in (None, calibration) for case in cases):
        raise ValueError("a lane's own gain calibration differs from the one the lanes run")
    cycles = standard_walk.size
    kept = cycles if cycles_kept is None else cycles_kept
    first = cycles - kept

    coefficients = np.array([case.coefficients() for case in cases], dtype=np.int64)
    kp, ki = coefficients[:, 0], coefficients[:, 1]
    kf = np.array([case.kf_hz for case in cases])
    n = np.array([case.n for case in cases], dtype=float)
    target = np.array([case.frequency for case in cases])
    period = cases[0].period
    walk_scale = np.broadcast_to(np.asarray(walk_scale, dtype=float), (lanes,))
    white_scale = np.broadcast_to(np.asarray(white_scale, dtype=float), (lanes,))

    # tone phasors, turned by one cycle's angle at every edge
    if tones_hz is not None:
        tones_hz = np.asarray(tones_hz, dtype=float)
        driven = np.ones(lanes) if driven is None else np.asarray(driven, dtype=float)
        tone_rms_s = np.broadcast_to(np.asarray(tone_rms_s, dtype=float), (lanes,))
        turn = np.exp(2j * np.pi * tones_hz * period)
        phasor = np.exp(1j * 1.7 * np.arange(tones_hz.shape[1]))[None, :] * np.ones((lanes, 1))
        error_tones = np.zeros(tones_hz.shape, dtype=complex)
        modulation_tones = np.zeros(tones_hz.shape, dtype=complex)

    integral = np.full(lanes, 128 << 24, dtype=np.int64)
    accumulator = np.zeros(lanes, dtype=np.int64)
    lfsr = 0xACE1
    fine = np.full(lanes, 128, dtype=np.int64)
    pending = deque()
    state = None if calibration is None else calibration.start(lanes)

    error = np.zeros(lanes)
    first_moment = np.zeros(lanes)
    second_moment = np.zeros(lanes)
    errors = np.empty((kept, lanes)) if keep else None
    codes = np.empty((kept, lanes), dtype=np.int64) if keep else None
    for k in range(cycles):
        white = standard_white[k] * white_scale
        if tones_hz is not None:
            modulation = np.sqrt(2) * tone_rms_s * phasor.imag.sum(axis=1)
            white = white - modulation * driven
        seen = error + white
        half = quantiser.half_laps(seen).astype(np.int64)
        if k >= first:
            first_moment += seen
            second_moment += seen * seen
            if keep:
                errors[k - first] = error
                codes[k - first] = half
            if tones_hz is not None:
                error_tones += error[:, None] * phasor.conj()
                modulation_tones += modulation[:, None] * phasor.conj()
        if tones_hz is not None:
            phasor = phasor * turn
        pending.append(half)

        frequency = target + kf * (fine - 128)
        error = error + (n / frequency - period)
        error = error + standard_walk[k] * walk_scale

        if len(pending) >= latency:
            code = pending.popleft()
            gain_p, gain_i = (kp, ki) if state is None else state.gains(kp, ki, code)
            magnitude = np.abs(code)
            proportional = np.where(code < 0, -gain_p * magnitude, gain_p * magnitude)
            increment = np.where(code < 0, -gain_i * magnitude, gain_i * magnitude)
            integral = np.clip(integral + increment, 0, loop.Filter.INTEGRAL_MAX)
            value = np.clip(integral + proportional, 0, loop.Filter.VALUE_MAX) >> 18
            total = accumulator + ((value & 0x3F) << 1) + (lfsr & 1)
            fine = np.minimum((value >> 6) + (total >> 7), 255)
            accumulator = total & 0x7F
            lfsr = (lfsr >> 1) ^ 0xB400 if lfsr & 1 else lfsr >> 1
    if tones_hz is None:
        error_tones = modulation_tones = None
    spread = np.sqrt(np.maximum(second_moment / kept - (first_moment / kept) ** 2, 0.0))
    return Lanes(errors, codes, spread, error_tones, modulation_tones, None if state is None else state.multiplier())


def standard_draws(cycles, seed):
    """Unit normal draws in the order noise.locked_run takes them, walk first."""
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, 1.0, cycles), generator.normal(0.0, 1.0, cycles)


def walk_rms(case, sources):
    """Random walk of the DCO's phase over one reference cycle, as noise.locked_run draws it."""
    return np.sqrt(sources.dco_thermal_s * case.period / 2)


def on_bins(frequencies_hz, period, cycles):
    """Tones moved onto whole cycles of the analysis window, so that none leaks into another."""
    bins = np.maximum(np.round(np.asarray(frequencies_hz) * period * cycles), 1)
    return bins / (period * cycles)


def measured_transfers(cases, sources, walk_scales, tones_hz, tone_rms_s, calibration=None, cycles=NEAR_CYCLES,
                       settle=noise.SETTLE_CYCLES, seed=1):
    """Jitter transfer of every lane at its tones, measured much as noise.jitter_transfer_run does it: the
    reference is phase-modulated and read at the divider edge. Each lane runs twice on the same noise, modulated
    with opposite signs, and half the difference is taken, so the noise cancels while the two runs' decisions
    agree and adds only half its variance once they part. Returns the tones on their bins, the transfers (lanes
    by tones), the spread in front of the TDC with the tones and the calibration multipliers."""
    lanes = len(cases)
    walk, white = standard_draws(cycles + settle, seed)
    tones = on_bins(tones_hz, cases[0].period, cycles)
    run = locked_lanes(cases + cases, cases[0].quantiser(), walk, white, np.tile(walk_scales, 2),
                       np.hypot(sources.reference_s, sources.tdc_s), np.vstack((tones, tones)),
                       np.tile(tone_rms_s, 2), driven=np.repeat([-1.0, 1.0], lanes), calibration=calibration,
                       cycles_kept=cycles, keep=False)
    response = (run.error_tones[lanes:] - run.error_tones[:lanes]) / 2
    transfers = response / run.modulation_tones[lanes:]
    multipliers = None if run.multiplier is None else run.multiplier[lanes:]
    return tones, transfers, run.spread_s[lanes:], multipliers


def unit_loop(case, frequencies):
    """Open-loop gain of the case at a TDC gain of one half lap per second."""
    return loop.responses(case, OperatingPoint(0.0, 1.0, 0.0), frequencies)[0]


def fitted_gain(case, frequencies, transfer, magnitude=False, near=None):
    """The TDC gain, half laps per second, for which the linear loop's jitter transfer comes nearest the
    measured one at the tones, by least squares on the complex values or on the magnitudes. A fit on the
    magnitudes alone is held within a factor of two of a gain near, because an unstable loop's peaking can
    match them too."""
    unit = unit_loop(case, frequencies)
    linear = 2 / case.step_s
    bounds = (np.log(0.02), np.log(50.0)) if near is None else (np.log(near / linear / 2), np.log(2 * near / linear))

    def misfit(logarithm):
        value = linear * np.exp(logarithm) * unit
        model = value / (1 + value)
        if magnitude:
            return float(np.sum((np.abs(model) - np.abs(transfer)) ** 2))
        return float(np.sum(np.abs(model - transfer) ** 2))

    best = minimize_scalar(misfit, bounds=bounds, method="bounded", options=dict(xatol=1e-5))
    return linear * float(np.exp(best.x))


def fitted_point(gain):
    return OperatingPoint(0.0, gain, 0.0)


def loop_transfer_figures(cases, sources, walk_scales, calibration=None, seed=1, cycles=None, settle=None):
    """Bandwidth and phase margin of every lane from its cycle-level jitter transfer.

    A short first pass with broad tones gives each lane a rough TDC gain and so a rough -3 dB point. The second
    pass puts three tones at 0.85, 1 and 1.18 times that point, and the TDC gain is fitted to the measured
    magnitudes there, so the linear loop with that gain crosses -3 dB where the cycle-level loop does. The
    tones widen the spread in front of the TDC, and a sign detector's gain falls as the spread grows, so the
    fitted gain is raised by the ratio of the spread with the tones to the spread without them (the tones
    reach the TDC through 1 - H). The bandwidth is the -3 dB point of the linear loop with that gain, and the
    phase margin that of the same linear loop (filter, latency and DCO) at its unity-gain crossing. Returns
    bandwidths (Hz), margins (degrees), fitted gains and multipliers."""
    cycles = NEAR_CYCLES if cycles is None else cycles
    settle = noise.SETTLE_CYCLES if settle is None else settle
    walk_scales = np.asarray(walk_scales, dtype=float)
    broad = np.tile(BROAD_TONES_HZ, (len(cases), 1))
    tones, transfers, spreads, _ = measured_transfers(cases, sources, walk_scales, broad,
                                                      BROAD_TONE_RATIO * walk_scales, calibration,
                                                      min(BROAD_CYCLES, cycles), settle, seed)
    rough_gains = [fitted_gain(case, tones[index], transfers[index]) for index, case in enumerate(cases)]
    rough = [loop.bandwidth(case, fitted_point(gain)) for case, gain in zip(cases, rough_gains)]

    near = np.outer(rough, NEAR_RATIOS)
    tone_rms = NEAR_TONE_RATIO * spreads
    tones, transfers, spreads, multipliers = measured_transfers(cases, sources, walk_scales, near, tone_rms,
                                                                calibration, cycles, settle, seed)
    added = tone_rms ** 2 * np.sum(np.abs(1 - transfers) ** 2, axis=1)
    widening = spreads / np.sqrt(np.maximum(spreads ** 2 - added, 0.25 * spreads ** 2))
    bandwidths, margins, gains = [], [], []
    for index, case in enumerate(cases):
        gain = widening[index] * fitted_gain(case, tones[index], transfers[index], True, rough_gains[index])
        gains.append(gain)
        bandwidths.append(loop.bandwidth(case, fitted_point(gain)))
        margins.append(loop.phase_margin(case, fitted_point(gain)))
    return np.array(bandwidths), np.array(margins), np.array(gains), multipliers


def crossing_3db(frequencies, transfer):
    """-3 dB point of a measured jitter transfer, interpolated in log frequency between the two tones that
    straddle it."""
    frequencies = np.asarray(frequencies, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(transfer))) + 10 * np.log10(2)
    below = np.flatnonzero(level < 0)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the measured transfer does not cross -3 dB between its tones")
    index = below[0]
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    fraction = level[index - 1] / (level[index - 1] - level[index])
    return float(np.exp(low + fraction * (high - low)))
