"""Tests of the wiring reduction"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import merge_fingers  # noqa: E402
import reduce_wiring  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "reduce_wiring.py"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

CORE = [
    ".subckt core tank_p vdd",
    "Rw0 tank_p tank_p__a1 0.5",
    "Rw1 tank_p__a1 tank_p__a2 0.25",
    "Rw2 vdd vdd__b1 3",
    "Rw3 vdd__b1 vdd__b2 4",
    "C0 tank_p__a2 vdd__b2 1f",
    "C1 vdd__b1 vdd__b2 2f",
    f"X0 tank_p__a2 g vdd__b1 vdd__b2 {PFET} w=2 l=0.35",
    ".ends core",
]


def test_kept_net_keeps_its_resistors_and_the_rest_is_shorted():
    reduced, counts = reduce_wiring.reduce(CORE, ["tank_*"])
    assert (counts["kept"], counts["shorted"]) == (2, 2)
    assert "Rw0 tank_p tank_p__a1 0.5" in reduced
    assert not any(line.startswith(("Rw2", "Rw3")) for line in reduced)
    assert "C0 tank_p__a2 vdd 1f" in reduced
    assert f"X0 tank_p__a2 g vdd vdd {PFET} w=2 l=0.35" in reduced


def test_capacitor_inside_a_shorted_net_is_dropped():
    reduced, counts = reduce_wiring.reduce(CORE, ["tank_p"])
    assert not any(line.startswith("C1") for line in reduced)
    assert (counts["capacitors"], counts["dropped capacitors"]) == (1, 1)


def test_pattern_that_matches_no_wiring_fails():
    with pytest.raises(reduce_wiring.NetlistError, match="xbank"):
        reduce_wiring.reduce(CORE, ["tank_p", "xbank_plate_*"])


def test_resistor_across_two_nets_fails():
    with pytest.raises(reduce_wiring.NetlistError, match="two nets"):
        reduce_wiring.reduce(CORE + ["Rw9 tank_p vdd 1"], ["tank_p"])


def test_garbled_resistor_fails():
    with pytest.raises(reduce_wiring.NetlistError):
        reduce_wiring.reduce(CORE + ["Rw9 tank_p tank_p__a1"], ["tank_p"])


def test_command_fails_on_a_file_with_no_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice"), "tank_p"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_fingers_on_pieces_of_one_net_merge_at_the_common_piece():
    lines = [
        f"X0 tank_p__a g s s {PFET} w=2 l=0.35",
        f"X1 tank_p__b g s s {PFET} w=2 l=0.35",
        f"X2 tank_p__b g s s {PFET} w=2 l=0.35",
    ]
    merged, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (3, 1)
    assert merged[0].split()[1] == "tank_p__b"
    assert merge_fingers.members(lines) == {"X0": ["X0", "X1", "X2"]}
