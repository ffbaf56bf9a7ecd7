"""Tests of the finger merge bench's comparison"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fingers  # noqa: E402
from model.fit import FitError  # noqa: E402

GROUPS = {"X0": ["X0", "X1"], "X5": ["X5", "X6", "X7"]}


@pytest.mark.parametrize("first, second, worst_name", [(1.01e-3, 2.0e-3, "X0"), (1.0e-3, 2.04e-3, "X5")])
def test_worst_device_is_found_in_either_order(first, second, worst_name):
    merged = {"x0": first, "x5": second}
    unmerged = {"x0": 0.5e-3, "x1": 0.5e-3, "x5": 1e-3, "x6": 0.5e-3, "x7": 0.5e-3}
    worst, name, compared = fingers.compare(merged, unmerged, GROUPS)
    assert name == worst_name
    assert compared == 2
    assert worst == pytest.approx(1.0 if worst_name == "X0" else 2.0)


def test_devices_without_current_are_left_out():
    merged = {"x0": 2e-9, "x5": 2e-3}
    unmerged = {"x0": 1e-9, "x1": 0.0, "x5": 1e-3, "x6": 0.5e-3, "x7": 0.5e-3}
    worst, name, compared = fingers.compare(merged, unmerged, GROUPS)
    assert (worst, name, compared) == (0.0, "X5", 1)


def test_no_current_at_all_fails():
    with pytest.raises(FitError):
        fingers.compare({"x0": 0.0, "x5": 0.0}, dict.fromkeys(("x0", "x1", "x5", "x6", "x7"), 0.0), GROUPS)


def test_missing_printed_current_fails():
    text = "@m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt[id] = 1e-3\ni(vdd) = -2e-2\n"
    with pytest.raises(FitError, match="x5"):
        fingers.currents(text, {"x0": "", "x5": ""}, "merged")


def test_missing_supply_current_fails():
    text = "@m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt[id] = 1e-3\n"
    with pytest.raises(FitError, match="supply"):
        fingers.currents(text, {"x0": ""}, "merged")
