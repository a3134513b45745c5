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


@dataclass
class Step:
    dbm: float | None
    start: float
    end: float
    value: float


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
