#!/usr/bin/env python3
# BISQ tank wiring and bank loops

import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# import the model package, not the model bench beside this script
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "flow"))

from merge_fingers import NetlistError, join_continuations, net, number  # noqa: E402
from model.deck import environment, run_ngspice  # noqa: E402
from model.fit import FitError  # noqa: E402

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


# Bank loops past the tank-side plates

SWITCH_GATE = re.compile(r"^xbank_f(\d+)_on$")
BITS = 4
DESIGN_HZ = 900e6
TANK_HENRY = 16e-9
COIL_CELL = "bisq_coil"
RESERVE_CODES = 2
COIL_OWN_FARAD = 300e-15
TRIM_MEASURES = ("s_gpk", "s_fpk", "s_flo", "s_fhi", "s_pha", "s_phb")
SAVES = ".save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n)\n"


def bank_parts(lines):
    """MIMs and switch fingers of each bank bit

    Returns, by bit, the MIMs as (side, plate node, w, l) and the fingers as
    (p node, n node, model, w, l).
    """
    parts = {}
    for line in join_continuations(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        if len(fields) >= 4 and fields[3] == MIM:
            for top, bottom in ((fields[1], fields[2]), (fields[2], fields[1])):
                plate = PLATE.match(net(bottom))
                if not plate:
                    continue
                side, bit = plate.group(1), int(plate.group(2))
                if net(top) != f"tank_{side}":
                    raise NetlistError(f"{fields[0]} joins {net(bottom)} to {net(top)}, not tank_{side}")
                values = parameters(fields[4:])
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"{fields[0]} has no size")
                parts.setdefault(bit, {"mims": [], "fingers": []})["mims"].append(
                    (side, bottom, values["w"], values["l"]))
        elif len(fields) >= 6 and MOSFET.match(fields[5]):
            gate = SWITCH_GATE.match(net(fields[2]))
            if not gate:
                continue
            bit = int(gate.group(1))
            ends = {}
            for node in (fields[1], fields[3]):
                plate = PLATE.match(net(node))
                if not plate or int(plate.group(2)) != bit:
                    raise NetlistError(f"{fields[0]} switches {net(node)}, not a plate of bit {bit}")
                ends[plate.group(1)] = node
            if set(ends) != {"p", "n"}:
                raise NetlistError(f"{fields[0]} does not join plate_p{bit} to plate_n{bit}")
            values = parameters(fields[6:])
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{fields[0]} has no size")
            width = values["w"] * values.get("m", 1)
            parts.setdefault(bit, {"mims": [], "fingers": []})["fingers"].append(
                (ends["p"], ends["n"], fields[5], width, values["l"]))
    for bit in range(BITS):
        part = parts.get(bit)
        if not part:
            raise NetlistError(f"bank bit {bit} is missing")
        for side in SIDES:
            if not any(mim[0] == side for mim in part["mims"]):
                raise NetlistError(f"bank bit {bit} has no MIM on plate_{side}{bit}")
        if not part["fingers"]:
            raise NetlistError(f"bank bit {bit} has no switch")
    return parts


