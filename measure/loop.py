# -----------------------------------------------------------------------------
# loop.py
# Phase margin of a broken feedback loop
# -----------------------------------------------------------------------------

import numpy as np

from . import MeasureError


def phase_margin(frequency, gain):
    """Phase margin in degrees of a loop gain that is positive and large at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, not above unity")
    if abs(np.angle(gain[0], deg=True)) > 45.0:
        raise MeasureError("the loop gain is not positive at low frequency: the feedback sign is wrong")

    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity in the record")
    k = below[0]

    phase = np.unwrap(np.angle(gain)) * 180.0 / np.pi
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    unity = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return 180.0 + crossing, unity
