"""V_low search of the deck against inura.equations"""

import math
from pathlib import Path

import pytest

from inura import equations
from inura.ngspice import Deck, NgspiceError, run_deck

PROJECT = Path(__file__).resolve().parents[1]
CONTROL = PROJECT / "benches" / "lower_limit.control"

# Constants plot as benches/bias_limits.control leaves it, then the search
DECK = """V_low search, {name}
r1 a 0 1
v1 a 0 1
.control
setplot const
compose biases values {biases}
compose gains values {gains}
{upper}
source {control}
quit
.endc
.end
"""
EXPECT = ("deck_v_low", "deck_gain_db")

# The bench's 61 biases from 0.3 to 0.9 V
BIASES = [round(0.3 + 0.01 * index, 2) for index in range(61)]
UPPER = 0.7745


def smooth(bias: float) -> float:
    """A gain that rises by 6 dB over 0.4 to 0.6 V, as a driver's does"""
    return 3.0 + 6.0 / (1 + math.exp(-(bias - 0.5) / 0.04))


def step(bias: float) -> float:
    """A gain that falls 3 dB between V_high and the table point below it"""
    return 7.0 if bias > 0.77 else 4.0


def twice(bias: float) -> float:
    """A gain that falls below the edge at 0.73 V, recovers from 0.70 to 0.60 V and falls again below it"""
    if bias > 0.73:
        return 8.0
    if 0.60 <= bias <= 0.70:
        return 9.0
    return 5.0


def search(tmp_path, name, gain, upper=f"let upper = {UPPER}", expect=EXPECT) -> dict[str, float]:
    """Run the deck's search on one gain table"""
    text = DECK.format(
        name=name,
        biases=" ".join(f"{bias:g}" for bias in BIASES),
        gains=" ".join(f"{gain(bias):.12g}" for bias in BIASES),
        upper=upper,
        control=CONTROL,
    )
    values = run_deck(Deck(f"lower_limit_{name}", text, expect), root=tmp_path)
    print(f"{name}: {values}")
    return values


@pytest.mark.parametrize("name, gain", [("smooth", smooth), ("step", step), ("twice", twice)])
def test_deck_agrees_with_the_tool(tmp_path, name, gain):
    values = search(tmp_path, name, gain)
    gains = [gain(bias) for bias in BIASES]
    lower = equations.lower_limit(BIASES, gains, UPPER)
    print(f"{name}: tool V_low {lower:.6f} V, deck {values['deck_v_low']:.6f} V")
    assert values["deck_v_low"] == pytest.approx(lower, abs=1e-6)
    assert values["deck_gain_db"] == pytest.approx(equations.gain_at(BIASES, gains, UPPER), abs=1e-6)


def test_step_between_v_high_and_the_table_by_hand(tmp_path):
    # The gain reads 5.35 dB at V_high by interpolation, so the edge is 4.35 dB,
    # crossed 0.35/1.35 of the way from 0.77 V to 0.7745 V
    values = search(tmp_path, "step_by_hand", step)
    assert values["deck_gain_db"] == pytest.approx(5.35, abs=1e-6)
    assert values["deck_v_low"] == pytest.approx(0.77 + 0.0045 * 0.35 / 1.35, abs=1e-6)


def test_first_crossing_from_v_high(tmp_path):
    # The edge is 7 dB, crossed first 2/3 of the way from 0.73 to 0.74 V, not again at 0.595 V
    values = search(tmp_path, "twice_by_hand", twice)
    assert values["deck_v_low"] == pytest.approx(0.73 + 0.01 * 2 / 3, abs=1e-6)


def test_gain_that_never_falls_prints_no_v_low(tmp_path):
    with pytest.raises(NgspiceError):
        search(tmp_path, "flat", lambda bias: 6.0)
    with pytest.raises(ValueError):
        equations.lower_limit(BIASES, [6.0] * len(BIASES), UPPER)


def test_missing_v_high_fails(tmp_path):
    with pytest.raises(NgspiceError):
        search(tmp_path, "no_upper", smooth, upper="")