def solve_loop(resistors, mims, fingers, ron, joined=False):
    """Power lost in each part of one bit's loop, for a unit current

    The current enters the p MIMs' bottom plates and leaves the n MIMs', shared by MIM area,
    and crosses through the switch fingers, each with Ron scaled by its share of the width.
    With joined set, every plate node but the fingers' own terminals is joined into one
    node a side, which leaves the switch's contacts alone in the plate wiring.
    """
    nets = {side: net(next(node for mim_side, node, _, _ in mims if mim_side == side)) for side in SIDES}
    terminals = {node for p_node, n_node, *_ in fingers for node in (p_node, n_node)}

    def name(node):
        if joined and node not in terminals:
            return f"{net(node)}/joined"
        return node

    branches = []
    for first, second, value in resistors:
        for side in SIDES:
            if net(first) == nets[side]:
                branches.append((name(first), name(second), value, side))
    width = sum(finger[3] for finger in fingers)
    for p_node, n_node, _, finger_width, _ in fingers:
        branches.append((name(p_node), name(n_node), ron * width / finger_width, "switch"))

    # node index and current injected at each node
    nodes = {}
    for first, second, *_ in branches:
        nodes.setdefault(first, len(nodes))
        nodes.setdefault(second, len(nodes))
    injected = np.zeros(len(nodes))
    for side, sign in (("p", 1.0), ("n", -1.0)):
        area = sum(w * l for mim_side, _, w, l in mims if mim_side == side)
        for mim_side, node, w, l in mims:
            if mim_side != side:
                continue
            if name(node) not in nodes:
                raise NetlistError(f"{node} has no wiring to the switch")
            injected[nodes[name(node)]] += sign * w * l / area

    # every injected node must reach the switch
    links = {index: set() for index in nodes.values()}
    for first, second, *_ in branches:
        links[nodes[first]].add(nodes[second])
        links[nodes[second]].add(nodes[first])
    reached, frontier = {0}, [0]
    while frontier:
        for other in links[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node, index in nodes.items():
        if index not in reached and (injected[index] != 0 or node in terminals):
            raise NetlistError(f"{node} has no wiring to the switch")

    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value, _ in branches:
        i, j = nodes[first], nodes[second]
        if i == j:
            continue
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    kept = sorted(reached - {0})
    voltage = np.zeros(len(nodes))
    voltage[kept] = np.linalg.solve(conductance[np.ix_(kept, kept)], injected[kept])
    power = {"p": 0.0, "n": 0.0, "switch": 0.0}
    for first, second, value, part in branches:
        power[part] += (voltage[nodes[first]] - voltage[nodes[second]]) ** 2 / value
    return power


def loop_figures(resistors, part, ron):
    """Loss-equivalent resistances of one bit's loop and of its switch contacts"""
    power = solve_loop(resistors, part["mims"], part["fingers"], ron)
    contacts = solve_loop(resistors, part["mims"], part["fingers"], ron, joined=True)
    return {"plate_p": power["p"], "plate_n": power["n"], "on": power["switch"],
            "loop": power["p"] + power["n"] + power["switch"],
            "contacts_p": contacts["p"], "contacts_n": contacts["n"]}


def loss_conductance(resistance, susceptance):
    """Conductance across the tank of a resistance in series with a susceptance"""
    return resistance * susceptance ** 2 / (1 + (resistance * susceptance) ** 2)


def bits_on(code):
    if not 0 <= code < 2 ** BITS:
        raise FitError(f"frequency code {code} is outside the bank")
    return [bit for bit in range(BITS) if code >> bit & 1]


def tank_capacitance(frequency):
    """Capacitance that tunes the 16 nH tank to a frequency"""
    return 1 / ((2 * math.pi * frequency) ** 2 * TANK_HENRY)


def mim_side(capacitance, area_term, edge_term):
    """Side of a square MIM of a capacitance, from C = area_term w^2 + edge_term w"""
    if capacitance <= 0:
        raise FitError("no fixed MIM is small enough")
    return (-edge_term + math.sqrt(edge_term ** 2 + 4 * area_term * capacitance)) / (2 * area_term)


def read_printed(text, names):
    """Values printed as 'name = number'; each must appear and be finite"""
    values = {}
    for name in names:
        matches = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text, flags=re.MULTILINE)
        if not matches:
            raise FitError(f"{name} is missing from the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise FitError(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{name} is {matches[-1]}")
        values[name] = value
    return values


# decks

def replica_deck(env, parts, fixed_size):
    """Each bit's switch with its plates at the on level and its gate at vdd, each bit's MIM
    pair, a fixed MIM at two sizes and the coil at 27 C, all at 900 MHz"""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* BISQ bank replicas at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {ROOT}/spice/bisq_coil.spice",
             f"vgate gate 0 {vdd:g}"]
    probes = []
    for bit, part in sorted(parts.items()):
        models = {finger[2] for finger in part["fingers"]}
        lengths = {round(finger[4], 6) for finger in part["fingers"]}
        if len(models) != 1 or len(lengths) != 1:
            raise NetlistError(f"bank bit {bit} mixes switch models or lengths")
        finger = min(part["fingers"], key=lambda item: item[3])[3]
        count = sum(item[3] for item in part["fingers"]) / finger
        if abs(count - round(count)) > 1e-6:
            raise NetlistError(f"bank bit {bit} has fingers of unequal width")
        lines += [f"vswitch{bit} drain{bit} 0 1m",
                  f"xswitch{bit} drain{bit} gate 0 0 {models.pop()} w={finger:g} l={lengths.pop():g} nf=1 "
                  f"m={round(count)} ad={finger * 0.29:g} as={finger * 0.29:g} "
                  f"pd={2 * (finger + 0.29):g} ps={2 * (finger + 0.29):g}"]
        for side in SIDES:
            for index, (mim_side, _, w, l) in enumerate(part["mims"]):
                if mim_side == side:
                    lines.append(f"xmim{bit}{side}{index} {'top' if side == 'p' else 'middle'}{bit} "
                                 f"{'middle' if side == 'p' else 'bottom'}{bit} {MIM} w={w:g} l={l:g}")
        lines += [f"vpair{bit} top{bit} 0 dc 0 ac 1", f"rmiddle{bit} middle{bit} 0 1g", f"vreturn{bit} bottom{bit} 0 0"]
        probes.append(bit)
    smaller = round(0.8 * fixed_size, 2)
    lines += [f"vfixed fixed 0 dc 0 ac 1", f"xfixed fixed 0 {MIM} w={fixed_size:g} l={fixed_size:g}",
              f"vsmaller smaller 0 dc 0 ac 1", f"xsmaller smaller 0 {MIM} w={smaller:g} l={smaller:g}",
              "* the coil's resistance at its nominal 27 C, whatever the corner's temperature",
              "vcoil coil_p 0 dc 0 ac 1", f"xcoil coil_p 0 coil_centre {COIL_CELL} tc=0",
              ".control", "set num_threads=1", "op"]
    lines += [f"let ron{bit} = 1m / abs(i(vswitch{bit}))" for bit in probes]
    lines += [f"print ron{bit}" for bit in probes]
    lines += [f"ac lin 1 {DESIGN_HZ:g} {DESIGN_HZ:g}"]
    lines += [f"let b_pair{bit} = abs(imag(i(vpair{bit})))" for bit in probes]
    lines += [f"print b_pair{bit}" for bit in probes]
    lines += ["let b_fixed = abs(imag(i(vfixed)))", "let b_smaller = abs(imag(i(vsmaller)))",
              "let g_coil = abs(real(i(vcoil)))", "print b_fixed b_smaller g_coil",
              ".endc", ".end", ""]
    return "\n".join(lines), smaller


