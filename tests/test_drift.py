# Tests of the drift bench

import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# load the bench as a module and keep the test run's own import path
saved_path = list(sys.path)
spec = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)
sys.path[:] = saved_path

from model.deck import run_ngspice  # noqa: E402

HEADER = """* ss_hot
.include /kit/parameters_fet_ss.spice
.option seed=1 wnflag=1
.temp 85
.param vdd=1.62
"""

HELD = {"gain_db": 15.0, "bw_signed_mhz": 31.0, "flatness_db": 2.0, "centre_mhz": 903.0,
        "centre_error_mhz": 3.0, "q_unstable": 50.0, "q_margin_codes": 10.0}


def point(**changes):
    figures = dict(HELD)
    figures.update(changes)
    return figures


# header

def test_retarget_replaces_temperature_and_supply_once():
    text = drift.retarget(HEADER, 7.0, 1.71)
    print("retargeted header:", text.splitlines()[-2:])
    assert ".temp 7\n" in text and ".param vdd=1.71\n" in text
    assert ".temp 85" not in text and "vdd=1.62" not in text
    assert text.endswith("\n") and text.count("\n") == HEADER.count("\n")
    assert drift.retarget(HEADER.rstrip("\n"), 27.0, 1.8).endswith(".param vdd=1.8\n")


def test_retarget_fails_without_exactly_one_line_of_each():
    with pytest.raises(drift.DriftError):
        drift.retarget(HEADER.replace(".temp 85\n", ""), 27.0, 1.8)
    with pytest.raises(drift.DriftError):
        drift.retarget(HEADER + ".temp 27\n", 27.0, 1.8)
    with pytest.raises(drift.DriftError):
        drift.retarget(HEADER.replace(".param vdd=1.62\n", ""), 27.0, 1.8)


# figures read from a log

def test_read_figures_takes_signed_values():
    log = "bw_signed_mhz = -9.700000e+00\ngain_db = 1.523000e+01\n"
    values = drift.read_figures(log, ("bw_signed_mhz", "gain_db"))
    print("read:", values)
    assert values == {"bw_signed_mhz": -9.7, "gain_db": 15.23}


@pytest.mark.parametrize("log", ["gain_db = 1.5e+01\n", "bw_signed_mhz = abc\ngain_db = 15\n",
                                 "bw_signed_mhz = nan\ngain_db = 15\n", "bw_signed_mhz = inf\ngain_db = 15\n",
                                 "bw_signed_mhz =\ngain_db = 15\n", ""])
def test_read_figures_fails_on_missing_or_garbled_values(log):
    with pytest.raises(drift.DriftError):
        drift.read_figures(log, ("bw_signed_mhz", "gain_db"))


# worst over the window

@pytest.mark.parametrize("values, worst", [([30.0, 42.0], 42.0), ([42.0, 30.0], 42.0),
                                           ([30.0, -5.0, 42.0], -5.0), ([42.0, -5.0, 30.0], -5.0),
                                           ([-2.0, -9.0], -9.0), ([-9.0, -2.0], -9.0)])
def test_worst_bandwidth_lets_a_growing_point_fail_a_max_row(values, worst):
    print("bandwidths", values, "worst", drift.worst_bandwidth(values))
    assert drift.worst_bandwidth(values) == worst
    assert drift.worst_bandwidth(iter(values)) == worst


def test_worst_bandwidth_of_nothing_fails():
    with pytest.raises(drift.DriftError):
        drift.worst_bandwidth([])


def test_window_worst_takes_each_figure_in_its_own_direction_in_either_order():
    cold = point(gain_db=19.4, bw_signed_mhz=19.8, flatness_db=4.1, centre_error_mhz=8.5, q_margin_codes=9.0)
    hot = point(gain_db=12.8, bw_signed_mhz=44.9, flatness_db=1.7, centre_error_mhz=6.5, q_margin_codes=22.0)
    expected = {"window_bw_mhz": 44.9, "window_flatness_db": 4.1, "window_gain_db": 12.8,
                "window_centre_error_mhz": 8.5, "window_q_margin_codes": 9.0}
    for points in ({"cold": cold, "hot": hot}, {"hot": hot, "cold": cold}):
        worst = drift.window_worst(points)
        print("window worst:", worst)
        assert worst == expected
    growing = drift.window_worst({"cold": point(bw_signed_mhz=-9.7, q_margin_codes=-2.0), "hot": hot})
    assert growing["window_bw_mhz"] == -9.7 and growing["window_q_margin_codes"] == -2.0


