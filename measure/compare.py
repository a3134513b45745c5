# -----------------------------------------------------------------------------
# compare.py
# Bench readings against the 32-point reference
# -----------------------------------------------------------------------------

import math
import os
import sys

from . import MeasureError, rawfile, transfer
from .benches import REFERENCE_SLOPES, SKIPS, TAIL_SKIP, level_slopes, sweep

LEVEL_LIMIT = 1.0       # %, a level or responsivity against the reference
SLOPE_LIMIT = 0.02      # dB/dB, a local slope against the reference

# levels that each staircase's figures read; the opening steps below them are left out
READ_RANGE = {
    "transfer_low":  (-45.0, -28.0),
    "transfer_high": (-28.0, -10.0),
    "model":         (-40.0, -15.0),
}

RECORDS = {
    "transfer_low":  ["transfer_low.raw"],
    "transfer_high": ["transfer_high.raw"],
    "function":      ["function.raw"],
    "noise":         ["noise_tran.raw"],
    "model":         ["sweep.raw"],
    "drift":         ["drift_hot.raw"],
}


def _changes(folder, name, skip=TAIL_SKIP):
    return sweep(rawfile.read_one(os.path.join(folder, name)), skip)[2]


def _references(folders):
    """Settled levels of the reference staircase and the settled -30 dBm windows."""
    levels = None
    windows = {}
    for folder in folders:
        if os.path.exists(os.path.join(folder, "reference.raw")):
            levels = _changes(folder, "reference.raw")
        if os.path.exists(os.path.join(folder, "reference_window.raw")):
            windows = {name: transfer.responsivity(_changes(folder, f"reference_{name}.raw"))
                       for name in ("window", "cold", "hot")}
    return levels, windows


def _inside(levels, span):
    return [level for level in levels if span[0] - 1e-6 <= level <= span[1] + 1e-6]


def _level_errors(change, reference, span):
    errors = {}
    for level in _inside(sorted(set(change) & set(reference)), span):
        transfer.readable(change, level)
        transfer.readable(reference, level)
        errors[level] = (change[level] / reference[level] - 1.0) * 100.0
    return errors


def _slope_errors(change, reference, span):
    pairs = [pair for pair in REFERENCE_SLOPES if len(_inside(pair, span)) == 2]
    read = level_slopes(change, pairs)
    truth = level_slopes(reference, pairs)
    return {level: read[level] - truth[level] for level in sorted(set(read) & set(truth))}


def compare(folders):
    """Level and slope errors of each bench record in the folders, against the reference."""
    corners = {os.path.basename(os.path.normpath(folder)) for folder in folders}
    if len(corners) != 1:
        raise MeasureError(f"the folders hold more than one corner: {', '.join(sorted(corners))}")
    levels, windows = _references(folders)

    rows = []
    for folder in folders:
        for bench, names in RECORDS.items():
            if not all(os.path.exists(os.path.join(folder, name)) for name in names):
                continue
            if bench == "drift":
                if not windows:
                    raise MeasureError("a drift record needs the reference_window run")
                value = transfer.responsivity(_changes(folder, names[0]))
                rows.append((bench, "resp_hot", (value / windows["hot"] - 1.0) * 100.0, "%"))
                continue
            if bench in ("function", "noise") and windows:
                value = transfer.responsivity(_changes(folder, names[0]))
                rows.append((bench, "resp", (value / windows["window"] - 1.0) * 100.0, "%"))
                continue
            if levels is None:
                raise MeasureError(f"a {bench} record needs the reference run")
            change = _changes(folder, names[0], SKIPS.get(bench, TAIL_SKIP))
            level_errors = _level_errors(change, levels, READ_RANGE[bench])
            if not level_errors:
                raise MeasureError(f"the {bench} record shares no level with the reference")
            for level, error in level_errors.items():
                rows.append((bench, f"level_m{-level:g}", error, "%"))
            for level, error in _slope_errors(change, levels, READ_RANGE[bench]).items():
                rows.append((bench, f"slope_m{-level:g}", error, "dB/dB"))
    if not rows:
        raise MeasureError("no bench record to compare")
    return rows


def judge(rows):
    """Prints each row against its limit and returns the count outside."""
    outside = 0
    for bench, name, error, unit in rows:
        limit = LEVEL_LIMIT if unit == "%" else SLOPE_LIMIT
        within = math.isfinite(error) and abs(error) <= limit
        outside += not within
        print(f"{bench:14s} {name:12s} {error:+9.4f} {unit:6s} {'within' if within else 'OUTSIDE'}")
    print(f"compare: {len(rows) - outside} of {len(rows)} within {LEVEL_LIMIT:g}% and {SLOPE_LIMIT:g} dB/dB")
    return outside


def main(arguments):
    if not arguments:
        print("usage: python3 -m measure.compare FOLDER...", file=sys.stderr)
        return 2
    try:
        rows = compare(arguments)
    except MeasureError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 1 if judge(rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
