"""Probe codes and the staircase codes predicted under carrier"""

from pathlib import Path

import pytest

from inura.ngspice import Deck, NgspiceError, run_deck

PROJECT = Path(__file__).resolve().parents[1]
PROBE_CODES = PROJECT / "benches" / "probe_codes.control"
PREDICTION = PROJECT / "benches" / "prediction.control"

# Constants plot as benches/tracking.sp leaves it, then a rule
DECK = """{title}
r1 a 0 1
v1 a 0 1
.control
setplot const
{vectors}
{constants}
source {control}
quit
.endc
.end
"""

# Node A at no input of a tt die, by code, falling 21 mV a code
DETECTOR = (1.0950, 1.0730, 1.0520, 1.0310, 1.0110, 0.9910, 0.9710, 0.9520)

# Node A that rises from code 2 to 3 and from code 4 to 5
UNEVEN = (1.095, 1.073, 1.040, 1.052, 1.011, 1.030, 0.971, 0.952)

# Node A under carrier at a_low of the same die, by code
CARRIER = (0.8457, 0.8192, 0.7950, 0.7722, 0.7505, 0.7297, 0.7096, 0.6900)

# VGB at no input of the same die, by code, all above its V_low of 0.5369 V
CODES = (0.5379, 0.5406, 0.5435, 0.5465, 0.5497, 0.5530, 0.5564, 0.5600)

# The same die with its floor 7 mV lower, so codes 0 to 2 lie below V_low
LOW_FLOOR = tuple(value - 0.007 for value in CODES)


def run_rule(tmp_path, name, control, vectors, constants, expect) -> dict[str, float]:
    """Run one rule on readings and constants of its own"""
    # Wrap each value in parentheses, since ngspice reads "0 -1" as a subtraction
    lines = [f"compose {vector} values {' '.join(f'({value:.12g})' for value in values)}" for vector, values in vectors.items()]
    text = DECK.format(
        title=f"Rule {name}",
        vectors="\n".join(lines),
        constants="\n".join(f"let {key} = {value}" for key, value in constants.items()),
        control=control,
    )
    values = run_deck(Deck(name, text, expect), root=tmp_path)
    print(f"{name}: {values}")
    return values


# Probe codes from node A at no input

PROBE_EXPECT = ("knee_line_target", "probe_first", "probe_second")


def probe_codes(tmp_path, name, offset="0.7", slope="1.8", detector=DETECTOR, leave_out=""):
    constants = {"knee_line_offset": offset, "knee_line_slope": slope, "low_amplitude": "0.184"}
    constants = {key: value for key, value in constants.items() if key != leave_out}
    values = run_rule(tmp_path, f"probe_{name}", PROBE_CODES, {"detector": detector}, constants, PROBE_EXPECT)
    return values["probe_first"], values["probe_second"]


def test_probe_codes_bracket_the_knee_line(tmp_path):
    # 0.69 V + 1.8 x 0.184 V = 1.0212 V lies between code 3 (1.0310 V) and code 4 (1.0110 V)
    assert probe_codes(tmp_path, "between", offset="0.69") == (3, 4)


def test_probe_codes_at_the_ends(tmp_path):
    assert probe_codes(tmp_path, "above", offset="0.77") == (0, 1)
    assert probe_codes(tmp_path, "below", offset="0.6") == (6, 7)


def test_probe_codes_of_a_target_equal_to_a_reading(tmp_path):
    assert probe_codes(tmp_path, "equal", offset="detector[4]", slope="0") == (4, 5)


def test_probe_codes_take_the_first_crossing(tmp_path):
    # A target of 1.045 V falls from code 1 to 2 and again from code 3 to 4
    assert probe_codes(tmp_path, "uneven", offset="1.045", slope="0", detector=UNEVEN) == (1, 2)


@pytest.mark.parametrize("name", ["knee_line_offset", "knee_line_slope", "low_amplitude"])
def test_probe_codes_without_a_constant_fail(tmp_path, name):
    with pytest.raises(NgspiceError):
        probe_codes(tmp_path, f"without_{name}", leave_out=name)


def test_probe_codes_with_a_short_reading_fail(tmp_path):
    with pytest.raises(NgspiceError) as caught:
        probe_codes(tmp_path, "short", detector=DETECTOR[:7])
    assert "detector must hold 8 values" in caught.value.line


# Staircase codes from the probes

PREDICTION_EXPECT = (
    "prediction_settled", "carrier_target", "predicted_code", "candidates_raised", "staircase_count",
    "staircase_reason", "candidate_first", "candidate_second",
)


def predict(tmp_path, name, target, probes=(3, 4), carrier=CARRIER, drift=(0.0,) * 8, codes=CODES, lower="0.5369", leave_out=""):
    """The prediction with the carrier line's target at TARGET, and the staircase codes"""
    constants = {
        "probe_first": str(probes[0]), "probe_second": str(probes[1]), "carrier_line_offset": target,
        "carrier_line_slope": "0", "low_amplitude": "0.184", "lower": lower, "drift_limit": "0.5e-3",
    }
    constants = {key: value for key, value in constants.items() if key != leave_out}
    vectors = {"carrier": carrier, "carrier_drift": drift, "codes": codes}
    return run_rule(tmp_path, f"predict_{name}", PREDICTION, vectors, constants, PREDICTION_EXPECT)


def staircases(values):
    return values["staircase_count"], values["candidate_first"], values["candidate_second"]