def test_window_worst_fails_on_a_missing_or_garbled_point():
    incomplete = point()
    del incomplete["q_margin_codes"]
    with pytest.raises(drift.DriftError):
        drift.window_worst({"cold": point(), "hot": incomplete})
    with pytest.raises(drift.DriftError):
        drift.window_worst({"cold": point(), "hot": point(gain_db=math.nan)})
    with pytest.raises(drift.DriftError):
        drift.window_worst({})


def test_point_figures_name_each_figure_by_its_point():
    names = dict(drift.point_figures("cold", point(bw_signed_mhz=-9.7)))
    assert names["bw_cold_mhz"] == -9.7 and names["q_margin_cold_codes"] == 10.0
    assert set(names) == {"bw_cold_mhz", "flatness_cold_db", "gain_cold_db", "centre_cold_mhz",
                          "centre_error_cold_mhz", "q_unstable_cold", "q_margin_cold_codes"}


# window and its budget

def test_window_holds_the_four_corners_and_the_edge_middles():
    places = {(temp, vdd) for _, temp, vdd in drift.WINDOW}
    corners = {(temp, vdd) for temp in (7.0, 47.0) for vdd in (1.71, 1.89)}
    print("held points:", sorted(places))
    assert corners <= places
    assert {(7.0, 1.8), (47.0, 1.8), (27.0, 1.71), (27.0, 1.89)} <= places
    assert len({name for name, _, _ in drift.WINDOW}) == len(drift.WINDOW)


def test_budget_of_a_known_band():
    budget = drift.window_budget(31.5, 2.8, 32.0, [31.1, 34.2, 33.0], spread_rise=0.5, spread_fall=0.1)
    print("budget:", budget)
    assert budget["budget_rise_mhz"] == pytest.approx(2.2)
    assert budget["budget_fall_mhz"] == pytest.approx(0.9)
    assert budget["budget_spread_mhz"] == pytest.approx(0.6)
    assert budget["budget_sum_mhz"] == pytest.approx(2.8 + 2.2 + 0.9 + 0.6)
    assert budget["budget_band_mhz"] == pytest.approx(7.7)
    # target 31.5 plus half a step, the rise and the sample's extra rise reach 35.6 of 36
    assert budget["budget_room_high_mhz"] == pytest.approx(36.0 - (31.5 + 1.4 + 2.2 + 0.5))
    assert budget["budget_room_low_mhz"] == pytest.approx((31.5 - 1.4 - 0.9 - 0.1) - 28.3)


def test_budget_takes_the_extremes_in_either_order():
    forward = drift.window_budget(31.5, 2.8, 32.0, [31.1, 34.2, 33.0])
    backward = drift.window_budget(31.5, 2.8, 32.0, [34.2, 33.0, 31.1])
    assert forward == backward
    assert forward["budget_rise_mhz"] > forward["budget_fall_mhz"]


def test_budget_counts_no_negative_rise_or_fall():
    # every held point wider than the trim: the fall is negative and adds nothing
    budget = drift.window_budget(31.5, 2.8, 32.0, [32.4, 33.9], spread_rise=0.3, spread_fall=0.1)
    assert budget["budget_fall_mhz"] == pytest.approx(-0.4)
    assert budget["budget_sum_mhz"] == pytest.approx(2.8 + 1.9 + 0.4)


@pytest.mark.parametrize("step, held", [(0.0, [31.0, 33.0]), (float("nan"), [31.0, 33.0]), (2.8, []),
                                        (2.8, [31.0, -4.0])])
def test_budget_fails_without_a_step_a_point_or_with_a_growing_point(step, held):
    with pytest.raises(drift.DriftError):
        drift.window_budget(31.5, step, 32.0, held)


# held deck on a tank of known bandwidth

CENTRE = 900e6
C_TANK = 1e-12
L_TANK = 1 / ((2 * math.pi * CENTRE) ** 2 * C_TANK)
GM = 1e-3
LOSS_MHZ = 121.0
UNIT_MHZ = 2.5
VDD = 1.8


def tank_deck(q_code):
    """A parallel RLC whose conductance falls by one unit a Q code, driven by a transconductance."""
    g_loss = 2 * math.pi * C_TANK * LOSS_MHZ * 1e6
    g_unit = 2 * math.pi * C_TANK * UNIT_MHZ * 1e6
    code = " + ".join(f"{2 ** bit}*v(q{bit})" for bit in range(6))
    return ("* known tank\n"
            + f".param vdd={VDD}\n.csparam vddc = {{vdd}}\n"
            + ".subckt tank in_p in_n out_p out_n q0 q1 q2 q3 q4 q5\n"
            + "gin tank_n tank_p in_p in_n {:.6e}\n".format(GM)
            + f"ltank tank_p tank_n {L_TANK:.9e}\n"
            + f"ctank tank_p tank_n {C_TANK:.9e}\n"
            + f"bloss tank_p tank_n i = v(tank_p, tank_n) * ({g_loss:.9e} - {g_unit:.9e} * ({code}) / {VDD})\n"
            + "rground tank_n 0 1g\n"
            + "eout_p out_p 0 tank_p 0 1\neout_n out_n 0 tank_n 0 1\n"
            + ".ends tank\n"
            + "vin in_p 0 dc 0 ac 1\nvref in_n 0 0\n"
            + "".join(f"vq{bit} q{bit} 0 0\n" for bit in range(6))
            + "".join(f"vf{bit} f{bit} 0 0\n" for bit in range(4))
            + "xdut in_p in_n out_p out_n q0 q1 q2 q3 q4 q5 tank\n"
            + drift.held_control(q_code, 0, VDD) + ".end\n")


