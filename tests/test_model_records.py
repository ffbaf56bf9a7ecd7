# Tests of the model records' measurements

import math

import pytest

from model import records
from model.fit import FitError


def test_iip3_of_a_cubic():
    # y = x - x^3 / 3 with two tones of amplitude a gives products of a^3 / 4,
    # so the intercept amplitude is 2 whatever a is
    for amplitude in (0.01, 0.02):
        power = 10 * math.log10(amplitude ** 2 / 2 / 1e-3)
        intercept = records.iip3_dbm(power, amplitude, amplitude ** 3 / 4, 1.0)
        assert intercept == pytest.approx(10 * math.log10(4 / 2 / 1e-3), abs=1e-9)


def test_iip3_refers_the_product_by_its_own_gain():
    flat = records.iip3_dbm(-40.0, 0.01, 1e-5, 1.0)
    # a product that the filter lifts by 6 dB is 6 dB smaller at the pins
    assert records.iip3_dbm(-40.0, 0.01, 2e-5, 2.0) == pytest.approx(flat)
    assert records.iip3_dbm(-40.0, 0.01, 2e-5, 1.0) == pytest.approx(flat - 10 * math.log10(2))


def test_iip3_fails_without_a_product():
    with pytest.raises(FitError):
        records.iip3_dbm(-40.0, 0.01, 0.0, 1.0)


def test_worst_takes_the_lower_side_in_either_order():
    assert records.worst([-18.0, -20.5]) == -20.5
    assert records.worst([-20.5, -18.0]) == -20.5
    with pytest.raises(FitError):
        records.worst([])


def test_im3_slope():
    assert records.im3_slope([-45.0, -40.0], [-100.0, -85.0]) == pytest.approx(3.0)
    assert records.im3_slope([-40.0, -45.0], [-85.0, -100.0]) == pytest.approx(3.0)
    with pytest.raises(FitError):
        records.im3_slope([-40.0, -40.0], [-85.0, -100.0])
    with pytest.raises(FitError):
        records.im3_slope([-40.0], [-85.0])
