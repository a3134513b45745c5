# -----------------------------------------------------------------------------
# noise.py
# Output noise density and noise-equivalent power
# -----------------------------------------------------------------------------

import numpy as np

from . import MeasureError


def density_at(frequency, spectrum, target):
    """Log-log interpolation of a noise density."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.abs(np.asarray(spectrum))
    if target < frequency.min() or target > frequency.max():
        raise MeasureError(f"the noise record does not reach {target:g} Hz")
    if np.any(spectrum <= 0.0):
        raise MeasureError("the noise record holds a zero or negative density")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(spectrum))))


def nep(density, responsivity):
    """Noise-equivalent power in W/rtHz from V/rtHz and V/W."""
    if responsivity <= 0.0:
        raise MeasureError("the responsivity is not positive")
    return density / responsivity
