"""KLU against the default solver"""

import pytest

from inura import solvers
from inura.simulation import Settings
from inura.solvers import SolverError


def test_settings_differ_only_in_solver():
    both = solvers.solver_settings(Settings("reltol=3e-5 klu", ("set tran_step = 1e-11",)))
    assert both["default"].options == "reltol=3e-5"
    assert both["klu"].options == "reltol=3e-5 klu"
    assert both["klu"].init == both["default"].init


def test_deviations_take_worst_in_both_orders():
    default = {"vgb_1": 0.700, "vgb_2": 0.750, "drain_current_1": -0.020, "a_1": 0.3}
    first = {"vgb_1": 0.70002, "vgb_2": 0.75005, "drain_current_1": -0.02001, "a_1": 0.4}
    second = {"vgb_1": 0.70005, "vgb_2": 0.75002, "drain_current_1": -0.02001, "a_1": 0.4}
    for klu in (first, second):
        found = solvers.deviations(default, klu)
        print(found)
        assert found["vgb_mv"] == pytest.approx(0.05)
        assert found["drain_current_percent"] == pytest.approx(0.05)


@pytest.mark.parametrize(
    "klu, agrees",
    [
        ({"vgb_1": 0.7000999, "drain_current_1": -0.0200199}, True),
        ({"vgb_1": 0.7001001, "drain_current_1": -0.02}, False),
        ({"vgb_1": 0.7, "drain_current_1": -0.0200201}, False),
    ],
)
def test_limits_just_inside_and_past(klu, agrees):
    found = solvers.deviations({"vgb_1": 0.7, "drain_current_1": -0.02}, klu)
    print(found)
    assert solvers.agrees(found) is agrees


@pytest.mark.parametrize(
    "default, klu, message",
    [
        ({"vgb_1": 0.7}, {"vgb_1": 0.7, "vgb_2": 0.7}, "different names"),
        ({"a_1": 0.3}, {"a_1": 0.3}, "neither run printed"),
        ({"drain_current_1": 0.0}, {"drain_current_1": 0.0}, "is zero"),
        ({"vgb_1": 0.7}, {"vgb_1": float("nan")}, "not finite"),
    ],
)
def test_garbled_comparison_raises(default, klu, message):
    with pytest.raises(SolverError, match=message):
        solvers.deviations(default, klu)
