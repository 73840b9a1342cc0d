"""Probe codes and the first code predicted under carrier"""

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


# First code from the probes

PREDICTION_EXPECT = (
    "prediction_settled", "carrier_target", "knee_code", "code_offset", "first_code_predicted", "first_code_forced",
    "candidate_first",
)


def predict(
    tmp_path, name, target, probes=(3, 4), carrier=CARRIER, drift=(0.0,) * 8, offsets=(0.0, 0.0, 0.0),
    weights=(0.0, 1.0, 0.0), forced="-1", leave_out="",
):
    """The prediction with the carrier line's target at TARGET, the corners' offsets and weights, and the first code"""
    constants = {
        "probe_first": str(probes[0]), "probe_second": str(probes[1]), "carrier_line_offset": target,
        "carrier_line_slope": "0", "low_amplitude": "0.184", "drift_limit": "0.5e-3", "first_code_forced": forced,
    }
    constants = {key: value for key, value in constants.items() if key != leave_out}
    vectors = {"carrier": carrier, "carrier_drift": drift, "sweep_code_offset": offsets, "sweep_weight": weights}
    return run_rule(tmp_path, f"predict_{name}", PREDICTION, vectors, constants, PREDICTION_EXPECT)


def test_clear_prediction_runs_the_nearest_code(tmp_path):
    # 0.7700 V lies 2.2 of 21.7 mV past code 3, so the knee code is 3.101 and 3 runs first
    values = predict(tmp_path, "clear", "0.77")
    assert values["knee_code"] == pytest.approx(3 + 0.0022 / 0.0217, abs=1e-5)
    assert values["candidate_first"] == 3
    values = predict(tmp_path, "clear_above", "0.7527")
    assert values["candidate_first"] == 4


def test_offset_moves_the_first_code(tmp_path):
    # The knee code 3.101 less 0.52 is 2.581, which runs code 3, and less 0.7 is 2.401, which runs code 2
    values = predict(tmp_path, "offset_small", "0.77", offsets=(0.0, -0.52, 0.0))
    assert values["first_code_predicted"] == pytest.approx(3 + 0.0022 / 0.0217 - 0.52, abs=1e-5)
    assert values["candidate_first"] == 3
    assert predict(tmp_path, "offset_large", "0.77", offsets=(0.0, -0.7, 0.0))["candidate_first"] == 2


def test_offset_weighs_the_corners(tmp_path):
    # Offsets of -0.2, -0.5 and 0.3 at weights 0, 0.75 and 0.25 give -0.3 by hand
    values = predict(tmp_path, "weighed", "0.77", offsets=(-0.2, -0.5, 0.3), weights=(0.0, 0.75, 0.25))
    assert values["code_offset"] == pytest.approx(-0.3, abs=1e-9)
    assert values["candidate_first"] == 3


# Probe readings 100 mV apart, so the target sets the fraction exactly
EVEN = (0.9, 0.9, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4)


@pytest.mark.parametrize("fraction, expected", [(0.4999, 3), (0.5001, 4), (0.5, 4)])
def test_first_code_just_past_a_half_code(tmp_path, fraction, expected):
    values = predict(tmp_path, f"fraction_{round(fraction * 1e4)}", f"{0.8 - 0.1 * fraction:.6f}", carrier=EVEN)
    assert values["first_code_predicted"] == pytest.approx(3 + fraction, abs=1e-5)
    assert values["candidate_first"] == expected


def test_prediction_beyond_the_probes(tmp_path):
    # Probes at codes 0 and 1, and the target 1.9 codes on, 0.4 codes before, or past code 7
    values = predict(tmp_path, "beyond", f"{CARRIER[0] - 1.9 * (CARRIER[0] - CARRIER[1]):.6f}", probes=(0, 1))
    assert values["candidate_first"] == 2
    values = predict(tmp_path, "before_code_0", f"{CARRIER[0] + 0.4 * (CARRIER[0] - CARRIER[1]):.6f}", probes=(0, 1))
    assert values["knee_code"] == pytest.approx(-0.4, abs=1e-5)
    assert values["candidate_first"] == 0
    values = predict(tmp_path, "past_code_7", "0.6", probes=(6, 7))
    assert values["candidate_first"] == 7
    values = predict(tmp_path, "offset_past_code_7", "0.7", probes=(6, 7), offsets=(0.0, 2.0, 0.0))
    assert values["candidate_first"] == 7


def test_forced_first_code(tmp_path):
    values = predict(tmp_path, "forced", "0.77", forced="5")
    assert (values["candidate_first"], values["first_code_forced"]) == (5, 5)
    assert values["knee_code"] == pytest.approx(3 + 0.0022 / 0.0217, abs=1e-5)


@pytest.mark.parametrize("forced", ["8", "2.5"])
def test_garbled_forced_code_fails(tmp_path, forced):
    with pytest.raises(NgspiceError) as caught:
        predict(tmp_path, f"forced_{forced.replace('.', '_')}", "0.77", forced=forced)
    assert "first_code_forced" in caught.value.line


@pytest.mark.parametrize("drift, settled", [(0.499e-3, 1), (-0.499e-3, 1), (0.501e-3, 0), (-0.501e-3, 0)])
def test_probe_hold_just_past_the_drift_limit(tmp_path, drift, settled):
    moving = [0.0] * 8
    moving[4] = drift
    values = predict(tmp_path, f"drift_{'up' if drift > 0 else 'down'}_{abs(round(drift * 1e6))}", "0.77", drift=moving)
    assert values["prediction_settled"] == settled
    assert values["candidate_first"] == (3 if settled else -1)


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
    with pytest.raises(NgspiceError) as caught:
        predict(tmp_path, "uneven_corners", "0.77", offsets=(0.0, 0.0))
    assert "one value for each corner" in caught.value.line


@pytest.mark.parametrize(
    "name", ["carrier_line_offset", "low_amplitude", "drift_limit", "probe_first", "first_code_forced"]
)
def test_prediction_without_a_constant_fails(tmp_path, name):
    with pytest.raises(NgspiceError):
        predict(tmp_path, f"without_{name}", "0.77", leave_out=name)
