# -----------------------------------------------------------------------------
# merge.py
# Merges parallel MOS fingers of an extracted netlist
# -----------------------------------------------------------------------------
# Magic extracts each finger and each dummy as a device of its own, which made
# every whole-detector time point 40% dearer. Fingers that share all four
# nets, model and length become one device of their summed width, junctions
# and finger count, and a dummy with all its terminals on one net is dropped.
#
# Each resistor is a compiled model that costs about as much as a MOS device
# at every time point. The bias's rsil is drawn as straight legs joined on
# metal, which made every whole-detector run a third dearer. A chain of
# equal legs whose joints touch nothing else becomes the one device that
# the schematic holds between the chain's ends, as LVS reads it, and the
# capacitors of each joint move to the nearer end. The contact heads at the
# joints are left out of the simulated resistance.
#
# Metal that touches no device is extracted as a floating net with only
# capacitors, held by a 1e15 Ohm resistor, and such nets cost about a tenth
# of every whole-detector run. Each is removed by node elimination, so the
# capacitors C_i from it to nets i become C_i C_j / sum C between each pair
# of those nets, which is exact at every frequency. signoff refuses a netlist
# with less than half of Magic's capacitance, and the gain network's eight
# floating resistor heads hold 148 of its 180 fF, so --keep-floating leaves
# such a cell's floating nets as Magic wrote them. Every other line is kept
# as it is.

import re
import sys

MOS      = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.IGNORECASE)
RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil|rhigh)\s+(.*)$", re.IGNORECASE)
DEVICE   = re.compile(r"^[XRC]", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.strip().lower()
    if text[-1:] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def nets_of(line):
    """The nets of a device line, its parameters left out."""
    fields = line.split()[1:]
    return [field for field in fields if "=" not in field][:-1]


def drop_shorted_resistors(lines):
    kept = []
    for line in lines:
        match = RESISTOR.match(line)
        if match and match.group(2) == match.group(3) == match.group(4):
            continue
        kept.append(line)
    return kept


def schematic_resistors(lines):
    """The schematic's resistors by the pair of nets they join."""
    resistors = {}
    for line in lines:
        match = RESISTOR.match(line)
        if match:
            name, first, second, body, model, rest = match.groups()
            resistors[frozenset((first.lower(), second.lower()))] = (model.lower(), rest)
    return resistors


def join_legs(lines, schematic):
    """Chains of equal resistor legs that stand for one schematic device."""
    legs = {}
    uses = {}
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            for net in line.split()[2:]:
                uses[net] = uses.get(net, 0) + 2
            continue
        if not DEVICE.match(line) or line[:1].upper() == "C":
            continue
        match = RESISTOR.match(line)
        if match:
            name, first, second, body, model, rest = match.groups()
            parameters = dict(item.split("=", 1) for item in rest.split())
            legs[index] = {"ends": (first, second), "body": body, "model": model.lower(), "w": value(parameters["w"]),
                           "l": value(parameters["l"]), "name": name}
        for net in nets_of(line):
            uses[net] = uses.get(net, 0) + 1

    by_net = {}
    for index, leg in legs.items():
        for net in leg["ends"]:
            by_net.setdefault(net, []).append(index)

    def joint(net):
        touching = by_net.get(net, [])
        if uses.get(net, 0) != 2 or len(touching) != 2:
            return False
        one, other = (legs[index] for index in touching)
        return all(one[key] == other[key] for key in ("body", "model", "w", "l"))

    renamed = {}
    removed = set()
    replaced = {}
    seen = set()
    for start in legs:
        if start in seen:
            continue
        ends = legs[start]["ends"]
        if joint(ends[0]) and joint(ends[1]):
            continue
        chain, joints = [start], []
        net = ends[1] if joint(ends[1]) else ends[0]
        outer = ends[0] if net == ends[1] else ends[1]
        while joint(net):
            following = [index for index in by_net[net] if index != chain[-1]][0]
            joints.append(net)
            chain.append(following)
            first, second = legs[following]["ends"]
            net = second if first == net else first
        seen.update(chain)
        device = schematic.get(frozenset((outer.lower(), net.lower())))
        if len(chain) < 2 or device is None or device[0] != legs[start]["model"]:
            continue
        model, fields = device
        replaced[start] = f"{legs[start]['name']} {outer} {net} {legs[start]['body']} {model} {fields}"
        removed.update(chain[1:])
        for position, joined in enumerate(joints):
            renamed[joined] = outer if position < len(joints) / 2 else net

    kept = []
    for index, line in enumerate(lines):
        if index in removed:
            continue
        if index in replaced:
            kept.append(replaced[index])
            continue
        if line[:1].upper() == "C" and renamed:
            fields = line.split()
            fields[1:3] = [renamed.get(net, net) for net in fields[1:3]]
            if fields[1] == fields[2]:
                continue
            line = " ".join(fields)
        kept.append(line)
    return kept


def eliminate_floating(lines):
    """Floating nets removed, with their capacitors reduced onto their neighbours."""
    touched = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            touched.update(line.split()[2:])
        elif DEVICE.match(line) and line[:1].upper() not in "CR":
            touched.update(nets_of(line))
    floating = set()
    for line in lines:
        if line[:1].upper() == "R" and line.split()[0].lower().startswith("rfloat"):
            floating.add(line.split()[1])
    floating -= touched

    couplings = {}
    kept = []
    for line in lines:
        fields = line.split()
        if line[:1].upper() == "R" and fields[1] in floating:
            continue
        if line[:1].upper() == "C" and len(fields) == 4:
            pair = frozenset(fields[1:3])
            if len(pair) == 2:
                couplings[pair] = couplings.get(pair, 0.0) + value(fields[3])
            continue
        kept.append(line)

    for net in sorted(floating):
        around = {}
        for pair in [pair for pair in couplings if net in pair]:
            (other,) = pair - {net}
            around[other] = couplings.pop(pair)
        total = sum(around.values())
        neighbours = sorted(around)
        for index, first in enumerate(neighbours):
            for second in neighbours[index + 1:]:
                pair = frozenset((first, second))
                couplings[pair] = couplings.get(pair, 0.0) + around[first] * around[second] / total

    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    capacitors = [f"Cw{index} {' '.join(sorted(pair))} {farads:.6g}" for index, (pair, farads) in
                  enumerate(sorted(couplings.items(), key=lambda item: sorted(item[0])))]
    return kept[:end] + capacitors + kept[end:]


def merge(lines, schematic=(), keep_floating=False):
    lines = join_legs(drop_shorted_resistors(lines), schematic_resistors(schematic))
    if not keep_floating:
        lines = eliminate_floating(lines)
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
    keep_floating = "--keep-floating" in arguments
    arguments = [argument for argument in arguments if argument != "--keep-floating"]
    if len(arguments) != 3:
        print("usage: merge.py [--keep-floating] EXTRACTED.spice MERGED.spice SCHEMATIC.spice", file=sys.stderr)
        return 2
    with open(arguments[0]) as handle:
        lines = handle.read().splitlines()
    with open(arguments[2]) as handle:
        schematic = handle.read().splitlines()
    if not any(line[:1].upper() == "X" for line in lines) or not any(line.lower().startswith(".ends") for line in lines):
        print(f"merge.py: {arguments[0]} holds no device or no complete subcircuit", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as handle:
        handle.write("\n".join(merge(lines, schematic, keep_floating)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
