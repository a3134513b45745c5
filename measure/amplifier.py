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
SUPPLY_LOW       = 1.08       # V, supply range of the zero's shift
SUPPLY_HIGH      = 1.32
SUPPLY_TOLERANCE = 0.005      # V
REJECTION_POINTS = (("1k", 1e3), ("1m", 1e6), ("10m", 1e7))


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


BENCHES = {
    "stability": stability,
}
