# Tests of the model's deck helpers

import pytest

from model.deck import PARAMETERS, log_errors, model_card
from model.fit import FitError

LOG = """Circuit: * BISQ model fit at tt
Error: measure  s_flo  when(WHEN) : out of interval
 meas ac s_flo when s_gain=1.3e+01 rise=1 failed!
Error: measure  a_g900  find(AT) : out of interval
doAnalyses: TRAN:  Timestep too small; time = 3.5e-08
"""


def test_log_errors_passes_only_the_expected_measures():
    errors = log_errors(LOG, ("s_flo", "s_fhi"))
    assert errors == ["Error: measure  a_g900  find(AT) : out of interval",
                      "doAnalyses: TRAN:  Timestep too small; time = 3.5e-08"]
    assert len(log_errors(LOG)) == 3
    assert log_errors("Note: Simulation executed from .control section\n") == []


def test_model_card_writes_every_parameter():
    parameters = {name: 1e-3 for name in PARAMETERS}
    parameters.update(q_code=36.0, f_code=8)
    card = model_card(parameters)
    assert card.startswith(".model bisq_va bisq")
    assert "q_code=36 " in card and "f_code=8 " in card
    assert "gm_in=1.000000000e-03" in card
    del parameters["v_sat"]
    with pytest.raises(FitError):
        model_card(parameters)
