# -----------------------------------------------------------------------------
# __main__.py
# Post script entry: python3 -m measure BENCH [FOLDER]
# -----------------------------------------------------------------------------

import os
import sys

from . import MeasureError, amplifier, benches

BENCHES = {**benches.BENCHES, **amplifier.BENCHES}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"measure: no run folder (SIGNOFF_DIR is '{folder}')", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: no figure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv[1:]))
