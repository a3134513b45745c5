# -----------------------------------------------------------------------------
# settling.py
# Time for a current to settle within a band
# -----------------------------------------------------------------------------

import numpy as np

from . import MeasureError

BAND = 0.01     # share of the nominal current


def settle_time(time, current, nominal, event):
    """Time from the event until the current stays within the band; None if it never does."""
    if nominal <= 0.0:
        raise MeasureError("the nominal current is not positive")
    if event < time[0] or event > time[-1]:
        raise MeasureError("the event lies outside the record")
    outside = np.nonzero((np.abs(current - nominal) > BAND * nominal) & (time >= event))[0]
    if outside.size and outside[-1] == len(time) - 1:
        return None
    if not outside.size:
        return 0.0
    return float(time[outside[-1] + 1] - event)


def first_crossing(time, signal, level, rising):
    hits = np.nonzero(signal >= level if rising else signal <= level)[0]
    if not hits.size:
        raise MeasureError(f"the signal never {'rises to' if rising else 'falls to'} {level:.3g}")
    return float(time[hits[0]])
