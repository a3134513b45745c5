# -----------------------------------------------------------------------------
# measure
# Detector measurements from ngspice raw files
# -----------------------------------------------------------------------------


class MeasureError(Exception):
    """A record that gives no trustworthy figure."""
