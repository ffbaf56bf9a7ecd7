#!/usr/bin/env python3
# BISQ merged fingers against the drawn fingers

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "flow"))

from merge_fingers import NetlistError, members  # noqa: E402
from model.deck import environment, run_ngspice  # noqa: E402
from model.fit import FitError  # noqa: E402

UNMERGED = ROOT / "build" / "extracted" / "bisq_core_reduced.spice"
CORE = re.compile(r"^\.subckt bisq_core\b.*?^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
MODEL = re.compile(r"\bsky130_fd_pr__([np]fet_01v8(?:_lvt)?)\b")
PRINTED = re.compile(r"^@m\.xdut\.xcore\.(\S+?)\.msky130_fd_pr__\S+\[id\]\s*=\s*(\S+)", re.MULTILINE)
SUPPLY = re.compile(r"^i\(vdd\)\s*=\s*(\S+)", re.MULTILINE)

# devices under a microamp are switches and dummies, whose error means nothing
FLOOR = 1e-6

# every code bit set, so that every unit cell and bank switch conducts
Q_CODE = 63


def say(text):
    print(f"fingers: {text}", flush=True)


def transistors(core):
    """Device name and kit model of every MOSFET line of a core subcircuit"""
    found = {}
    for line in core.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx":
            model = MODEL.fullmatch(fields[5])
            if model:
                found[fields[0].lower()] = model.group(0)
    return found


def deck(env, cells, devices, vdd, q_code):
    saves = " ".join(f"@m.xdut.xcore.{name}.m{model}[id]" for name, model in sorted(devices.items()))
    codes = "".join(f"alter vq{bit} dc = {((q_code >> bit) & 1) * vdd}\n" for bit in range(6))
    codes += "".join(f"alter vf{bit} dc = {vdd}\n" for bit in range(4))
    return (f"* BISQ finger merge at {env['SIGNOFF_CORNER']}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {cells}\n"
            f".include {ROOT}/spice/bisq_coil.spice\n"
            f".include {ROOT}/spice/bisq_leads.spice\n"
            f".include {ROOT}/spice/bisq.spice\n"
            f".include {ROOT}/benches/bisq_fixture.spice\n"
            "vin src 0 0\nvcm src_cm 0 0\n"
            ".control\nset num_threads=1\n"
            + codes + "op\n"
            f"print {saves}\nprint i(vdd)\n.endc\n.end\n")


def currents(text, devices, name):
    found = {device: float(value) for device, value in PRINTED.findall(text)}
    missing = sorted(set(devices) - set(found))
    if missing:
        raise FitError(f"{name}: no current printed for {', '.join(missing[:5])}")
    supply = SUPPLY.search(text)
    if not supply:
        raise FitError(f"{name}: no supply current printed")
    return found, float(supply.group(1))


def compare(merged, unmerged, groups):
    """Largest error of a merged device's current against the sum of its fingers, in percent"""
    worst, worst_name, compared = 0.0, "", 0
    for name, fingers in groups.items():
        total = sum(unmerged[finger.lower()] for finger in fingers)
        if abs(total) < FLOOR:
            continue
        error = abs(merged[name.lower()] - total) / abs(total) * 100
        compared += 1
        if error >= worst:
            worst, worst_name = error, name
    if not compared:
        raise FitError("no device carries current")
    return worst, worst_name, compared


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    cells = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    merged_core = CORE.search(cells)
    if not merged_core:
        raise FitError(f"{env['SIGNOFF_NETLIST']} holds no bisq_core")
    if not UNMERGED.is_file():
        raise FitError(f"{UNMERGED} is missing; build it with make extract")
    unmerged_text = UNMERGED.read_text()
    unmerged_core = CORE.search(unmerged_text)
    if not unmerged_core:
        raise FitError(f"{UNMERGED} holds no bisq_core")

    # map each merged device to its drawn fingers
    groups = members(unmerged_core.group(0).splitlines())
    merged_devices = transistors(merged_core.group(0))
    absent = [name for name in groups if name.lower() not in merged_devices]
    if absent:
        raise FitError(f"merged devices {', '.join(absent[:5])} are not in {env['SIGNOFF_NETLIST']}")
    say(f"{sum(len(fingers) for fingers in groups.values())} fingers in {len(groups)} devices")

    # operating points of both netlists
    unmerged_cells = folder / "cells_unmerged.spice"
    unmerged_cells.write_text(cells[:merged_core.start()] + unmerged_core.group(0) + cells[merged_core.end():])
    vdd = float(env["SIGNOFF_VDD"])
    unmerged_devices = transistors(unmerged_core.group(0))
    say("operating point with merged fingers")
    text = run_ngspice(deck(env, env["SIGNOFF_NETLIST"], merged_devices, vdd, Q_CODE), folder, "merged")
    merged, merged_supply = currents(text, merged_devices, "merged")
    say("operating point with drawn fingers")
    text = run_ngspice(deck(env, unmerged_cells, unmerged_devices, vdd, Q_CODE), folder, "unmerged")
    unmerged, unmerged_supply = currents(text, unmerged_devices, "unmerged")

    worst, worst_name, compared = compare(merged, unmerged, groups)
    say(f"worst device {worst_name}")
    print(f"devices_compared = {compared}")
    print(f"current_error_pct = {worst:.4f}")
    print(f"supply_error_pct = {abs(merged_supply - unmerged_supply) / abs(unmerged_supply) * 100:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, NetlistError, OSError) as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        sys.exit(1)
