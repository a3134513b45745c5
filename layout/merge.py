# -----------------------------------------------------------------------------
# merge.py
# Merges parallel MOS fingers of an extracted netlist
# -----------------------------------------------------------------------------
# Magic extracts each finger and each dummy as a device of its own, which made
# every whole-detector time point 40% dearer. Fingers that share all four
# nets, model and length become one device of their summed width, junctions
# and finger count, and a dummy with all four terminals on one net is dropped.
# Every other line, the parasitic capacitors included, is kept as it is.

import re
import sys

MOS    = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.strip().lower()
    if text[-1:] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    kept = []
    groups = {}
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        if drain == gate == source == body:
            continue
        parameters = dict(item.split("=", 1) for item in rest.split())
        if drain > source:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters.get("ad", "0"), parameters.get("as", "0")
            parameters["ps"], parameters["pd"] = parameters.get("pd", "0"), parameters.get("ps", "0")
        key = (drain, gate, source, body, model.lower(), value(parameters["l"]))
        if key not in groups:
            groups[key] = {"name": name, "parameters": parameters, "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            kept.append(key)
        group = groups[key]
        for item in SUMMED:
            group["sums"][item] += value(parameters.get(item, "0"))
        group["fingers"] += int(value(parameters.get("ng", "1")))

    text = []
    for entry in kept:
        if isinstance(entry, str):
            text.append(entry)
            continue
        drain, gate, source, body, model, _ = entry
        group = groups[entry]
        parameters = dict(group["parameters"])
        for item in SUMMED:
            parameters[item] = f"{group['sums'][item]:.6g}"
        parameters["ng"] = str(group["fingers"])
        fields = " ".join(f"{key}={parameters[key]}" for key in parameters)
        text.append(f"{group['name']} {drain} {gate} {source} {body} {model} {fields}")
    return text


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(arguments[0]) as handle:
        lines = handle.read().splitlines()
    if not any(line[:1].upper() == "X" for line in lines) or not any(line.lower().startswith(".ends") for line in lines):
        print(f"merge.py: {arguments[0]} holds no device or no complete subcircuit", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
