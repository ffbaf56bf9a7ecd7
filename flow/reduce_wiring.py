#!/usr/bin/env python3
"""Keep the wiring resistance of the RF nets of an extraction and short it elsewhere"""

import fnmatch
import re
import sys

from merge_fingers import NetlistError, join_continuations

# Magic names the pieces of a net with resistance NET__SUFFIX
PIECE = "__"
VALUE = re.compile(r"^[-+0-9.eE]+[a-zA-Z]*$")


def base(node):
    return node.split(PIECE, 1)[0]


def device_nodes(fields):
    """Number of node fields on a subcircuit device line, up to its model name"""
    for index, field in enumerate(fields[1:], start=1):
        if "=" in field or field.startswith("sky130_"):
            return index - 1
    raise NetlistError(f"{fields[0]} has no model")


def reduce(lines, patterns):
    """Return the reduced lines and counts of kept and dropped resistors"""
    if not patterns:
        raise NetlistError("no net to keep")

    def kept(node):
        return any(fnmatch.fnmatchcase(base(node), pattern) for pattern in patterns)

    def node(name):
        return name if kept(name) else base(name)

    reduced = []
    counts = {"kept": 0, "shorted": 0, "capacitors": 0, "dropped capacitors": 0}
    kept_nets = set()
    for line in join_continuations(lines):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            reduced.append(line)
            continue
        kind = fields[0][0].upper()

        # wiring resistors
        if kind == "R":
            if len(fields) < 4 or not VALUE.match(fields[3]):
                raise NetlistError(f"unreadable resistor {line!r}")
            first, second = fields[1], fields[2]
            if base(first) != base(second):
                raise NetlistError(f"{fields[0]} joins two nets, {first} and {second}")
            if kept(first):
                reduced.append(line)
                counts["kept"] += 1
                kept_nets.add(base(first))
            else:
                counts["shorted"] += 1
            continue

        # wiring capacitors
        if kind == "C":
            if len(fields) < 4:
                raise NetlistError(f"unreadable capacitor {line!r}")
            first, second = node(fields[1]), node(fields[2])
            if first == second:
                counts["dropped capacitors"] += 1
                continue
            reduced.append(" ".join([fields[0], first, second] + fields[3:]))
            counts["capacitors"] += 1
            continue

        # kit devices
        if kind == "X":
            count = device_nodes(fields)
            fields[1:count + 1] = [node(name) for name in fields[1:count + 1]]
            reduced.append(" ".join(fields))
            continue
        raise NetlistError(f"unexpected element {fields[0]}")
    missing = [pattern for pattern in patterns
               if not any(fnmatch.fnmatchcase(net, pattern) for net in kept_nets)]
    if missing:
        raise NetlistError(f"no wiring resistance on {', '.join(missing)}")
    return reduced, counts


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: reduce_wiring.py EXTRACTED.spice REDUCED.spice NET_PATTERN ...")
    with open(argv[1]) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {argv[1]} holds no subcircuit")
    try:
        reduced, counts = reduce(lines, argv[3:])
    except NetlistError as error:
        raise SystemExit(f"error: {argv[1]}: {error}")
    with open(argv[2], "w") as target:
        target.write("* Written by flow/reduce_wiring.py from " + argv[1] + "\n")
        target.write("* wiring resistance kept on " + " ".join(argv[3:]) + "\n")
        target.write("\n".join(reduced) + "\n")
    print(f"reduce_wiring: {counts['kept']} resistors kept, {counts['shorted']} shorted, "
          f"{counts['capacitors']} capacitors, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