def circuit(env, title):
    return (f"* {title}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/spice/bisq_coil.spice\n"
            f".include {ROOT}/spice/bisq_leads.spice\n"
            f".include {ROOT}/spice/bisq.spice\n"
            f".include {ROOT}/benches/bisq_fixture.spice\n"
            "vin src 0 dc 0 ac 1\nvcm src_cm 0 0\n" + SAVES)


def trim_deck(env):
    return (circuit(env, f"BISQ bank trim at {env['SIGNOFF_CORNER']}")
            + ".control\nset num_threads=1\n"
            + f".include {ROOT}/benches/trim.ctl\n"
            + "print trim_q trim_f trim_f_bracketed trim_fpk\n.endc\n.end\n")


def peak_deck(env, q_code, f_codes):
    """Peak of the response at each frequency code, on a 10 kHz grid about a 1 MHz search"""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [".control", "set num_threads=1"]
    lines += [f"alter vq{bit} dc = {((q_code >> bit) & 1) * vdd:g}" for bit in range(6)]
    for code in f_codes:
        lines += [f"alter vf{bit} dc = {((code >> bit) & 1) * vdd:g}" for bit in range(BITS)]
        lines += ["ac lin 401 700meg 1100meg",
                  "let p_gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))",
                  "let p_fpk = 0", "meas ac p_fpk max_at p_gain",
                  "let p_lo = p_fpk - 2e6", "let p_hi = p_fpk + 2e6",
                  "ac lin 401 $&p_lo $&p_hi",
                  "let p_gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))",
                  "let p_fpk = 0", "meas ac p_fpk max_at p_gain",
                  f"let peak_code{code} = p_fpk", f"print peak_code{code}", "destroy all"]
    lines += [".endc", ".end", ""]
    return circuit(env, f"BISQ bank peaks at {env['SIGNOFF_CORNER']}") + "\n".join(lines)


def bank_figures(parts, resistors, rons, susceptances, code, g_coil):
    """Each bit's loop and loss, and the sums over the bits on at the code and over all bits"""
    figures = []
    losses = {}
    for bit in range(BITS):
        loop = loop_figures(resistors, parts[bit], rons[bit])
        losses[bit] = loss_conductance(loop["loop"], susceptances[bit])
        figures += [(f"r_plate_p{bit}_ohm", loop["plate_p"]), (f"r_plate_n{bit}_ohm", loop["plate_n"]),
                    (f"r_switch_contacts_p{bit}_ohm", loop["contacts_p"]),
                    (f"r_switch_contacts_n{bit}_ohm", loop["contacts_n"]),
                    (f"r_on{bit}_ohm", loop["on"]), (f"r_loop{bit}_ohm", loop["loop"]),
                    (f"c_pair{bit}_ff", susceptances[bit] / (2 * math.pi * DESIGN_HZ) * 1e15),
                    (f"g_loop{bit}_us", losses[bit] * 1e6)]
    on = sum(losses[bit] for bit in bits_on(code))
    every = sum(losses.values())
    figures += [("g_bank_on_us", on * 1e6), ("g_bank_all_us", every * 1e6), ("g_coil_us", g_coil * 1e6),
                ("bank_loss_pct", on / g_coil * 100), ("bank_loss_all_pct", every / g_coil * 100)]
    return figures


