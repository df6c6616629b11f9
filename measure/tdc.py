import numpy as np

# a shorter span reads the step long, because the bins next to zero are a larger share of it (a 10 ps step
# over +-60 ps read 10.32 ps)
CODES_A_SIDE = 15


def signed_codes(laps, sign):
    """TDC codes sign * laps, with the sign bit 1 (b late, DCO to speed up) read as +1 and 0 as -1."""
    laps = np.asarray(laps, dtype=float)
    sign = np.asarray(sign, dtype=float)
    if laps.ndim != 1 or laps.size == 0:
        raise ValueError("laps must be a non-empty one-dimensional array")
    if sign.shape != laps.shape:
        raise ValueError(f"{sign.size} sign bits for {laps.size} lap counts")
    if not np.all(np.isfinite(laps)) or np.any(laps < 0) or np.any(laps != np.round(laps)):
        raise ValueError("laps must be non-negative whole numbers")
    if not np.all(np.isin(sign, (0, 1))):
        raise ValueError("sign bits must be 0 or 1")
    return ((2 * sign - 1) * laps).astype(int)


def vernier_step(errors, codes):
    """Vernier step from a least-squares fit of signed codes against known time errors, in the
    units of errors. The slope is 1/step. Each sign of code gets its own intercept when both occur,
    because a code that is never zero jumps from -1 to +1 across zero error and would steepen one
    common line. Both signs must reach CODES_A_SIDE codes."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or codes.ndim != 1:
        raise ValueError("errors and codes must be one-dimensional")
    if errors.size != codes.size:
        raise ValueError(f"{errors.size} errors for {codes.size} codes")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise ValueError("errors or codes contain NaN or infinity")

    if errors.size == 0 or codes.max() < CODES_A_SIDE or codes.min() > -CODES_A_SIDE:
        reached = (codes.max(), codes.min()) if codes.size else (0, 0)
        raise ValueError(f"the codes reach {reached[0]:+.0f} and {reached[1]:+.0f}, short of "
                         f"{CODES_A_SIDE} a side")

    positive = codes > 0
    columns = [errors, positive.astype(float), (~positive).astype(float)]
    design = np.column_stack(columns)
    if errors.size <= design.shape[1] or np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("too few distinct errors for a fit")

    slope = np.linalg.lstsq(design, codes, rcond=None)[0][0]
    if abs(slope) * np.ptp(errors) < 0.5:
        raise ValueError("codes move by less than half a code over the errors given")
    return 1 / slope


def conversion_time(start_edges, done_edges):
    """Time from each start edge to the first done edge after it. A conversion whose done edge
    does not arrive before the next start (or at all) raises."""
    start_edges = np.asarray(start_edges, dtype=float)
    done_edges = np.asarray(done_edges, dtype=float)
    if start_edges.ndim != 1 or done_edges.ndim != 1:
        raise ValueError("edges must be one-dimensional")
    if start_edges.size == 0:
        raise ValueError("no start edges")
    if not (np.all(np.isfinite(start_edges)) and np.all(np.isfinite(done_edges))):
        raise ValueError("edges contain NaN or infinity")
    if np.any(np.diff(start_edges) <= 0) or np.any(np.diff(done_edges) <= 0):
        raise ValueError("edge times must increase")

    index = np.searchsorted(done_edges, start_edges, side="right")
    if np.any(index >= done_edges.size):
        raise ValueError("a conversion has no done edge")
    finish = done_edges[index]
    if np.any(finish[:-1] >= start_edges[1:]):
        raise ValueError("a conversion was still running at the next start")
    return finish - start_edges


def bin_widths(errors, codes, spacing):
    """Width of each code's bin, from codes taken at evenly spaced time errors. The first and last codes of the
    sweep are cut by its ends and are left out. Codes must not fall as the error rises."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or codes.shape != errors.shape:
        raise ValueError("errors and codes must be one-dimensional and of one length")
    if errors.size < 3 or not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise ValueError("too few points, or NaN or infinity in the sweep")
    if not np.isfinite(spacing) or spacing <= 0:
        raise ValueError("the spacing must be positive")
    if np.any(np.abs(np.diff(errors) - spacing) > 0.25 * spacing):
        raise ValueError("errors are not evenly spaced at the given spacing")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    if np.any(np.diff(codes) < 0):
        raise ValueError("the codes fall as the error rises")
    inner = [code for code in np.unique(codes) if code not in (codes[0], codes[-1])]
    return {int(code): float(np.count_nonzero(codes == code) * spacing) for code in inner}


def worst_bin_error(widths, step):
    """Largest departure of a bin width from the step, in steps."""
    if not widths:
        raise ValueError("no bins")
    if not np.isfinite(step) or step <= 0:
        raise ValueError("the step must be positive")
    return max(abs(width - step) / step for width in widths.values())
