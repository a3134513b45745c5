# -----------------------------------------------------------------------------
# amplifier.py
# Figures of the instrumentation amplifier benches
# -----------------------------------------------------------------------------

import os

import numpy as np

from . import MeasureError, benches, health, rawfile, transfer
from .staircase import SETTLE_WINDOW, mean_over

GAIN_FREQUENCY   = 1e3        # Hz, highest frequency that counts as DC
STEP_BAND        = 0.01       # share of the change that counts as settled
STEP_SMALLEST    = 0.05       # V, least change of a readable step
STEP_BIN         = 0.25e-9    # s, about 15 carrier cycles
SUPPLY_LOW       = 1.08       # V, supply range of the zero's shift
SUPPLY_HIGH      = 1.32
SUPPLY_TOLERANCE = 0.005      # V
REJECTION_POINTS = (("1k", 1e3), ("1m", 1e6), ("10m", 1e7))

# Responsivity at -30 dBm of each corner, which converts the zero's shift at
# OUT to watts at the input. The figures are those of bench function on
# commit 18f7d86. The amplifier keeps its gain of three, so they follow the
# core alone.
RESPONSIVITY = {
    "typ":       11014.0,
    "slow_hot":  6471.0,
    "slow_cold": 13002.0,
    "fast_hot":  8253.0,
    "fast_cold": 17733.0,
}


