# -----------------------------------------------------------------------------
# health.py
# Refusal of records from a dead detector or bias
# -----------------------------------------------------------------------------

from . import MeasureError
from .staircase import mean_over

DROP_NOMINAL      = 0.22       # V, detector load drop Ic*RL at the quiescent point
SUPPLY_NOMINAL    = 528e-6     # A, whole-IP supply current at zero input
AMPLIFIER_NOMINAL = 260e-6     # A, instrumentation amplifier alone


def check_drop(drop):
    if drop < 0.5 * DROP_NOMINAL:
        raise MeasureError(
            f"dead detector: load drop {drop * 1e3:.1f} mV is below half of {DROP_NOMINAL * 1e3:.0f} mV")


def check_supply(current, nominal=SUPPLY_NOMINAL):
    if current < 0.5 * nominal:
        raise MeasureError(
            f"dead bias: supply current {current * 1e6:.1f} uA is below half of {nominal * 1e6:.0f} uA")


def check_window(plot, start, end):
    """Detector drop and supply current, averaged over a zero-input window."""
    time = plot.scale
    check_supply(mean_over(time, plot["idd"], start, end))
    check_drop(mean_over(time, plot["vdd"] - plot["colr"], start, end))
