# -----------------------------------------------------------------------------
# plot.py
# Output against input power, from the transfer benches
# -----------------------------------------------------------------------------

import glob
import math
import os
import sys

from . import MeasureError, benches, rawfile


def source(record):
    """Schematic or extracted, from the cells that signoff gave the run."""
    try:
        with open(os.path.join(os.path.dirname(record), "cells.spice")) as handle:
            cells = handle.read()
    except OSError as error:
        raise MeasureError(f"the run of {record} has no cells file: {error}") from error
    return "extracted core and pair" if "core, extracted" in cells else "schematic"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m measure.plot RUNS_FOLDER OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    runs, output, run_name = arguments

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (absolute, decibel) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for name in ("transfer_low", "transfer_high"):
        paths = sorted(glob.glob(os.path.join(runs, "**", name, "typ", f"{name}.raw"), recursive=True),
                       key=os.path.getmtime, reverse=True)
        if not paths:
            print(f"plot: no typical-corner record of {name} under {runs}", file=sys.stderr)
            return 1
        try:
            netlist = source(paths[0])
            _, zero, change, _ = benches.sweep(rawfile.read_one(paths[0]), benches.SKIPS.get(name, benches.TAIL_SKIP))
        except MeasureError as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        levels = sorted(level for level in change
                        if level >= (-45 if name == "transfer_low" else -28) and math.isfinite(change[level]))
        absolute.plot(levels, [zero - change[level] for level in levels], "o-", markersize=3, label=name)
        decibel.plot(levels, [10 * math.log10(max(change[level], 1e-12)) for level in levels],
                     "o-", markersize=3, label=name)

    absolute.set_xlabel("available input power (dBm)")
    absolute.set_ylabel("OUT (V)")
    decibel.set_xlabel("available input power (dBm)")
    decibel.set_ylabel("OUT change from zero input (dB)")
    for axis in (absolute, decibel):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"labsqd transfer at the typical corner, {netlist}, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
