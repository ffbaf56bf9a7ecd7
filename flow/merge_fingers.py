#!/usr/bin/env python3
"""Merge parallel MOSFET fingers of an extracted netlist"""

import re
import sys
from collections import Counter, OrderedDict

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
SUMMED = ("w", "ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([a-z]+)=([-+0-9.eE]+[a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def net(node):
    """Net of a node, where an extraction with resistance names its pieces NET__SUFFIX"""
    return node.split("__", 1)[0]


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = match.group(2).lower()
    if suffix not in SCALE:
        raise NetlistError(f"unknown suffix in {text}")
    return float(match.group(1)) * SCALE[suffix]


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mosfet(fields):
    """Return (drain, gate, source, body, model, parameters) of a kit MOSFET line"""
    if len(fields) < 6 or fields[5] not in MOSFETS:
        return None
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field.lower())
        if not match:
            raise NetlistError(f"unreadable parameter {field!r} on {fields[0]}")
        parameters[match.group(1)] = number(match.group(2))
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{fields[0]} has no {name}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise NetlistError(f"{fields[0]} is already merged")
    return fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def group_fingers(lines):
    """Group MOSFET fingers that share gate, body, model, length and the drain-source pair

    Fingers on different pieces of one net group together too. Returns the lines in order,
    with each group standing where its first finger stood, and the groups by key.
    """
    groups = OrderedDict()
    order = []
    for line in join_continuations(lines):
        fields = line.split()
        device = parse_mosfet(fields) if fields and fields[0][0] in "Xx" else None
        if device is None:
            order.append(("line", line))
            continue
        drain, gate, source, body, model, parameters = device
        key = (model, round(parameters["l"], 9), net(gate), net(body),
               tuple(sorted((net(drain), net(source)))))
        if key not in groups:
            groups[key] = {"name": fields[0], "drain_net": net(drain), "members": [],
                           "sums": dict.fromkeys(SUMMED, 0.0),
                           "pieces": {role: Counter() for role in ("drain", "gate", "source", "body")}}
            order.append(("device", key))
        group = groups[key]
        group["members"].append(fields[0])
        if net(drain) != group["drain_net"]:
            drain, source = source, drain
            parameters = dict(parameters)
            parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
            parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
        for role, node in (("drain", drain), ("gate", gate), ("source", source), ("body", body)):
            group["pieces"][role][node] += 1
        for name in SUMMED:
            group["sums"][name] += parameters.get(name, 0.0)
    return order, groups


def members(lines):
    """Fingers of each merged device, by the merged device's name"""
    _, groups = group_fingers(lines)
    return {group["name"]: list(group["members"]) for group in groups.values()}


def merge(lines):
    """Merge grouped fingers into one device each, joined at the pieces most of them reach"""
    order, groups = group_fingers(lines)
    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        model, length, _, _, _ = item
        group = groups[item]
        sums = group["sums"]
        drain, gate, source, body = (group["pieces"][role].most_common(1)[0][0]
                                     for role in ("drain", "gate", "source", "body"))
        merged.append(
            f"{group['name']} {drain} {gate} {source} {body} {model}"
            f" l={length:.6g} w={sums['w']:.6g} nf={len(group['members'])}"
            f" ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    return merged, sum(len(group["members"]) for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {argv[1]} holds no subcircuit")
    try:
        merged, fingers, devices = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"error: {argv[1]}: {error}")
    with open(argv[2], "w") as target:
        target.write("* Written by flow/merge_fingers.py from " + argv[1] + "\n")
        target.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
