#!/usr/bin/env python3
# BISQ tank wiring resistance

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from merge_fingers import NetlistError, join_continuations, net, number  # noqa: E402

DEFAULT_NETLIST = ROOT / "build" / "extracted" / "bisq_core_reduced.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")
PLATE = re.compile(r"^xbank_plate_([pn])(\d+)$")
ARRAY_GATES = ("ls_p", "ls_n")
INPUT_GATES = ("in_p", "in_n")
SIDES = ("p", "n")


def say(text):
    print(f"tank_resistance: {text}", flush=True)


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            values[name.lower()] = number(value)
    return values


def read(lines):
    """Wiring resistors, MIM capacitors and MOSFETs of an extraction"""
    resistors, capacitors, transistors = [], [], []
    for line in join_continuations(lines):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise NetlistError(f"unreadable resistor {line!r}")
            value = number(fields[3])
            if value <= 0:
                raise NetlistError(f"{fields[0]} has no positive resistance")
            resistors.append((fields[1], fields[2], value))
        elif kind == "X" and len(fields) >= 4 and fields[3] == MIM:
            values = parameters(fields[4:])
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{fields[0]} has no size")
            capacitors.append((fields[1], fields[2], values["w"] * values["l"]))
        elif kind == "X" and len(fields) >= 6 and MOSFET.match(fields[5]):
            values = parameters(fields[6:])
            if "w" not in values:
                raise NetlistError(f"{fields[0]} has no width")
            transistors.append((fields[1], fields[2], fields[3], values["w"]))
    return resistors, capacitors, transistors


def targets(capacitors, transistors, side):
    """Nodes that the tank's current reaches on one side, each with its share of the current

    The capacitors share it by area and the array's devices by width.
    """
    tank, other = f"tank_{side}", f"tank_{'n' if side == 'p' else 'p'}"
    groups = {}
    for first, second, area in capacitors:
        for mine, theirs in ((first, second), (second, first)):
            if net(mine) != tank:
                continue
            plate = PLATE.match(net(theirs))
            if net(theirs) == other:
                groups.setdefault("fixed", []).append((mine, area))
            elif plate:
                groups.setdefault(f"bank{plate.group(2)}", []).append((mine, area))
    for drain, gate, source, width in transistors:
        if net(gate) not in ARRAY_GATES:
            continue
        for end in (drain, source):
            if net(end) == tank:
                groups.setdefault("array", []).append((end, width))
    return groups


def loss_matrix(resistors, port, merged=()):
    """Node index and resistance matrix of one net's wiring with the port grounded

    Nodes in merged are joined to the port, as if their wiring had no resistance.
    """
    tank = net(port)
    nodes = {port: 0}
    for first, second, _ in resistors:
        if net(first) == tank:
            for node in (first, second):
                nodes.setdefault(node, len(nodes))
    joined = {index: 0 if node in merged else index for node, index in nodes.items()}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if net(first) != tank:
            continue
        i, j = joined[nodes[first]], joined[nodes[second]]
        if i == j:
            continue
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # keep the nodes that wiring joins to the port
    reached = {0}
    frontier = [0]
    while frontier:
        row = frontier.pop()
        for column in np.nonzero(conductance[row])[0]:
            if column not in reached:
                reached.add(column)
                frontier.append(column)
    kept = sorted(reached - {0})
    position = {node: kept.index(joined[index]) if joined[index] in reached and joined[index] else None
                for node, index in nodes.items()}
    resistance = np.linalg.inv(conductance[np.ix_(kept, kept)]) if kept else np.zeros((0, 0))
    return position, resistance


def group_loss(position, resistance, port, name, members):
    """Loss-equivalent and worst-point resistance of one group of nodes"""
    positions, weights = [], []
    for node, weight in members:
        if node == port:
            continue
        if node not in position:
            raise NetlistError(f"{node} ({name}) has no wiring to {port}")
        if position[node] is None:
            continue
        positions.append(position[node])
        weights.append(weight)
    if not positions:
        return 0.0, 0.0
    current = np.array(weights) / sum(weight for _, weight in members)
    block = resistance[np.ix_(positions, positions)]
    return float(current @ block @ current), float(np.max(np.diag(block)))


