# -----------------------------------------------------------------------------
# staircase.py
# Settled levels of an RF power staircase
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from . import MeasureError

ZERO_DBM        = -150.0     # envelope levels below this are zero input
LEVEL_TOLERANCE = 0.005      # dB, a plateau's allowed wander
SHORTEST_STEP   = 2e-9       # s, shorter runs are edges
SETTLE_WINDOW   = 5e-9       # s, averaged at the end of each step

TAIL_SKIP       = 8e-9       # s, edge response left out of each tail fit
TAIL_BIN        = 0.25e-9    # s, bin width, many carrier cycles
TAIL_BINS_MIN   = 16         # bins a step needs for its tail fit
TAIL_SHORTEST   = 0.2        # ns, least time constant of a tail shape
TAIL_LONGEST    = 60.0       # ns, greatest time constant of a tail shape
TAIL_OPENING    = 4          # opening steps whose tails give the shape
TAIL_REACH      = 2.0        # greatest extrapolation, in units of the fitted window's own change
TAIL_FLOOR      = 1e-4       # extrapolation always allowed, as a share of the step's change
TAIL_ITERATIONS = 1200
SIMPLEX_SIZE    = 1e-10      # relative size of a simplex that has converged


@dataclass
class Step:
    dbm: float | None
    start: float
    end: float
    value: float


@dataclass
class Tail:
    slow_ns: float           # real pole of the output's settling
    ring_ns: float           # decay of its damped pair
    ring_mhz: float          # frequency of its damped pair


def power_watt(dbm):
    return 10.0 ** ((dbm - 30.0) / 10.0)


def mean_over(time, signal, start, end):
    """Time-weighted mean of a sampled signal over [start, end]."""
    if end <= start or start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:.3e} to {end:.3e} s lies outside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (end - start))


def plateaus(time, dbm):
    """Runs of constant envelope level, as (level, start, end)."""
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time axis is too short or not monotonic")

    runs = []
    first = 0
    for index in range(1, len(time) + 1):
        if index < len(time) and abs(dbm[index] - dbm[first]) <= LEVEL_TOLERANCE:
            continue
        last = index - 1
        if time[last] - time[first] >= SHORTEST_STEP:
            level = float(np.median(dbm[first:last + 1]))
            runs.append((None if level < ZERO_DBM else round(level, 2), float(time[first]), float(time[last])))
        first = index
    if not runs:
        raise MeasureError("the envelope holds no step")
    return runs


def steps(time, dbm, signal, window=SETTLE_WINDOW):
    """Each plateau with the mean of the signal over its last window."""
    result = []
    for level, start, end in plateaus(time, dbm):
        span = min(window, 0.5 * (end - start))
        result.append(Step(level, start, end, mean_over(time, signal, end - span, end)))
    return result


# ---------------------------------------------------------------- tail reading
def _bins(time, signal, start, end, count):
    """Means of the signal over count bins that end at the step's end."""
    edges = end - TAIL_BIN * np.arange(count, -1, -1)
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    values = np.interp(grid, time, signal)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(grid) * 0.5 * (values[1:] + values[:-1]))))
    means = np.diff(np.interp(edges, grid, integral)) / TAIL_BIN
    return 0.5 * (edges[1:] + edges[:-1]) - start, means


def _basis(u, shape):
    slow, ring, omega = shape
    decay = np.exp(-u / ring)
    return np.stack((np.ones_like(u), np.exp(-u / slow), decay * np.cos(omega * u), decay * np.sin(omega * u)),
                    axis=-1)


def _fit(u, change, scale, shape):
    """Settled level and weighted residual of each window, for one tail shape."""
    basis = _basis(u, shape)
    q, r = np.linalg.qr(basis)
    coefficients = np.linalg.solve(r, np.einsum("kni,kn->ki", q, change)[..., None])[..., 0]
    residual = (change - np.einsum("kni,ki->kn", basis, coefficients)) / scale[:, None]
    return coefficients[:, 0], np.mean(residual ** 2, axis=1)


def _cost(u, change, scale, shape):
    # A pole much slower than the fitted window cannot be told from the level
    # itself, and the fit then extrapolates every step off the record.
    if not (TAIL_SHORTEST < shape[0] < TAIL_LONGEST and TAIL_SHORTEST < shape[1] < TAIL_LONGEST
            and np.all(np.isfinite(shape))):
        return np.inf
    with np.errstate(all="ignore"):
        value = float(np.sum(_fit(u, change, scale, shape)[1]))
    return value if np.isfinite(value) else np.inf


def _collapsed(points, values):
    """True once the simplex has shrunk onto one point, where more steps move nothing."""
    if not np.isfinite(values[-1]):
        return False
    size = max(float(np.max(np.abs(point - points[0]) / (np.abs(points[0]) + 1e-12))) for point in points[1:])
    return size < SIMPLEX_SIZE and values[-1] - values[0] <= SIMPLEX_SIZE * abs(values[0])


