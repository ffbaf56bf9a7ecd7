"""Tests of the finger merge"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameter(fields, name):
    for field in fields:
        if field.startswith(name + "="):
            return float(field.split("=")[1])
    raise KeyError(name)


def test_two_fingers_with_swapped_ends_become_one_device():
    lines = [
        ".subckt cell d g s b",
        "X0 d g s b sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=2 l=0.35",
        "X1 s g d b sky130_fd_pr__pfet_01v8_lvt ad=5 pd=6 as=7 ps=8 w=2 l=0.35",
        ".ends cell",
    ]
    merged, fingers, count = merge_fingers.merge(lines)
    (device,) = devices(merged)
    assert (fingers, count) == (2, 1)
    assert device[1:5] == ["d", "g", "s", "b"]
    # two copies of one finger, with the mismatch area of both
    assert parameter(device, "w") == pytest.approx(2.0)
    assert parameter(device, "nf") == 1
    assert parameter(device, "m") == 2
    assert parameter(device, "mult") == 2
    # the second finger's source area is the first one's drain side, shared over the copies
    assert parameter(device, "ad") == pytest.approx((1 + 7) / 2)
    assert parameter(device, "as") == pytest.approx((3 + 5) / 2)
    assert parameter(device, "pd") == pytest.approx((2 + 8) / 2)
    assert parameter(device, "ps") == pytest.approx((4 + 6) / 2)


def test_fingers_of_unequal_width_fail():
    lines = ["X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", "X1 d g s b sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35"]
    with pytest.raises(merge_fingers.NetlistError, match="wide"):
        merge_fingers.merge(lines)


@pytest.mark.parametrize("second", [
    "X1 d g2 s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35",
    "X1 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5",
    "X1 d g s b2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35",
    "X1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.35",
    "X1 d g s2 b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35",
])
def test_fingers_that_differ_stay_apart(second):
    lines = ["X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", second]
    merged, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (2, 2)
    widths = [parameter(device, "w") for device in devices(merged)]
    assert widths == [2.0, 2.0]


def test_other_elements_pass_through_in_order():
    lines = [
        "* title",
        "X5 a b sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3",
        "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=50",
        "Cw0 a vss 1.5e-15",
    ]
    merged, fingers, count = merge_fingers.merge(lines)
    assert merged == lines
    assert (fingers, count) == (0, 0)


def test_fingers_on_pieces_keep_their_own_wiring():
    lines = [
        ".subckt cell t g s b",
        "Rw0 t t__n1 0.5",
        "Rw1 t__n1 t__t1 200",
        "Rw2 t__n1 t__t2 200",
        "Rw3 t__t1 t__t2 90000",
        "C0 t__t2 g 1f",
        "X0 t__t1 g s b sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=2 l=0.35",
        "X1 t__t2 g s b sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=2 l=0.35",
        ".ends cell",
    ]
    merged, fingers, count = merge_fingers.merge(lines)
    (device,) = devices(merged)
    assert (fingers, count) == (2, 1)
    # both contact resistors now lead to the merged drain, and the one between the
    # fingers is gone
    joined = device[1]
    resistors = [line.split() for line in merged if line.startswith("R")]
    assert sorted(fields[0] for fields in resistors) == ["Rw0", "Rw1", "Rw2"]
    assert [fields[2] for fields in resistors[1:]] == [joined, joined]
    assert "C0 " + joined + " g 1f" in merged


def test_continuation_lines_are_joined():
    lines = ["X0 d g s b sky130_fd_pr__nfet_01v8", "+ w=1 l=0.15", "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    merged, _, count = merge_fingers.merge(lines)
    assert count == 1
    assert parameter(devices(merged)[0], "w") == pytest.approx(1.0)
    assert parameter(devices(merged)[0], "m") == 2


def test_suffixes_scale():
    assert merge_fingers.number("2u") == pytest.approx(2e-6)
    assert merge_fingers.number("1.5") == pytest.approx(1.5)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.number("2x")


@pytest.mark.parametrize("line", [
    "X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2",
    "X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=4",
    "X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=zero",
    "X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 garbage",
])
def test_garbled_devices_fail(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line])


def test_command_merges_a_case_file(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "two_pairs.spice"), str(target)],
                            capture_output=True, text=True, check=True)
    assert "4 fingers into 2 devices" in result.stdout
    text = target.read_text()
    assert text.startswith("* Written by flow/merge_fingers.py")
    assert len(devices(text.splitlines())) == 2


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_fails_on_a_file_without_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no subcircuit" in result.stderr