# ---------------------------------------------------------------- stability
def open_loop_gain_db(frequency, gain):
    """Open-loop gain in dB at the lowest frequency of the record, which must be DC-like."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency[0] > GAIN_FREQUENCY:
        raise MeasureError(f"the gain record does not start at or below {GAIN_FREQUENCY:.0f} Hz")
    magnitude = np.abs(gain[0])
    if not np.isfinite(magnitude) or magnitude <= 1.0:
        raise MeasureError(f"the open-loop gain at DC is {magnitude:.3g}, not above unity")
    if abs(np.angle(gain[0], deg=True)) > 45.0:
        raise MeasureError("the open-loop gain is not positive at DC: the input sign is wrong")
    if np.abs(gain[1]) > 1.5 * magnitude:
        raise MeasureError("the open-loop gain still rises above the lowest frequency")
    return 20.0 * np.log10(magnitude)


def stability(folder):
    figures = benches.stability(folder)
    plot = rawfile.read_one(os.path.join(folder, "stability.raw"))
    for name in ("a1", "a2"):
        figures[f"gain_{name}_db"] = open_loop_gain_db(plot.scale, plot[f"gain_{name}"])
    figures["gain_db"] = transfer.least([figures["gain_a1_db"], figures["gain_a2_db"]])
    return figures


# ---------------------------------------------------------------- step
def _binned(time, signal, start, end, width):
    """Means over bins of one width, which average out the carrier."""
    edges = np.arange(start, end - 0.5 * width, width)
    centres, means = [], []
    for left in edges:
        centres.append(left + 0.5 * width)
        means.append(mean_over(time, signal, left, left + width))
    return np.array(centres), np.array(means)


def step_response(time, dbm, out, bin_width=STEP_BIN):
    """Settling time in ns and overshoot in % of a falling step of OUT from zero input."""
    time = np.asarray(time, dtype=float)
    dbm = np.asarray(dbm, dtype=float)
    out = np.asarray(out, dtype=float)
    top = float(dbm[-1])
    if top < -100.0:
        raise MeasureError("the step record ends with no carrier")
    edge = np.nonzero(dbm >= top - 0.5)[0]
    quiet = np.nonzero(dbm > -150.0)[0]
    if not quiet.size or quiet[0] == 0:
        raise MeasureError("the step record does not open with zero input")
    event = float(time[edge[0]])
    opening = float(time[quiet[0]])
    if opening < SETTLE_WINDOW:
        raise MeasureError("the zero-input part of the step record is too short")
    zero = mean_over(time, out, opening - SETTLE_WINDOW, opening)

    end = float(time[-1])
    final = mean_over(time, out, end - SETTLE_WINDOW, end)
    change = final - zero
    if change > -STEP_SMALLEST:
        raise MeasureError(f"OUT moved {change * 1e3:.1f} mV, not down by at least {STEP_SMALLEST * 1e3:.0f} mV")
    before = mean_over(time, out, end - 2 * SETTLE_WINDOW, end - SETTLE_WINDOW)
    if abs(before - final) > 0.25 * STEP_BAND * abs(change):
        raise MeasureError("OUT is still moving at the end of the step record")

    centres, means = _binned(time, out, event, end, bin_width)
    outside = np.nonzero(np.abs(means - final) > STEP_BAND * abs(change))[0]
    if outside.size and outside[-1] == len(means) - 1:
        raise MeasureError("OUT never stays within the band")
    settle = 0.0 if not outside.size else float(centres[outside[-1]] + 0.5 * bin_width - event)
    overshoot = max(0.0, float(final - np.min(means)) / abs(change))
    return {
        "settle_ns": settle * 1e9,
        "overshoot_pct": overshoot * 100.0,
        "change_mv": change * 1e3,
        "out_zero_v": zero,
    }


def step(folder):
    plot = rawfile.read_one(os.path.join(folder, "step.raw"))
    time = plot.scale
    quiet = np.nonzero(plot["dbm"] > -150.0)[0]
    if not quiet.size or time[quiet[0]] < SETTLE_WINDOW:
        raise MeasureError("the step record does not open with zero input")
    health.check_window(plot, float(time[quiet[0]]) - SETTLE_WINDOW, float(time[quiet[0]]))
    return step_response(time, plot["dbm"], plot["out"])


# ---------------------------------------------------------------- supply
def _settled_output(folder, name, supply):
    plot = rawfile.read_one(os.path.join(folder, f"supply_{name}.raw"))
    time = plot.scale
    start, end = time[-1] - SETTLE_WINDOW, time[-1]
    health.check_window(plot, start, end)
    held = mean_over(time, plot["vdd"], start, end)
    if abs(held - supply) > SUPPLY_TOLERANCE:
        raise MeasureError(f"the {name} supply record runs at {held:.3f} V, not {supply:.2f} V")
    return mean_over(time, plot["out"], start, end)


def rejection_db(frequency, ratio, at):
    """VDD to OUT in dB at one frequency, read on a log scale between points."""
    frequency = np.asarray(np.real(frequency), dtype=float)
    magnitude = np.abs(np.asarray(ratio, dtype=complex))
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the AC record does not reach {at:.3g} Hz")
    if np.any(magnitude <= 0.0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the AC record holds a zero or garbled transfer")
    return float(np.interp(np.log10(at), np.log10(frequency), 20.0 * np.log10(magnitude)))


def responsivity(corner):
    """Output volts per input watt at one corner, for the input-referred shift of the zero."""
    if corner not in RESPONSIVITY:
        raise MeasureError(f"no responsivity for corner '{corner}' to refer the zero's shift to the input")
    return RESPONSIVITY[corner]


def supply(folder, corner=None):
    corner = corner if corner is not None else os.environ.get("SIGNOFF_CORNER", "")
    conversion = responsivity(corner)
    operating = rawfile.read_one(os.path.join(folder, "supply_op.raw"))
    health.check_supply(float(np.real(operating["idd"][0])))
    health.check_drop(float(np.real(operating["drop"][0])))

    low = _settled_output(folder, "low", SUPPLY_LOW)
    high = _settled_output(folder, "high", SUPPLY_HIGH)
    figures = {
        "out_low_v": low,
        "out_high_v": high,
        "zero_shift_mv": abs(high - low) * 1e3,
        "zero_shift_uw": abs(high - low) / conversion * 1e6,
    }

    plot = rawfile.read_one(os.path.join(folder, "supply_ac.raw"))
    for name, frequency in REJECTION_POINTS:
        figures[f"vdd_out_{name}_db"] = rejection_db(plot.scale, plot["rejection"], frequency)
    return figures


BENCHES = {
    "stability": stability,
    "step": step,
    "supply": supply,
}
