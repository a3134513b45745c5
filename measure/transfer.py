# -----------------------------------------------------------------------------
# transfer.py
# Responsivity, local slopes and monotonic step
# -----------------------------------------------------------------------------

import math

import numpy as np

from . import MeasureError
from .staircase import power_watt


def output_change(points, zero):
    """Output change from zero input, positive in the output's direction (falling)."""
    return {step.dbm: zero - step.value for step in points}


def check_direction(change):
    read = [level for level in change if math.isfinite(change[level])]
    if not read:
        raise MeasureError("no step of the record was read")
    top = max(read)
    if change[top] <= 0.0:
        raise MeasureError(f"the output moves the wrong way: {change[top] * 1e3:+.4f} mV at {top:g} dBm")


def readable(change, level):
    if not math.isfinite(change[level]):
        raise MeasureError(f"the {level:g} dBm step was not read: its tail fit reaches far past its end")


def responsivity(change, dbm=-30.0):
    if dbm not in change:
        raise MeasureError(f"the record has no {dbm:g} dBm step")
    readable(change, dbm)
    value = change[dbm] / power_watt(dbm)
    if value <= 0.0:
        raise MeasureError(f"the output moves the wrong way at {dbm:g} dBm")
    return value


def window(change, low, high):
    """Local slopes in dB per dB and the least output step over [low, high]."""
    levels = sorted(level for level in change if low - 1e-6 <= level <= high + 1e-6)
    if not levels or levels[0] > low + 1e-6 or levels[-1] < high - 1e-6:
        raise MeasureError(f"the record does not reach from {low:g} to {high:g} dBm")
    if any(abs(b - a - 1.0) > 1e-6 for a, b in zip(levels, levels[1:])):
        raise MeasureError(f"the steps from {low:g} to {high:g} dBm are not 1 dB apart")

    for level in levels:
        readable(change, level)
    values = np.array([change[level] for level in levels])
    if np.any(values <= 0.0):
        wrong = levels[int(np.argmax(values <= 0.0))]
        raise MeasureError(f"the output at {wrong:g} dBm is on the wrong side of its zero-input value")

    decibels = 10.0 * np.log10(values)
    slopes = np.diff(decibels) / np.diff(levels)
    steps = np.diff(values)
    return {
        "slope_min": float(np.min(slopes)),
        "slope_max": float(np.max(slopes)),
        "step_min_uv": float(np.min(steps) * 1e6),
    }


def least(values):
    """The smallest of several figures, whatever their order."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError("no figure to choose from")
    return min(values)