def _simplex(cost, start, spread):
    """Nelder-Mead minimum of cost from start, in at most a fixed number of iterations."""
    points = [np.array(start, dtype=float)]
    for index in range(len(start)):
        point = np.array(start, dtype=float)
        point[index] += spread[index]
        points.append(point)
    values = [cost(point) for point in points]

    for _ in range(TAIL_ITERATIONS):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if _collapsed(points, values):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = 2.0 * centre - points[-1]
        value = cost(reflected)
        if value < values[0]:
            expanded = 3.0 * centre - 2.0 * points[-1]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = 0.5 * (centre + points[-1])
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def _shape(u, change, scale):
    """Tail shape shared by the windows, from a few starts about a one-pole estimate."""
    def one_pole(slow):
        basis = np.stack((np.ones_like(u), np.exp(-u / slow)), axis=-1)
        q, _ = np.linalg.qr(basis)
        projected = np.einsum("kni,ki->kn", q, np.einsum("kni,kn->ki", q, change))
        residual = (change - projected) / scale[:, None]
        return float(np.sum(residual ** 2))

    trial = np.geomspace(1.0, 0.9 * TAIL_LONGEST, 60)
    slow = float(trial[int(np.argmin([one_pole(value) for value in trial]))])

    best = None
    for ring_share, turns in ((0.5, 5.0), (0.5, 2.5), (0.25, 8.0)):
        start = (slow, ring_share * slow, turns / slow)
        spread = (0.3 * slow, 0.2 * slow, 0.2 * turns / slow)
        shape, value = _simplex(lambda trial_shape: _cost(u, change, scale, trial_shape), start, spread)
        if best is None or value < best[1]:
            best = (shape, value)
    return best[0]


def settled_steps(time, dbm, signal, skip=TAIL_SKIP):
    """Each plateau with its settled level, and the tail measured in the record.

    The opening zero-input step starts from the operating point and is read by
    its mean. Every later step is read by fitting the end of the step with a
    constant and the record's own tail, a real pole and a damped pair.
    """
    runs = plateaus(time, dbm)
    if runs[0][0] is not None:
        raise MeasureError("the record does not open with zero input")
    if len(runs) < 2:
        raise MeasureError("the record holds no step after zero input")

    level, start, end = runs[0]
    span = min(SETTLE_WINDOW, 0.5 * (end - start))
    zero = mean_over(time, signal, end - span, end)
    result = [Step(level, start, end, zero)]

    # equal windows over the end of each later step
    count = min(int(np.floor((end - start - skip) / TAIL_BIN + 1e-9)) for _, start, end in runs[1:])
    if count < TAIL_BINS_MIN:
        raise MeasureError(f"the steps are too short for a tail fit: {count} bins after the edge")
    windows = [_bins(time, signal, start, end, count) for _, start, end in runs[1:]]
    u = np.array([window[0] for window in windows]) * 1e9
    change = np.array([window[1] for window in windows]) - zero
    scale = np.abs(change[:, -1] - change[:, 0]) + 1e-3 * np.abs(change[:, -1]) + 1e-9

    # The shape is fitted on the opening steps, nearest the operating point.
    # Larger steps settle a little differently, but on a 1 dB staircase the
    # error that this leaves is nearly the same share of every level, so it
    # cancels in the slopes.
    opening = slice(0, TAIL_OPENING)
    shape = _shape(u[opening], change[opening], scale[opening])
    settled, _ = _fit(u, change, scale, shape)

    # A step whose fit reaches far past its own end (an output on its rail,
    # say) is left unread, so that only a figure that needs it fails.
    for index, (level, start, end) in enumerate(runs[1:]):
        value = settled[index]
        reach = TAIL_REACH * abs(change[index, -1] - change[index, 0]) + TAIL_FLOOR * abs(change[index, -1]) + 1e-6
        if not abs(value - change[index, -1]) <= reach:
            value = np.nan
        result.append(Step(level, start, end, zero + value))

    tail = Tail(float(shape[0]), float(shape[1]), float(abs(shape[2])) / (2e-3 * np.pi))
    return result, tail


def zero_reference(step_list):
    """The settled output of the zero-input step that opens the record."""
    if not step_list or step_list[0].dbm is not None:
        raise MeasureError("the record does not open with zero input")
    return step_list[0].value


def powered(step_list):
    """The RF steps that follow the opening zero-input step, before any return to zero."""
    result = []
    for step in step_list[1:]:
        if step.dbm is None:
            break
        result.append(step)
    if not result:
        raise MeasureError("the record holds no RF step")
    return result
