# -----------------------------------------------------------------------------
# decks.py
# Block decks of the model bench, run in ngspice
# -----------------------------------------------------------------------------

import os
import re
import subprocess

from measure import MeasureError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def _inline(path, seen):
    """A project file with its own includes written out in place."""
    full = os.path.join(ROOT, path)
    if full in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    with open(full) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.extend(_inline(match.group(1), seen | {full}))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def write(deck, folder, header, netlist):
    """The deck with the corner's header and cells ahead of its body."""
    body = _inline(os.path.join("model", "decks", deck), frozenset())
    text = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    path = os.path.join(folder, deck)
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return path


def run(deck, folder, header, netlist, outputs, minutes):
    """Runs one deck in the folder and refuses a run that left an error or no output."""
    path = write(deck, folder, header, netlist)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    for name in outputs:
        target = os.path.join(folder, name)
        if os.path.exists(target):
            os.remove(target)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{deck} ran past {minutes} min") from error
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped {deck} with code {result.returncode}, see {log}")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"[Tt]imestep too small", r"doAnalyses: "):
        if re.search(pattern, text, re.MULTILINE):
            raise MeasureError(f"{deck} failed ({pattern.strip('^').strip()}), see {log}")
    for name in outputs:
        target = os.path.join(folder, name)
        if not os.path.exists(target) or os.path.getsize(target) == 0:
            raise MeasureError(f"{deck} wrote no {name}, see {log}")