def range_figures(peaks, code, fixed_size, fixed_terms):
    """Steps about the trimmed code, and the coil capacitance that the bank can absorb

    peaks maps frequency codes to their peaks in Hz. The absorbed capacitance is what would
    pull the peak at the lowest code with two codes of reserve down to 900 MHz, and the fixed
    pair size is the largest that keeps that reserve with a coil of 300 fF of its own.
    """
    figures = []
    if code - 1 in peaks:
        figures += [("step_down_mhz", (peaks[code - 1] - peaks[code]) / 1e6),
                    ("step_down_ff", (tank_capacitance(peaks[code]) - tank_capacitance(peaks[code - 1])) * 1e15)]
    if code + 1 in peaks:
        figures += [("step_up_mhz", (peaks[code] - peaks[code + 1]) / 1e6),
                    ("step_up_ff", (tank_capacitance(peaks[code + 1]) - tank_capacitance(peaks[code])) * 1e15)]
    absorbed = tank_capacitance(DESIGN_HZ) - tank_capacitance(peaks[RESERVE_CODES])
    area_term, edge_term = fixed_terms
    each = area_term * fixed_size ** 2 + edge_term * fixed_size - (COIL_OWN_FARAD - absorbed) / 2
    figures += [(f"peak_code{RESERVE_CODES}_mhz", peaks[RESERVE_CODES] / 1e6), ("absorb_ff", absorbed * 1e15),
                ("fixed_size_300ff_um", mim_side(each, area_term, edge_term))]
    return figures


def bench():
    """Wiring figures, then each bit's loop at the corner's trimmed frequency code"""
    status = main([sys.argv[0]])
    if status:
        return status
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    lines = DEFAULT_NETLIST.read_text().splitlines()
    resistors, capacitors, _ = read(lines)
    parts = bank_parts(lines)
    fixed = [area for first, second, area in capacitors if {net(first), net(second)} == {"tank_p", "tank_n"}]
    if not fixed:
        raise NetlistError("no fixed MIM across the tank")
    fixed_size = math.sqrt(max(fixed))

    # switch Ron, pair susceptance and the coil's loss at 27 C
    say(f"replicas at {env['SIGNOFF_CORNER']}")
    deck, smaller = replica_deck(env, parts, fixed_size)
    text = run_ngspice(deck, folder, "replicas")
    names = [f"ron{bit}" for bit in range(BITS)] + [f"b_pair{bit}" for bit in range(BITS)]
    values = read_printed(text, names + ["b_fixed", "b_smaller", "g_coil"])
    rons = {bit: values[f"ron{bit}"] for bit in range(BITS)}
    susceptances = {bit: values[f"b_pair{bit}"] for bit in range(BITS)}
    omega = 2 * math.pi * DESIGN_HZ
    sizes = np.array([[fixed_size ** 2, fixed_size], [smaller ** 2, smaller]])
    fixed_terms = np.linalg.solve(sizes, np.array([values["b_fixed"], values["b_smaller"]]) / omega)

    # trimmed codes, then the peaks about them
    say("trim search")
    text = run_ngspice(trim_deck(env), folder, "trim", may_fail=TRIM_MEASURES)
    trim = read_printed(text, ("trim_q", "trim_f", "trim_f_bracketed"))
    q_code, code = int(round(trim["trim_q"])), int(round(trim["trim_f"]))
    say(f"trimmed codes q {q_code} f {code}, bits on {bits_on(code) or 'none'}")
    codes = sorted({c for c in (code - 1, code, code + 1, RESERVE_CODES) if 0 <= c < 2 ** BITS})
    text = run_ngspice(peak_deck(env, q_code, codes), folder, "peaks")
    found = read_printed(text, [f"peak_code{c}" for c in codes])
    peaks = {c: found[f"peak_code{c}"] for c in codes}
    if any(peak <= 0 for peak in peaks.values()):
        raise FitError("a peak was not found")

    figures = [("q_code", q_code), ("f_code", code), ("f_bracketed", trim["trim_f_bracketed"]),
               ("centre_mhz", peaks[code] / 1e6), ("fixed_size_um", fixed_size)]
    figures += bank_figures(parts, resistors, rons, susceptances, code, values["g_coil"])
    figures += range_figures(peaks, code, fixed_size, fixed_terms)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        # a netlist named on the command line gets its wiring figures alone, with no corner
        sys.exit(main(sys.argv) if len(sys.argv) > 1 else bench())
    except (FitError, NetlistError, OSError, np.linalg.LinAlgError) as error:
        print(f"tank_resistance: error: {error}", file=sys.stderr)
        sys.exit(1)
