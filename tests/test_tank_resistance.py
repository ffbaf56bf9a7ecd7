"""Tests of the tank wiring resistance bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tank_resistance  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def core(fixed_p=1.0, fixed_n=2.0, extra=(), input_p=2.0, input_n=2.5):
    """A tank with one fixed MIM, one bank bit, one array device and one input device a side"""
    return [
        ".subckt bisq_core tank_p tank_n",
        f"Rw0 tank_p tank_p__a {fixed_p}",
        "Rw1 tank_p tank_p__b 0.5",
        "Rw2 tank_p__b tank_p__c 0.25",
        f"Rw3 tank_n tank_n__a {fixed_n}",
        "Rw4 tank_n tank_n__b 0.75",
        "Rw5 tank_n tank_n__c 4",
        f"X0 tank_p__a tank_n__a {MIM} l=10 w=10",
        f"X1 tank_p__b xbank_plate_p0 {MIM} l=5 w=5",
        f"X2 tank_n__b xbank_plate_n0__x1 {MIM} l=5 w=5",
        f"X3 tank_p__c ls_n tail tail {PFET} l=0.35 w=2 nf=1",
        f"X4 tank_n__c ls_p tail tail {PFET} l=0.35 w=2 nf=1",
        f"Rw6 tank_p tank_p__d {input_p}",
        f"Rw7 tank_n tank_n__d {input_n}",
        f"X5 tank_n__d in_p input_tail input_tail {PFET} l=0.35 w=5 nf=1",
        f"X6 tank_p__d in_n input_tail input_tail {PFET} l=0.35 w=5 nf=1",
        *extra,
        ".ends bisq_core",
    ]


def figures(capsys, lines, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 0
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_series_paths_give_their_sum(capsys, tmp_path):
    values = figures(capsys, core(), tmp_path)
    assert values["r_fixed_p_ohm"] == pytest.approx(1.0)
    assert values["r_fixed_n_ohm"] == pytest.approx(2.0)
    assert values["r_bank0_p_ohm"] == pytest.approx(0.5)
    assert values["r_bank0_n_ohm"] == pytest.approx(0.75)
    assert values["r_array_p_ohm"] == pytest.approx(0.75)
    assert values["r_array_n_ohm"] == pytest.approx(4.0)


@pytest.mark.parametrize("fixed_p, fixed_n", [(1.0, 2.0), (2.0, 1.0)])
def test_rows_take_the_worse_side(capsys, tmp_path, fixed_p, fixed_n):
    values = figures(capsys, core(fixed_p, fixed_n), tmp_path)
    assert values["r_fixed_ohm"] == pytest.approx(2.0)
    assert values["r_array_drains_ohm"] == pytest.approx(4.0)


def test_array_splits_into_strap_and_contacts(capsys, tmp_path):
    values = figures(capsys, core(), tmp_path)
    assert values["r_array_contacts_p_ohm"] == pytest.approx(0.25)
    assert values["r_array_strap_p_ohm"] == pytest.approx(0.5)
    assert values["r_array_contacts_n_ohm"] == pytest.approx(4.0)
    assert values["r_array_strap_n_ohm"] == pytest.approx(0.0, abs=1e-9)
    assert values["r_array_strap_ohm"] == pytest.approx(0.5)


@pytest.mark.parametrize("near, far, loss", [(30, 10, 0.75 ** 2 * 1 + 0.25 ** 2 * 3),
                                             (10, 30, 0.25 ** 2 * 1 + 0.75 ** 2 * 3)])
def test_capacitors_share_the_current_by_area(near, far, loss):
    lines = [
        "Rw0 tank_p tank_p__near 1",
        "Rw1 tank_p tank_p__far 3",
        f"X0 tank_p__near tank_n {MIM} l={near} w=1",
        f"X1 tank_p__far tank_n {MIM} l={far} w=1",
    ]
    resistors, capacitors, transistors = tank_resistance.read(lines)
    groups = tank_resistance.targets(capacitors, transistors, "p")
    result = tank_resistance.resistances(resistors, "tank_p", groups)
    assert result["fixed"][0] == pytest.approx(loss)
    assert result["fixed"][1] == pytest.approx(3.0)


def test_capacitance_only_extraction_fails(capsys, tmp_path):
    lines = [line for line in core() if not line.startswith("Rw")]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 1
    assert "capacitance only" in capsys.readouterr().err


def test_unwired_capacitor_fails(capsys, tmp_path):
    lines = core(extra=[f"X9 tank_p__island tank_n__a {MIM} l=3 w=3"])
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 1
    assert "tank_p__island" in capsys.readouterr().err


def test_garbled_resistor_fails(capsys, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(core(extra=["Rw9 tank_p tank_p__a one"])) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert tank_resistance.main(["tank_resistance.py", str(tmp_path / "absent.spice")]) == 1


def test_missing_array_fails(capsys, tmp_path):
    lines = [line for line in core() if PFET not in line]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 1
    assert "no array" in capsys.readouterr().err


@pytest.mark.parametrize("input_p, input_n", [(2.0, 2.5), (2.5, 2.0)])
def test_input_drains_each_side_and_imbalance(capsys, tmp_path, input_p, input_n):
    values = figures(capsys, core(input_p=input_p, input_n=input_n), tmp_path)
    assert values["r_input_p_ohm"] == pytest.approx(input_p)
    assert values["r_input_n_ohm"] == pytest.approx(input_n)
    assert values["r_input_imbalance_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("near, far, loss", [(5, 15, 0.25 ** 2 * 1 + 0.75 ** 2 * 3),
                                             (15, 5, 0.75 ** 2 * 1 + 0.25 ** 2 * 3)])
def test_input_drains_share_the_current_by_width(near, far, loss):
    lines = [
        "Rw0 tank_p tank_p__near 1",
        "Rw1 tank_p tank_p__far 3",
        "Rw2 tank_n tank_n__a 1",
        f"X0 tank_p__near in_n tail tail {PFET} l=0.35 w={near} nf=1",
        f"X1 tail in_n tank_p__far tail {PFET} l=0.35 w={far} nf=1",
        f"X2 tank_n__a in_p tail tail {PFET} l=0.35 w=5 nf=1",
    ]
    assert tank_resistance.input_drains(lines)["p"] == pytest.approx(loss)


def test_missing_input_pair_fails(capsys, tmp_path):
    lines = [line for line in core() if " in_p " not in line]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 1
    assert "no input drains on tank_n" in capsys.readouterr().err


def test_unwired_input_drain_fails(capsys, tmp_path):
    lines = core(extra=[f"X9 tank_p__island in_n input_tail input_tail {PFET} l=0.35 w=5 nf=1"])
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    assert tank_resistance.main(["tank_resistance.py", str(path)]) == 1
    assert "tank_p__island" in capsys.readouterr().err
