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


# bank loops past the tank-side plates

NFET = "sky130_fd_pr__nfet_01v8"


def bank(bits=range(4), extra=()):
    """Each bit: a MIM a side, 1 ohm from each MIM to its switch, one finger of 2 um"""
    lines = []
    for bit in bits:
        lines += [
            f"Xc{bit}p tank_p xbank_plate_p{bit} {MIM} l=5 w=5",
            f"Xc{bit}n tank_n xbank_plate_n{bit} {MIM} l=5 w=5",
            f"Rp{bit} xbank_plate_p{bit} xbank_plate_p{bit}__t1 1",
            f"Rn{bit} xbank_plate_n{bit} xbank_plate_n{bit}__t1 2",
            f"Xs{bit} xbank_plate_n{bit}__t1 xbank_f{bit}_on xbank_plate_p{bit}__t1 vss {NFET} w=2 l=0.15",
        ]
    return lines + list(extra)


def loop_of(lines, bit, ron):
    resistors, _, _ = tank_resistance.read(lines)
    parts = tank_resistance.bank_parts(lines)
    return tank_resistance.loop_figures(resistors, parts[bit], ron)


def test_loop_is_the_series_sum():
    figures = loop_of(bank(), 0, 40.0)
    print("bit 0 loop:", figures)
    assert figures["plate_p"] == pytest.approx(1.0)
    assert figures["plate_n"] == pytest.approx(2.0)
    assert figures["on"] == pytest.approx(40.0)
    assert figures["loop"] == pytest.approx(43.0)
    assert figures["contacts_p"] == pytest.approx(1.0)


def test_contacts_are_the_resistors_at_the_switch_terminals():
    lines = [line for line in bank() if not line.startswith("Rp0")]
    lines += ["Rp0a xbank_plate_p0 xbank_plate_p0__a 0.5", "Rp0b xbank_plate_p0__a xbank_plate_p0__t1 7"]
    figures = loop_of(lines, 0, 40.0)
    assert figures["plate_p"] == pytest.approx(7.5)
    assert figures["contacts_p"] == pytest.approx(7.0)


def test_fingers_share_ron_by_width():
    lines = bank(extra=[f"Xs0b xbank_plate_n0__t1 xbank_f0_on xbank_plate_p0__t1 vss {NFET} w=6 l=0.15"])
    figures = loop_of(lines, 0, 30.0)
    assert figures["on"] == pytest.approx(30.0)


@pytest.mark.parametrize("near, far", [(30, 10), (10, 30)])
def test_mims_share_the_current_by_area(near, far):
    lines = [line for line in bank() if not line.startswith(("Xc0p", "Rp0"))]
    lines += [f"Xc0pa tank_p xbank_plate_p0__near {MIM} l={near} w=1",
              f"Xc0pb tank_p xbank_plate_p0__far {MIM} l={far} w=1",
              "Rp0a xbank_plate_p0__near xbank_plate_p0__t1 1",
              "Rp0b xbank_plate_p0__far xbank_plate_p0__t1 3"]
    share = near / (near + far)
    figures = loop_of(lines, 0, 10.0)
    assert figures["plate_p"] == pytest.approx(share ** 2 * 1 + (1 - share) ** 2 * 3)


def test_unwired_mim_fails():
    lines = bank(extra=[f"Xc9 tank_p xbank_plate_p2__island {MIM} l=3 w=3"])
    with pytest.raises(tank_resistance.NetlistError, match="island"):
        loop_of(lines, 2, 10.0)


def test_missing_bit_fails():
    with pytest.raises(tank_resistance.NetlistError, match="bit 3"):
        tank_resistance.bank_parts(bank(bits=range(3)))


def test_switch_on_another_bits_plate_fails():
    lines = bank(extra=[f"Xs9 xbank_plate_n1__t1 xbank_f0_on xbank_plate_p0__t1 vss {NFET} w=2 l=0.15"])
    with pytest.raises(tank_resistance.NetlistError, match="Xs9"):
        tank_resistance.bank_parts(lines)


