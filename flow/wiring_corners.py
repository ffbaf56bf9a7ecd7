#!/usr/bin/env python3
# BISQ wiring corners

import argparse
import fnmatch
import heapq
import pathlib
import re
import subprocess
import sys
import tomllib

from merge_fingers import NetlistError, join_continuations, net, number

# The sign-off's own two extractions of bisq_core, one with resistance and one of
# capacitance alone, with the style added. The cell is flattened from the GDS with its
# top-level labels only, because the blocks' port labels, flattened with it, made extresist
# crash.
MAGIC = """crashbackups stop
if {{[catch {{
drc off
locking disable
gds read "{gds}"
load "{cell}"
select top cell
flatten -nolabels -dotoplabels flat
load flat
select top cell
extract style {style}
extract style
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
{commands}
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""
WITH_RESISTANCE = """extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o flat.spice"""
CAPACITANCE = """extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice"""

# extresist names a net's pieces NET.tN (device terminals) and NET.nN (inner nodes), and an
# extraction without resistance marks a net named by its geometry with a trailing #
PIECE = re.compile(r"^(.+?)#?\.([tn]\d+)$")
# Pieces are grouped on this grid, in um, to place the capacitance. A 10 um grid gave the
# same ac, noise and shifter figures within 0.02 dB, 0.05 MHz and 0.01 degree at three
# corners, and its hundreds of capacitors to each net made the ac bench eight times slower.
CLUSTER_UM = 30.0
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")

# Figures of the table: bench, printed name, title and decimals
ROWS = [
    ("ac", "gain_db", "gain at 900 MHz (dB)", 2),
    ("ac", "bw_mhz", "-3 dB bandwidth (MHz)", 2),
    ("ac", "flatness_db", "flatness (dB)", 2),
    ("ac", "centre_error_mhz", "centre error (MHz)", 1),
    ("ac", "q_code", "Q code", 0),
    ("ac", "f_code", "frequency code", 0),
    ("ac", "f_reserve_codes", "frequency codes in reserve", 0),
    ("ac", "f_bracketed", "900 MHz inside the bank's range", 0),
    ("ac", "q_margin_codes", "Q margin (codes)", 0),
    ("noise", "nf_db", "noise figure (dB)", 2),
]
WIRING = ["r_fixed_ohm", "r_bank_ohm", "r_array_drains_ohm",
          "r_input_p_ohm", "r_input_n_ohm"]


def say(text):
    print(f"wiring_corners: {text}", flush=True)


def split_piece(node):
    match = PIECE.match(node)
    return (match.group(1), match.group(2)) if match else (node.rstrip("#"), None)


def subcircuit(lines):
    """Name, ports and element lines of the one subcircuit in a netlist"""
    header, body = None, []
    for line in join_continuations(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError("more than one subcircuit")
            header = fields[1:]
        elif keyword == ".ends":
            break
        elif header is not None and not keyword.startswith("."):
            body.append(fields)
    if not header:
        raise NetlistError("no subcircuit")
    return header[0], header[1:], body


def device_nodes(fields):
    """Node fields of a kit device line, up to its model"""
    for index, field in enumerate(fields[1:], start=1):
        if field.startswith("sky130_"):
            return fields[1:index], fields[index:]
    raise NetlistError(f"{fields[0]} has no kit model")


def devices(body):
    return [(fields[0],) + device_nodes(fields) for fields in body if fields[0][0].upper() == "X"]


def size(rest):
    """Model, width and length of a device"""
    values = dict(field.split("=", 1) for field in rest[1:] if "=" in field)
    return rest[0], values.get("w"), values.get("l")


def net_names(extracted, reference, exact=True):
    """Map each net of Magic's own naming onto the sign-off's, device by device

    Both extractions come from the same GDS, so Magic lists the same devices in the same
    order. A device that differs in kind or size, or a net that would take two names, fails.
    Without exact, only model, width and length must agree, because the extraction without
    resistance gives some devices the areas of the diffusion that they share with a tap.
    """
    ours, theirs = devices(extracted), devices(reference)
    if len(ours) != len(theirs):
        raise NetlistError(f"{len(ours)} devices where the sign-off's extraction has {len(theirs)}")
    names, taken = {}, {}
    for (name, nodes, rest), (their_name, their_nodes, their_rest) in zip(ours, theirs):
        same = rest == their_rest if exact else size(rest) == size(their_rest)
        if not same or len(nodes) != len(their_nodes):
            raise NetlistError(f"{name} is {' '.join(rest)} where the sign-off's {their_name} "
                               f"is {' '.join(their_rest)}")
        for node, their_node in zip(nodes, their_nodes):
            mine, theirs_net = split_piece(node)[0], net(their_node)
            if names.setdefault(mine, theirs_net) != theirs_net:
                raise NetlistError(f"net {mine} is both {names[mine]} and {theirs_net}")
            if taken.setdefault(theirs_net, mine) != mine:
                raise NetlistError(f"nets {taken[theirs_net]} and {mine} are both {theirs_net}")
    return names


def coordinates(lines):
    """Position in um of each piece that extresist reports, by its Magic name"""
    unit, places = None, {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["scale"] and len(fields) == 4:
            unit = float(fields[3]) * 1e-8
        elif fields[:1] == ["rnode"] and len(fields) >= 6:
            if unit is None:
                raise NetlistError("rnode before the scale line")
            places[fields[1].strip('"')] = (int(fields[4]) * unit, int(fields[5]) * unit)
    if not places:
        raise NetlistError("no piece positions")
    return places


def pair_capacitances(body, names):
    """Capacitance between each pair of nets, from the extraction without resistance"""
    pairs = {}
    for fields in body:
        if fields[0][0].upper() != "C":
            continue
        first, second = (names.get(split_piece(node)[0]) for node in fields[1:3])
        if first is None or second is None:
            raise NetlistError(f"{fields[0]} joins a net that reaches no device")
        if first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + number(fields[3])
    if not pairs:
        raise NetlistError("no capacitance")
    return pairs


def eliminate(resistors, protected, most=6):
    """Exact star-mesh elimination of the unprotected nodes, fewest resistors first

    A node that carries no device terminal, port or capacitor is replaced by resistors among
    its neighbours, so the network keeps its resistance between every remaining pair of
    nodes. Nodes with more than `most` resistors stay, because eliminating them adds more
    resistors than it removes: on the core, six left 2657 resistors on the tank nets against
    7468 before, twelve left 3283, and no limit 16342. Returns (first, second, ohms).
    """
    links = {}
    for first, second, ohms in resistors:
        if first == second:
            continue
        for one, other in ((first, second), (second, first)):
            row = links.setdefault(one, {})
            row[other] = row.get(other, 0.0) + 1.0 / ohms
    queue = [(len(row), node) for node, row in links.items() if node not in protected]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        row = links.get(node)
        if row is None or degree != len(row):
            continue
        if degree > most:
            break
        total = sum(row.values())
        neighbours = list(row.items())
        for other, _ in neighbours:
            del links[other][node]
        for index, (one, g_one) in enumerate(neighbours):
            for other, g_other in neighbours[index + 1:]:
                g = g_one * g_other / total
                links[one][other] = links[one].get(other, 0.0) + g
                links[other][one] = links[other].get(one, 0.0) + g
        del links[node]
        for other, _ in neighbours:
            if other not in protected:
                heapq.heappush(queue, (len(links[other]), other))
    return [(one, other, 1.0 / g) for one, row in links.items() for other, g in row.items() if one < other]


class Pieces:
    """A kept net's pieces, with their share of its capacitance and their places"""

    def __init__(self, weights, places):
        total = sum(weights.values())
        if total <= 0:
            raise NetlistError("pieces with no capacitance")
        self.shares = {node: weight / total for node, weight in weights.items()}
        cells = {}
        for node, share in self.shares.items():
            x, y = places[node]
            cell = cells.setdefault((int(x // CLUSTER_UM), int(y // CLUSTER_UM)), [0.0, node])
            cell[0] += share
            if self.shares[cell[1]] < share:
                cell[1] = node
        self.clusters = [(node, share) for share, node in cells.values()]
        self.places = {node: places[node] for node, _ in self.clusters}

    def nearest(self, place):
        return min(self.places, key=lambda node: (self.places[node][0] - place[0]) ** 2
                   + (self.places[node][1] - place[1]) ** 2)


def build(resistive, capacitive, places, reference_lines, keep, style):
    """The extraction with resistance, in the sign-off's header and net names, its pieces as
    NET__PIECE, and the capacitance of the extraction without it

    Magic writes each piece's whole capacitance to the substrate and also writes the coupling
    between labelled nets, so the coupling would count twice. Every pair of nets therefore
    takes its capacitance from the extraction without resistance. A net whose wiring is kept
    shares it over clusters of its pieces in proportion to the capacitance that Magic gives
    each piece, and between two kept nets each side's clusters meet the other side's nearest
    cluster. The pieces left with neither a capacitor nor a device are then eliminated.
    """
    _, ports, body = subcircuit(resistive)
    _, _, cap_body = subcircuit(capacitive)
    cell, their_ports, reference = subcircuit(reference_lines)
    names = net_names(body, reference)
    pairs = pair_capacitances(cap_body, net_names(cap_body, reference, exact=False))

    def name(node):
        base, piece = split_piece(node)
        if base not in names:
            raise NetlistError(f"net {base} reaches no device")
        return names[base] if piece is None else f"{names[base]}__{piece}"

    if sorted(name(port) for port in ports) != sorted(their_ports):
        raise NetlistError(f"ports {' '.join(ports)} are not the sign-off's {' '.join(their_ports)}")

    # wiring and devices, and each piece's own capacitance
    resistors, parts, weights = [], [], {}
    for fields in body:
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise NetlistError(f"unreadable element {' '.join(fields)}")
            resistors.append((name(fields[1]), name(fields[2]), number(fields[3])))
        elif kind == "X":
            nodes, rest = device_nodes(fields)
            parts.append([fields[0]] + [name(node) for node in nodes] + rest)
        elif kind == "C":
            for node in fields[1:3]:
                if split_piece(node)[1] is not None:
                    weights.setdefault(name(node), 0.0)
                    weights[name(node)] += number(fields[3])
        else:
            raise NetlistError(f"unexpected element {fields[0]}")

    # kept nets and their pieces
    kept = {}
    for node, weight in weights.items():
        base = net(node)
        if any(fnmatch.fnmatchcase(base, pattern) for pattern in keep):
            kept.setdefault(base, {})[node] = weight
    missing = [pattern for pattern in keep if not any(fnmatch.fnmatchcase(base, pattern) for base in kept)]
    if missing:
        raise NetlistError(f"no pieces on {', '.join(missing)}")
    magic_names = {name(node): node for node in places if split_piece(node)[0] in names}
    pieces = {}
    for base, members in kept.items():
        unplaced = [node for node in members if magic_names.get(node) not in places]
        if unplaced:
            raise NetlistError(f"{unplaced[0]} has no position")
        try:
            pieces[base] = Pieces(members, {node: places[magic_names[node]] for node in members})
        except NetlistError as error:
            raise NetlistError(f"{base}: {error}")

    # capacitance of each pair of nets
    capacitors = []

    def capacitor(first, second, value):
        if first != second and value > 0:
            capacitors.append((first, second, value))

    for (first, second), value in sorted(pairs.items()):
        if first in pieces and second in pieces:
            for mine, theirs in ((first, second), (second, first)):
                for node, share in pieces[mine].clusters:
                    capacitor(node, pieces[theirs].nearest(pieces[mine].places[node]), value * share / 2)
        elif first in pieces or second in pieces:
            mine, theirs = (first, second) if first in pieces else (second, first)
            for node, share in pieces[mine].clusters:
                capacitor(node, theirs, value * share)
        else:
            capacitor(first, second, value)

    # drop the pieces that carry nothing but wiring
    protected = {node for part in parts for node in part[1:] if "=" not in node and not node.startswith("sky130_")}
    protected |= {node for first, second, _ in capacitors for node in (first, second)}
    protected |= {node for first, second, _ in resistors for node in (first, second) if "__" not in node}
    resistors = eliminate(resistors, protected)

    lines = [f"* {cell}, extracted by Magic in style {style}, with the sign-off's net names",
             f".subckt {cell} {' '.join(their_ports)}"]
    lines += [" ".join(part) for part in parts]
    lines += [f"R{index} {first} {second} {ohms:.6g}" for index, (first, second, ohms) in enumerate(resistors)]
    lines += [f"C{index} {first} {second} {farads:.6g}" for index, (first, second, farads) in enumerate(capacitors)]
    lines.append(f".ends {cell}")
    return lines


def magic(work, gds, cell, style, commands, rcfile):
    """Run one extraction in its own folder and return the folder"""
    work.mkdir(parents=True, exist_ok=True)
    (work / "extract.tcl").write_text(MAGIC.format(gds=gds, cell=cell, style=style, commands=commands))
    with open(work / "extract.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    problem = log_problem((work / "extract.log").read_text(errors="replace"), style)
    if result.returncode != 0 or problem:
        raise SystemExit(f"error: {problem or 'Magic failed'}, see {work / 'extract.log'}")
    return work


def log_problem(text, style):
    """What is wrong with a Magic log, or None"""
    if "SCRIPT FINISHED" not in text:
        return "Magic did not finish its script"
    styles = re.findall(r'The current style is "(.*)"', text)
    if not styles or styles[-1] != style:
        return f"Magic did not take style {style}"
    return None


def extract(args):
    work = pathlib.Path(args.work).resolve()
    gds = pathlib.Path(args.gds).resolve()
    if not gds.is_file():
        raise SystemExit(f"error: no layout {gds}")
    reference = pathlib.Path(args.reference).read_text().splitlines()

    # extract with resistance, then capacitance alone
    say(f"extracting {args.cell} in style {args.style} into {work}")
    resistive = magic(work / "rc", gds, args.cell, args.style, WITH_RESISTANCE, args.rcfile)
    capacitive = magic(work / "c", gds, args.cell, args.style, CAPACITANCE, args.rcfile)

    # join them in the sign-off's names
    try:
        lines = build((resistive / "flat.spice").read_text().splitlines(),
                      (capacitive / "flat.spice").read_text().splitlines(),
                      coordinates((resistive / "flat.res.ext").read_text().splitlines()),
                      reference, args.keep, args.style)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"error: {error}")
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    counts = {kind: sum(1 for line in lines if line.startswith(kind)) for kind in "RCX"}
    say(f"{counts['R']} resistors, {counts['C']} capacitors, {counts['X']} devices, {args.out}")


def configure(args):
    """Copy a sign-off configuration with the core's extracted netlist replaced"""
    text = pathlib.Path(args.config).read_text()
    blocks = re.split(r"(?m)^(?=\[)", text)
    replaced = 0
    for index, block in enumerate(blocks):
        if block.startswith("[[cell]]") and re.search(rf'(?m)^name = "{re.escape(args.cell)}"$', block):
            block, count = re.subn(r'(?m)^extracted = ".*"$', f'extracted = "{args.netlist}"', block)
            blocks[index] = block
            replaced += count
    if replaced != 1:
        raise SystemExit(f"error: {args.config} has {replaced} extracted netlists for {args.cell}, not one")
    copy = "".join(blocks)
    cells = tomllib.loads(copy).get("cell", [])
    if [cell.get("extracted") for cell in cells if cell.get("name") == args.cell] != [args.netlist]:
        raise SystemExit(f"error: the copy of {args.config} does not point at {args.netlist}")
    pathlib.Path(args.out).write_text(copy)
    say(f"{args.out} simulates {args.netlist}")


def figures(path):
    """Figures printed as NAME = VALUE, the last value of each"""
    values = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def table(args):
    """Markdown tables of the runs' figures, one column for each netlist and corner, and of
    each netlist's tank wiring"""
    columns = [item.split(":") for item in args.column]
    if any(len(parts) != 3 for parts in columns):
        raise SystemExit("error: a column is not LABEL:RUN_FOLDER:CORNER")
    wiring = [item.split(":", 1) for item in args.wiring]
    if any(len(parts) != 2 for parts in wiring):
        raise SystemExit("error: a wiring output is not LABEL:FILE")

    def read(path, name):
        try:
            values = figures(path)
        except OSError:
            raise SystemExit(f"error: no output {path}")
        if name not in values:
            raise SystemExit(f"error: {path} prints no {name}")
        return values[name]

    # ac and noise figures
    header = ["Figure"] + [f"{label}, {corner}" for label, _, corner in columns]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for bench, name, title, digits in ROWS:
        cells = [title] + [f"{read(pathlib.Path(folder) / 'spec' / bench / corner / 'run.log', name):.{digits}f}"
                           for _, folder, corner in columns]
        lines.append("| " + " | ".join(cells) + " |")

    # loss-equivalent wiring resistance of each netlist
    if wiring:
        lines += ["", "| Wiring (ohm) | " + " | ".join(label for label, _ in wiring) + " |",
                  "|" + "---|" * (len(wiring) + 1)]
        for name in WIRING:
            lines.append("| " + " | ".join([name] + [f"{read(path, name):.3f}" for _, path in wiring]) + " |")
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(prog="wiring_corners.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("extract", help="extract a cell in one of Magic's extraction styles")
    command.add_argument("--gds", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--style", required=True)
    command.add_argument("--reference", required=True, help="the sign-off's extraction, for its names")
    command.add_argument("--rcfile", required=True)
    command.add_argument("--keep", nargs="+", required=True, help="nets whose wiring resistance is kept")
    command.add_argument("--work", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=extract)

    command = commands.add_parser("config", help="copy a configuration onto another extracted netlist")
    command.add_argument("--config", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--netlist", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=configure)

    command = commands.add_parser("table", help="tabulate the runs")
    command.add_argument("--out", required=True)
    command.add_argument("--column", action="append", required=True, help="LABEL:RUN_FOLDER:CORNER")
    command.add_argument("--wiring", action="append", default=[], help="LABEL:TANK_RESISTANCE_OUTPUT")
    command.set_defaults(run=table)

    args = parser.parse_args(argv[1:])
    args.run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