def resistances(resistors, port, groups):
    """Loss-equivalent and worst-point resistance from the port to each group of nodes

    The loss-equivalent figure is the power lost in the wiring over the square of the
    current, with the current shared over a group's nodes by their weights.
    """
    position, resistance = loss_matrix(resistors, port)
    unreached = [node for members in groups.values() for node, _ in members
                 if node != port and node in position and position[node] is None]
    if unreached:
        raise NetlistError(f"{unreached[0]} has no wiring to {port}")
    return {name: group_loss(position, resistance, port, name, members) for name, members in groups.items()}


def contacts(resistors, port, members):
    """Loss-equivalent resistance of a group's own terminals, with every other node of the
    net joined to the port, which leaves the devices' contacts and nothing of the strap"""
    terminals = {node for node, _ in members}
    nodes = {node for first, second, _ in resistors for node in (first, second) if net(node) == net(port)}
    position, resistance = loss_matrix(resistors, port, merged=nodes - terminals)
    return group_loss(position, resistance, port, "contacts", members)[0]


def measure(lines):
    resistors, capacitors, transistors = read(lines)
    if not resistors:
        raise NetlistError("no wiring resistance, so the extraction holds capacitance only")
    results = {}
    for side in SIDES:
        port = f"tank_{side}"
        groups = targets(capacitors, transistors, side)
        for name in ("fixed", "array"):
            if name not in groups:
                raise NetlistError(f"no {name} nodes on {port}")
        if not any(name.startswith("bank") for name in groups):
            raise NetlistError(f"no bank plates on {port}")
        for name, values in resistances(resistors, port, groups).items():
            results[(name, side)] = values

        # split the array's figure into the strap and the fingers' own contacts
        contact = contacts(resistors, port, groups["array"])
        results[("array_contacts", side)] = (contact, contact)
        total = results[("array", side)][0]
        results[("array_strap", side)] = (total - contact, total - contact)
    return results


def input_drains(lines):
    """Loss-equivalent resistance from each coil port to the input pair's drains, with the
    current shared over the drains by device width"""
    resistors, _, transistors = read(lines)
    if not resistors:
        raise NetlistError("no wiring resistance, so the extraction holds capacitance only")
    results = {}
    for side in SIDES:
        port = f"tank_{side}"
        drains = [(end, width) for drain, gate, source, width in transistors if net(gate) in INPUT_GATES
                  for end in (drain, source) if net(end) == port]
        if not drains:
            raise NetlistError(f"no input drains on {port}")
        results[side] = resistances(resistors, port, {"input": drains})["input"][0]
    return results


def main(argv):
    path = pathlib.Path(argv[1]) if len(argv) > 1 else DEFAULT_NETLIST
    say(f"reading {path}")
    try:
        results = measure(path.read_text().splitlines())
        inputs = input_drains(path.read_text().splitlines())
    except (OSError, NetlistError) as error:
        print(f"tank_resistance: error: {error}", file=sys.stderr)
        return 1

    # each group, then the worst side for the rows
    for (name, side), (loss, worst) in sorted(results.items()):
        print(f"r_{name}_{side}_ohm = {loss:.4f}")
        if not name.startswith("array_"):
            print(f"r_{name}_{side}_worst_ohm = {worst:.4f}")
    banks = [loss for (name, _), (loss, _) in results.items() if name.startswith("bank")]
    print(f"r_fixed_ohm = {max(results[('fixed', side)][0] for side in SIDES):.4f}")
    print(f"r_bank_ohm = {max(banks):.4f}")
    print(f"r_array_drains_ohm = {max(results[('array', side)][0] for side in SIDES):.4f}")
    print(f"r_array_strap_ohm = {max(results[('array_strap', side)][0] for side in SIDES):.4f}")

    # input pair's drains, each side and the larger over the smaller
    for side in SIDES:
        print(f"r_input_{side}_ohm = {inputs[side]:.4f}")
    low, high = sorted(inputs.values())
    if low <= 0:
        print("tank_resistance: error: an input side has no wiring resistance", file=sys.stderr)
        return 1
    print(f"r_input_imbalance_pct = {100 * (high / low - 1):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