def expected_gain_db(q_code, frequency):
    conductance = 2 * math.pi * C_TANK * (LOSS_MHZ - UNIT_MHZ * q_code) * 1e6
    omega = 2 * np.pi * frequency
    return 20 * np.log10(GM / np.abs(conductance + 1j * (omega * C_TANK - 1 / (omega * L_TANK))))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("q_code, bandwidth_mhz, margin", [(40, 21.0, 9), (52, -9.0, -3)])
def test_held_deck_signs_the_bandwidth_of_a_known_tank(tmp_path, q_code, bandwidth_mhz, margin):
    text = run_ngspice(tank_deck(q_code), tmp_path, f"tank_q{q_code}", may_fail=drift.EDGE_MEASURES)
    figures = drift.read_figures(text, drift.HELD_FIGURES)
    print(f"tank at code {q_code}:", figures)
    flatness = max(abs(expected_gain_db(q_code, f) - expected_gain_db(q_code, CENTRE)) for f in (890e6, 910e6))
    assert figures["bw_signed_mhz"] == pytest.approx(bandwidth_mhz, abs=0.1)
    assert figures["gain_db"] == pytest.approx(expected_gain_db(q_code, CENTRE), abs=0.05)
    assert figures["flatness_db"] == pytest.approx(flatness, abs=0.05)
    assert figures["centre_error_mhz"] <= 0.5
    # the first growing code is 49, where the net conductance turns negative
    assert figures["q_unstable"] == 49
    assert figures["q_margin_codes"] == margin


# datasheet sweep

def test_failed_rows_names_each_missed_row():
    assert drift.failed_rows(point()) == []
    assert drift.failed_rows(point(bw_signed_mhz=36.5)) == ["bw_signed_mhz"]
    assert drift.failed_rows(point(bw_signed_mhz=-4.0, q_margin_codes=0.0)) == ["bw_signed_mhz", "q_margin_codes"]
    assert drift.failed_rows(point(gain_db=9.9, flatness_db=3.2, centre_error_mhz=8.5)) == [
        "flatness_db", "gain_db", "centre_error_mhz"]


def test_failed_rows_fails_on_a_missing_figure():
    figures = point()
    del figures["gain_db"]
    with pytest.raises(drift.DriftError):
        drift.failed_rows(figures)


@pytest.mark.parametrize("cold_miss, hot_miss, expected", [
    (-10, 60, (-5, 55, ["flatness_db"], ["bw_signed_mhz"])),
    (10, 35, (15, 30, ["flatness_db"], ["bw_signed_mhz"])),
])
def test_held_range_stops_at_the_first_miss_either_side(cold_miss, hot_miss, expected):
    points = {}
    for value in range(-40, 86, 5):
        changes = {}
        if value <= cold_miss:
            changes["flatness_db"] = 3.5
        if value >= hot_miss:
            changes["bw_signed_mhz"] = 38.0
        points[value] = point(**changes)
    assert drift.held_range(points, 25) == expected


def test_held_range_reports_the_end_of_the_sweep():
    points = {value: point() for value in (1.62, 1.71, 1.8, 1.89, 1.98)}
    assert drift.held_range(points, 1.8) == (1.62, 1.98, [], [])


def test_held_range_fails_where_the_trim_point_misses_or_is_absent():
    points = {value: point() for value in (1.71, 1.8, 1.89)}
    with pytest.raises(drift.DriftError):
        drift.held_range(points, 1.74)
    points[1.8] = point(gain_db=8.0)
    with pytest.raises(drift.DriftError):
        drift.held_range(points, 1.8)


def test_sweep_holds_the_trim_point():
    assert int(drift.TRIM_TEMP) in drift.SWEEP_TEMPS
    assert drift.TRIM_VDD in drift.SWEEP_SUPPLIES


def test_tag_keeps_figure_names_plain():
    assert drift.tag(-40) == "m40"
    assert drift.tag(1.62) == "1p62"
    assert drift.tag(85) == "85"
