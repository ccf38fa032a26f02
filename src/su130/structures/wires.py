# ----------------------------------------------------------------------------
# wires.py  Routed length hand check of extracted net capacitance
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from su130.structures.spef import SpefError, read_spef
from su130.template import PLATFORM

SET_RC = PLATFORM / "setRC.tcl"

# The hand figure must lie within this ratio of the extracted one either way,
# which a factor of 2 in either figure breaks.
RATIO = 1.5

# ring nets of the die, whose longest member is checked
PREFIX = "ring_su_"

# key of a listed disagreement in signoff/pending
PENDING = "wire"

LAYER_RC = re.compile(r"^\s*set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)")
UNITS    = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;")
POINT    = re.compile(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)")


class WireError(Exception):
    pass


def layer_caps(path=SET_RC):
    """Capacitance per um of each routing layer, in fF, from set_layer_rc."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no layer RC script")
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LAYER_RC.match(line)
        if match:
            try:
                result[match.group(1)] = float(match.group(2)) * 1e3
            except ValueError:
                raise WireError(f"{path}:{number}: {match.group(2)!r} is not a "
                                f"capacitance") from None
    if not result:
        raise WireError(f"{path}: no set_layer_rc -capacitance line")
    return result


def _segment(points, path, net):
    """Length in DEF units of one path of points, '*' repeating a coordinate."""
    length, last = 0, None
    for x, y in points:
        if last is None:
            if "*" in (x, y):
                raise WireError(f"{path}: net {net} starts a wire at a '*' coordinate")
            last = (int(x), int(y))
            continue
        here = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
        if here[0] != last[0] and here[1] != last[1]:
            raise WireError(f"{path}: net {net} has a diagonal wire")
        length += abs(here[0] - last[0]) + abs(here[1] - last[1])
        last = here
    return length


def routed_lengths(path):
    """Net name to its routed length in um on each layer, from the DEF's
    NETS section."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no DEF file")
    text = path.read_text(errors="replace")
    units = None
    for line in text.splitlines():
        match = UNITS.match(line)
        if match:
            units = int(match.group(1))
            break
    if not units:
        raise WireError(f"{path}: no UNITS DISTANCE MICRONS line")
    match = re.search(r"^NETS\s+(\d+)\s*;(.*?)^END NETS", text, re.S | re.M)
    if not match:
        raise WireError(f"{path}: no NETS section")
    count, body = int(match.group(1)), match.group(2)

    result = {}
    statements = [item.strip() for item in body.split(";") if item.strip()]
    if len(statements) != count:
        raise WireError(f"{path}: NETS holds {len(statements)} nets, not {count}")
    for statement in statements:
        if not statement.startswith("-"):
            raise WireError(f"{path}: garbled net {statement[:40]!r}")
        name = statement[1:].split()[0].replace("\\", "")
        lengths = {}
        for part in re.split(r"\+\s*ROUTED|\bNEW\b", statement)[1:]:
            words = part.split()
            if not words:
                raise WireError(f"{path}: net {name} has an empty wire")
            layer = words[0]
            wire = part.split("+")[0]
            points = POINT.findall(wire.split("RECT")[0])
            lengths[layer] = lengths.get(layer, 0.0) + _segment(points, path, name) / units
        result[name] = lengths
    return result


def hand_cap(lengths, caps):
    """Capacitance in fF of the routed lengths at each layer's value."""
    total = 0.0
    for layer, length in lengths.items():
        if length == 0:
            continue
        if layer not in caps:
            raise WireError(f"no capacitance per um for layer {layer}")
        total += length * caps[layer]
    return total


def longest(lengths, prefix=PREFIX):
    """The net of the prefix with the most routed length."""
    nets = [(sum(layers.values()), name) for name, layers in lengths.items()
            if name.startswith(prefix)]
    if not nets:
        raise WireError(f"no routed net named {prefix}*")
    return max(nets)[1]


def check(lengths, extracted, caps, net, ratio=RATIO):
    """Hand and extracted figures of the net, and whether they agree."""
    if net not in extracted:
        raise WireError(f"net {net} has no extracted capacitance")
    hand = hand_cap(lengths[net], caps)
    if hand <= 0 or extracted[net] <= 0:
        raise WireError(f"net {net} has no routed length or capacitance")
    agreed = 1 / ratio <= extracted[net] / hand <= ratio
    return hand, extracted[net], agreed


def listed(path):
    """Nets whose disagreement signoff/pending lists, as wire:NET rows."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no pending list")
    nets = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0].startswith(f"{PENDING}:"):
            nets.add(words[0][len(PENDING) + 1:])
    return nets


def verdict(net, agreed, nets):
    """Exit status and message: a disagreement passes only where its row is
    listed, and a listed row needs its disagreement."""
    stale = sorted(nets - ({net} if not agreed else set()))
    if stale:
        return 1, (f"FAIL, signoff/pending lists {PENDING}:{stale[0]}, which this check does "
                   f"not find out of range")
    if agreed:
        return 0, "the extracted capacitance lies in the hand figure's range"
    if net in nets:
        return 0, (f"MISS, the extracted capacitance is out of the hand figure's range, listed "
                   f"in signoff/pending as {PENDING}:{net}")
    return 1, "FAIL, the extracted capacitance is out of the hand figure's range"


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python -m su130.structures.wires DIE.def DIE.spef [PENDING]",
              file=sys.stderr)
        return 2
    try:
        nets = listed(argv[3] if len(argv) == 4 else "signoff/pending")
        lengths = routed_lengths(argv[1])
        extracted = read_spef(argv[2])
        caps = layer_caps()
        net = longest(lengths)
        hand, value, agreed = check(lengths, extracted, caps, net)
    except (WireError, SpefError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    layers = ", ".join(f"{layer} {length:.2f} um" for layer, length in sorted(lengths[net].items())
                       if length)
    print(f"wires: {net}: {layers}")
    print(f"wires: hand {hand:.3f} fF, extracted {value:.3f} fF, ratio {value / hand:.3f} "
          f"(limit {1 / RATIO:.3f} to {RATIO:.3f})")
    status, message = verdict(net, agreed, nets)
    print(f"wires: {message}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