def test_clear_prediction_runs_one_staircase(tmp_path):
    # 0.7700 V lies 2.2 of 21.7 mV past code 3, so the code is 3.101 and 3 runs alone
    values = predict(tmp_path, "clear", "0.77")
    assert values["predicted_code"] == pytest.approx(3 + 0.0022 / 0.0217, abs=1e-5)
    assert staircases(values) == (1, 3, -1) and values["staircase_reason"] == 1
    values = predict(tmp_path, "clear_above", "0.7527")
    assert staircases(values) == (1, 4, -1)


def test_prediction_near_the_midpoint_runs_two(tmp_path):
    # 0.7614 V lies 10.8 of 21.7 mV past code 3, code 3.498
    values = predict(tmp_path, "midpoint", "0.7614")
    assert staircases(values) == (2, 3, 4) and values["staircase_reason"] == 2


# Probe readings 100 mV apart, so the target sets the fraction exactly
EVEN = (0.9, 0.9, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4)


@pytest.mark.parametrize(
    "fraction, expected",
    [(0.2499, (1, 3, -1)), (0.2501, (2, 3, 4)), (0.7499, (2, 3, 4)), (0.7501, (1, 4, -1))],
)
def test_prediction_just_past_a_quarter_code(tmp_path, fraction, expected):
    values = predict(tmp_path, f"fraction_{round(fraction * 1e4)}", f"{0.8 - 0.1 * fraction:.6f}", carrier=EVEN)
    assert values["predicted_code"] == pytest.approx(3 + fraction, abs=1e-5)
    assert staircases(values) == expected


def test_prediction_beyond_the_probes(tmp_path):
    # Probes at codes 0 and 1, and the target 1.9 codes on, 0.4 codes before, or past code 7
    values = predict(tmp_path, "beyond", f"{CARRIER[0] - 1.9 * (CARRIER[0] - CARRIER[1]):.6f}", probes=(0, 1))
    assert staircases(values) == (1, 2, -1)
    values = predict(tmp_path, "before_code_0", f"{CARRIER[0] + 0.4 * (CARRIER[0] - CARRIER[1]):.6f}", probes=(0, 1))
    assert values["predicted_code"] == pytest.approx(-0.4, abs=1e-5)
    assert staircases(values) == (1, 0, -1)
    values = predict(tmp_path, "past_code_7", "0.6", probes=(6, 7))
    assert staircases(values) == (1, 7, -1)


@pytest.mark.parametrize("drift, settled", [(0.499e-3, 1), (-0.499e-3, 1), (0.501e-3, 0), (-0.501e-3, 0)])
def test_probe_hold_just_past_the_drift_limit(tmp_path, drift, settled):
    moving = [0.0] * 8
    moving[4] = drift
    values = predict(tmp_path, f"drift_{'up' if drift > 0 else 'down'}_{abs(round(drift * 1e6))}", "0.77", drift=moving)
    assert values["prediction_settled"] == settled
    assert staircases(values) == ((1, 3, -1) if settled else (0, -1, -1))
    assert values["staircase_reason"] == settled


def test_code_below_v_low_runs_with_the_code_above(tmp_path):
    # The prediction gives code 2, whose VGB at no input lies below V_low, so codes 2 and 3 run
    values = predict(tmp_path, "low_floor", "0.7960", probes=(1, 2), codes=LOW_FLOOR)
    assert staircases(values) == (2, 2, 3)
    assert (values["staircase_reason"], values["candidates_raised"]) == (3, 0)


def test_floor_just_at_v_low_keeps_one_code(tmp_path):
    # Code 2 sits exactly on V_low, which holds, and 1 mV below it, which adds code 3
    values = predict(tmp_path, "at_v_low", "0.7960", probes=(1, 2), codes=LOW_FLOOR, lower="codes[2]")
    assert (staircases(values), values["staircase_reason"]) == ((1, 2, -1), 1)
    values = predict(tmp_path, "below_v_low", "0.7960", probes=(1, 2), codes=LOW_FLOOR, lower="codes[2] + 0.001")
    assert (staircases(values), values["staircase_reason"]) == ((2, 2, 3), 3)


def test_pair_below_v_low_is_raised(tmp_path):
    # A midpoint pair of codes 1 and 2 with code 2 below V_low moves up to codes 2 and 3
    values = predict(tmp_path, "pair_low", f"{CARRIER[1] - 0.5 * (CARRIER[1] - CARRIER[2]):.6f}", probes=(1, 2), codes=LOW_FLOOR)
    assert staircases(values) == (2, 2, 3)
    assert (values["staircase_reason"], values["candidates_raised"]) == (2, 1)


def test_every_code_below_v_low_stops_at_code_7(tmp_path):
    values = predict(tmp_path, "all_low", "0.68", probes=(6, 7), lower="0.6")
    assert staircases(values) == (1, 7, -1)
    values = predict(tmp_path, "all_low_pair", "0.77", lower="0.6")
    assert staircases(values) == (2, 6, 7)
    assert values["candidates_raised"] == 3


def test_garbled_probe_readings_fail(tmp_path):
    rising = list(CARRIER)
    rising[4] = rising[3]
    with pytest.raises(NgspiceError) as caught:
        predict(tmp_path, "flat", "0.77", carrier=rising)
    assert "must fall" in caught.value.line
    with pytest.raises(NgspiceError) as caught:
        predict(tmp_path, "short", "0.77", carrier=CARRIER[:7])
    assert "8 values each" in caught.value.line
    with pytest.raises(NgspiceError) as caught:
        predict(tmp_path, "apart", "0.77", probes=(3, 5))
    assert "neighbouring" in caught.value.line


@pytest.mark.parametrize("name", ["carrier_line_offset", "low_amplitude", "lower", "drift_limit", "probe_first"])
def test_prediction_without_a_constant_fails(tmp_path, name):
    with pytest.raises(NgspiceError):
        predict(tmp_path, f"without_{name}", "0.77", leave_out=name)
