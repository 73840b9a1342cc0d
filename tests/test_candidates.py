"""Candidate codes from the knee line"""

from pathlib import Path

import pytest

from inura.ngspice import Deck, NgspiceError, run_deck

PROJECT = Path(__file__).resolve().parents[1]
CONTROL = PROJECT / "benches" / "candidates.control"

# Constants plot as benches/tracking.sp leaves it, then the rule
DECK = """Candidate codes from the knee line, {name}
r1 a 0 1
v1 a 0 1
.control
setplot const
compose detector values {detector}
compose codes values {codes}
{constants}
source {control}
quit
.endc
.end
"""
EXPECT = ("knee_line_target", "candidates_raised", "candidates_qualified", "candidate_first", "candidate_second")

# Node A at no input of a tt die, by code, falling 21 mV a code
DETECTOR = (1.0950, 1.0730, 1.0520, 1.0310, 1.0110, 0.9910, 0.9710, 0.9520)

# VGB at no input of the same die, by code, all above its V_low of 0.5369 V
CODES = (0.5379, 0.5406, 0.5435, 0.5465, 0.5497, 0.5530, 0.5564, 0.5600)

# The same die with its floor 7 mV lower, so codes 0 to 2 lie below V_low
LOW_FLOOR = tuple(value - 0.007 for value in CODES)

# Node A that rises from code 2 to 3 and from code 4 to 5
UNEVEN = (1.095, 1.073, 1.040, 1.052, 1.011, 1.030, 0.971, 0.952)


def constants(offset="0.7", slope="1.8", amplitude="0.184", lower="0.5369", leave_out=""):
    """The let lines of the four scalars, less the one named LEAVE_OUT"""
    values = {"knee_line_offset": offset, "knee_line_slope": slope, "low_amplitude": amplitude, "lower": lower}
    return "\n".join(f"let {name} = {value}" for name, value in values.items() if name != leave_out)


def candidates(tmp_path, name, lines, detector=DETECTOR, codes=CODES) -> dict[str, float]:
    """Run the rule on one set of readings and constants"""
    text = DECK.format(
        name=name,
        detector=" ".join(f"{value:g}" for value in detector),
        codes=" ".join(f"{value:g}" for value in codes),
        constants=lines,
        control=CONTROL,
    )
    values = run_deck(Deck(f"candidates_{name}", text, EXPECT), root=tmp_path)
    found = (values["candidate_first"], values["candidate_second"], values["candidates_qualified"])
    print(f"{name}: target {values['knee_line_target']:.6g} V, candidates {found[0]:g} and {found[1]:g}, qualified {found[2]:g}")
    return values


def chosen(values: dict[str, float]) -> tuple[float, float, float]:
    """The two candidates and the qualified flag"""
    return values["candidate_first"], values["candidate_second"], values["candidates_qualified"]


def test_target_between_codes_3_and_4(tmp_path):
    values = candidates(tmp_path, "between", constants(offset="0.69"))
    # 0.69 V + 1.8 x 0.184 V = 1.0212 V lies between code 3 (1.0310 V) and code 4 (1.0110 V)
    assert values["knee_line_target"] == pytest.approx(1.0212, abs=1e-9)
    assert chosen(values) == (3, 4, 1)
    assert values["candidates_raised"] == 0


def test_low_floor_raises_the_pair(tmp_path):
    # The knee line gives codes 1 and 2, whose VGB at no input lies below V_low, so 2 and 3 run
    values = candidates(tmp_path, "low_floor", constants(offset="0.732"), codes=LOW_FLOOR)
    assert (chosen(values), values["candidates_raised"]) == ((2, 3, 1), 1)


def test_floor_just_at_v_low_keeps_the_pair(tmp_path):
    # Code 2 sits exactly on V_low, which holds, and 1 mV below it, which raises the pair
    values = candidates(tmp_path, "at_v_low", constants(offset="0.732", lower="codes[2]"), codes=LOW_FLOOR)
    assert (chosen(values), values["candidates_raised"]) == ((1, 2, 1), 0)
    values = candidates(tmp_path, "below_v_low", constants(offset="0.732", lower="codes[2] + 0.001"), codes=LOW_FLOOR)
    assert (chosen(values), values["candidates_raised"]) == ((2, 3, 1), 1)


def test_low_floor_stops_at_code_7(tmp_path):
    # Every code lies below V_low, so the single code 7 stays, and a pair stops at 6 and 7
    values = candidates(tmp_path, "all_low_single", constants(offset="0.6", lower="0.6"))
    assert (chosen(values), values["candidates_raised"]) == ((7, -1, 0), 0)
    values = candidates(tmp_path, "all_low_pair", constants(offset="0.69", lower="0.6"))
    assert (chosen(values), values["candidates_raised"]) == ((6, 7, 1), 3)


def test_low_floor_raises_code_0_alone(tmp_path):
    values = candidates(tmp_path, "low_single", constants(offset="0.77"), codes=LOW_FLOOR)
    assert (chosen(values), values["candidates_raised"]) == ((3, -1, 0), 3)


def test_target_above_node_a_of_code_0(tmp_path):
    values = candidates(tmp_path, "above", constants(offset="0.77"))
    assert chosen(values) == (0, -1, 0)


def test_target_below_node_a_of_code_7(tmp_path):
    values = candidates(tmp_path, "below", constants(offset="0.6"))
    assert chosen(values) == (7, -1, 0)


def test_target_equal_to_a_reading(tmp_path):
    # Form the target from the reading of code 4, so that it equals it exactly
    values = candidates(tmp_path, "equal", constants(offset="detector[4]", slope="0"))
    assert values["knee_line_target"] == pytest.approx(DETECTOR[4], abs=1e-12)
    assert chosen(values) == (4, 5, 1)


def test_uneven_readings_take_the_first_crossing(tmp_path):
    # A target of 1.045 V falls from code 1 to 2 and again from code 3 to 4
    values = candidates(tmp_path, "uneven", constants(offset="1.045", slope="0"), UNEVEN)
    assert chosen(values) == (1, 2, 1)


@pytest.mark.parametrize("name", ["knee_line_offset", "knee_line_slope", "low_amplitude", "lower"])
def test_missing_constant_fails(tmp_path, name):
    with pytest.raises(NgspiceError) as caught:
        candidates(tmp_path, f"without_{name}", constants(leave_out=name))
    print(caught.value)
    assert caught.value.reason == "error in the output"


def test_missing_reading_fails(tmp_path):
    with pytest.raises(NgspiceError) as caught:
        candidates(tmp_path, "short", constants(), DETECTOR[:7])
    print(caught.value)
    assert "detector and codes must hold 8 values each" in caught.value.line
    with pytest.raises(NgspiceError):
        candidates(tmp_path, "short_codes", constants(), codes=CODES[:7])