def test_plate_mim_on_the_wrong_tank_fails():
    lines = [line.replace("Xc1n tank_n", "Xc1n tank_p") for line in bank()]
    with pytest.raises(tank_resistance.NetlistError, match="Xc1n"):
        tank_resistance.bank_parts(lines)


def test_loss_of_a_series_resistance():
    assert tank_resistance.loss_conductance(10.0, 1e-3) == pytest.approx(1e-5 / (1 + 1e-4))
    assert tank_resistance.loss_conductance(0.0, 1e-3) == 0.0


@pytest.mark.parametrize("code, bits", [(5, [0, 2]), (10, [1, 3]), (0, []), (15, [0, 1, 2, 3])])
def test_bits_on_at_a_code(code, bits):
    assert tank_resistance.bits_on(code) == bits


def test_code_outside_the_bank_fails():
    with pytest.raises(tank_resistance.FitError):
        tank_resistance.bits_on(16)


@pytest.mark.parametrize("code, expected_us", [(5, 1.0 + 4.0), (10, 2.0 + 8.0)])
def test_sums_take_the_bits_on_at_the_code(code, expected_us):
    # loops of 10, 20, 40 and 80 ohm with susceptances that give about 1, 2, 4 and 8 uS
    lines = bank()
    resistors, _, _ = tank_resistance.read(lines)
    parts = tank_resistance.bank_parts(lines)
    rons = {bit: 10.0 * 2 ** bit - 3.0 for bit in range(4)}
    susceptances = {bit: (1e-6 * 2 ** bit / (10.0 * 2 ** bit)) ** 0.5 for bit in range(4)}
    figures = dict(tank_resistance.bank_figures(parts, resistors, rons, susceptances, code, 1e-3))
    print("sums:", {name: value for name, value in figures.items() if not name[-1].isdigit()})
    assert figures["g_bank_on_us"] == pytest.approx(expected_us, rel=1e-3)
    assert figures["g_bank_all_us"] == pytest.approx(15.0, rel=1e-3)
    assert figures["bank_loss_pct"] == pytest.approx(expected_us / 1000 * 100, rel=1e-3)
    assert figures["r_loop3_ohm"] == pytest.approx(80.0)


def test_tank_capacitance_and_steps():
    c900 = tank_resistance.tank_capacitance(900e6)
    assert c900 == pytest.approx(1.9544e-12, rel=1e-3)
    peaks = {1: 930e6, 2: 920e6, 3: 910e6, 4: 899e6}
    figures = dict(tank_resistance.range_figures(peaks, 3, 10.0, (2e-15, 0.0)))
    assert figures["step_down_mhz"] == pytest.approx(10.0)
    assert figures["step_up_mhz"] == pytest.approx(11.0)
    assert figures["step_up_ff"] > figures["step_down_ff"] > 0
    absorbed = c900 - tank_resistance.tank_capacitance(920e6)
    assert figures["absorb_ff"] == pytest.approx(absorbed * 1e15)
    # each fixed MIM of 200 fF gives up half of what the bank cannot absorb
    side = ((200e-15 - (300e-15 - absorbed) / 2) / 2e-15) ** 0.5
    assert figures["fixed_size_300ff_um"] == pytest.approx(side)


def test_mim_side_inverts_the_capacitance():
    assert tank_resistance.mim_side(2e-15 * 49 + 0.1e-15 * 7, 2e-15, 0.1e-15) == pytest.approx(7.0)
    with pytest.raises(tank_resistance.FitError):
        tank_resistance.mim_side(-1e-15, 2e-15, 0.1e-15)


def test_printed_values_must_all_be_there():
    text = "ron0 = 1.2e+02\nb_pair0 = 3.1e-04\n"
    assert tank_resistance.read_printed(text, ["ron0"]) == {"ron0": 120.0}
    with pytest.raises(tank_resistance.FitError, match="b_pair1"):
        tank_resistance.read_printed(text, ["b_pair1"])
    with pytest.raises(tank_resistance.FitError, match="not a number"):
        tank_resistance.read_printed("ron0 = garbled\n", ["ron0"])
    with pytest.raises(tank_resistance.FitError):
        tank_resistance.read_printed("ron0 = nan\n", ["ron0"])


# input pair's drains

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
