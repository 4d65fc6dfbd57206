import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import budget_table  # noqa: E402


def test_static_error_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("beta = 0.5\nopen_loop_gain_db = 60\n")
    # 0.4 V/(1 + 0.5 * 1000) = 798.4 uV
    assert budget_table.figures(str(log))["static_uv"] == pytest.approx(798.4, abs=0.1)


def test_transistor_and_model_in_their_order(tmp_path):
    values = {"transistor_short_rise_mv": 2.5, "model_short_rise_mv": -3.7}
    names = ("transistor_short_rise_mv", "model_short_rise_mv")
    assert budget_table.cell(values, names, "x") == "2.5 / -3.7"
    assert budget_table.cell(values, names[::-1], "x") == "-3.7 / 2.5"


def test_missing_and_garbled_outputs_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("beta = 0.9x\n")
    with pytest.raises(budget_table.BudgetError):
        budget_table.figures(str(log))
    with pytest.raises(budget_table.BudgetError):
        budget_table.figures(str(tmp_path / "absent.log"))
    with pytest.raises(budget_table.BudgetError):
        budget_table.cell({"beta": 0.9}, ("cs_pf",), "x")
    with pytest.raises(budget_table.BudgetError):
        budget_table.table(str(tmp_path), "a run")
