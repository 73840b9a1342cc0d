"""Code sweep and knee line"""

import dataclasses
import math
import types

import pytest

from inura import driver, fit, knee, networks


# Knee line

# Node A of 0.75 V + 1.5 x a at 0.25, 0.5 and 0.75 V, all exact in binary
KNEE_POINTS = [(0.25, 1.125), (0.5, 1.5), (0.75, 1.875)]


def test_knee_line_hand_points():
    offset, slope = knee.knee_line(KNEE_POINTS)
    print(f"knee line {offset * 1e3:g} mV + {slope * 1e3:g} mV/V x a")
    assert (offset, slope) == (0.75, 1.5)


def test_knee_line_in_either_order():
    points = [(0.197, 1.052), (0.186, 1.021), (0.263, 1.091), (0.163, 1.002)]
    forward = knee.knee_line(points)
    backward = knee.knee_line(points[::-1])
    print(f"forward {forward}, backward {backward}")
    assert backward == pytest.approx(forward, rel=1e-12, abs=1e-15)


def test_garbled_knee_points_fail():
    for points in (
        KNEE_POINTS[:2],
        [(0.3, 1.07), (0.3, 1.06), (0.3, 1.05)],
        KNEE_POINTS[:2] + [(0.75, float("nan"))],
        KNEE_POINTS[:2] + [(float("nan"), 1.875)],
    ):
        with pytest.raises(driver.CharacterisationError):
            knee.knee_line(points)


# Code sweep results of a die with V_low at 0.537 V: node A falls 20 mV a code
def sweep(errors, lowest=0.54):
    """Code results with the given errors in mV, None for an unsettled code"""
    return [
        knee.CodeResult(code, 1.1 - 0.02 * code, None if error is None else error * 1e-3, lowest)
        for code, error in enumerate(errors)
    ]


# A corner whose V_target meets V_low 8 dB and V_high 1 dB below a top of -2.6 dBm
MEETING_CORNER = types.SimpleNamespace(
    corner="tt", lower=0.537, upper=0.774, meeting_dbm=lambda voltage, load: -10.6 if voltage < 0.6 else -3.6
)


def test_sweep_holds_take_the_meeting_powers_in_order():
    holds = knee.sweep_holds(MEETING_CORNER, 11.1, -2.6)
    offsets = [round(offset, 6) for offset, _, _, _ in holds]
    print(f"sweep offsets {offsets}")
    assert offsets == [-20, -17.5, -15, -12.5, -10, -8, -7.5, -5, -2.5, -1, 0, 6]
    assert [stop - start for _, _, start, stop in holds] == pytest.approx([0.3e-6] + [0.15e-6] * 11)
    assert holds[-2][1] == pytest.approx(networks.amplitude_at(-2.6))


def test_sweep_holds_refuse_a_meeting_power_that_is_not_finite():
    corner = types.SimpleNamespace(corner="tt", lower=0.537, upper=0.774, meeting_dbm=lambda voltage, load: math.nan)
    with pytest.raises(driver.CharacterisationError):
        knee.sweep_holds(corner, 11.1, -2.6)


def test_sweep_results_leave_an_unsettled_code_without_an_error():
    # VGB at 0.6 V at every hold, once settled and once 0.6 mV off its drift at one hold
    holds = knee.sweep_holds(MEETING_CORNER, 11.1, -2.6)
    settled = {f"vgb_hold{index}": 0.6 for index in range(1, len(holds) + 1)}
    settled.update({f"drift_hold{index}": 0.6 for index in range(1, len(holds) + 1)})
    moving = dict(settled, drift_hold3=0.5994)
    figures = types.SimpleNamespace(stage=fit.Line(43.2e-3, 0.348, (0.448, 0.774), 20, 3), upper=0.774, lower=0.537, gain=6.28)
    results = knee.sweep_results(figures, 11.1, -2.6, holds, {0: settled, 1: moving}, {"a_code0": 1.09, "a_code1": 1.07})
    print(f"errors {[result.error for result in results]}")
    # The top level sits on V_high, 0.774 V, so the settled code reads 174 mV by hand
    assert results[0].error == pytest.approx(0.174, abs=1e-9) and results[0].lowest == 0.6
    assert results[1].error is None and not results[1].usable(0.537)


def test_best_code_at_the_vertex():
    # Errors of 30, 24 and 26 mV at codes 1, 2 and 3. In codes u from code 2
    # the parabola is 24 - 2u + 4u^2 mV, whose vertex lies at u = 0.25, so
    # the best code is 2.25 by hand.
    code, error, best = knee.best_code(sweep([40, 30, 24, 26, 35]), 0.537)
    print(f"best code {code}, {error * 1e3:.1f} mV, continuous {best:.4f}")
    assert (code, error) == (2, 0.024)
    assert best == pytest.approx(2.25, abs=1e-9)


def test_best_code_in_either_order():
    results = sweep([40, 30, 24, 26, 35])
    assert knee.best_code(results[::-1], 0.537) == knee.best_code(results, 0.537)
    # Unequal errors at the two ends pick the lesser in both orders
    for errors in ([20, 30, 40], [40, 30, 20]):
        code, error, best = knee.best_code(sweep(errors), 0.537)
        assert error == pytest.approx(0.020, abs=1e-12) and code == errors.index(20) and best == code
    # Unequal neighbours move the vertex to the lesser side in both orders
    assert knee.best_code(sweep([26, 24, 30]), 0.537)[2] == pytest.approx(0.75, abs=1e-9)
    assert knee.best_code(sweep([30, 24, 26]), 0.537)[2] == pytest.approx(1.25, abs=1e-9)


def test_best_code_at_the_end_of_the_trim():
    code, error, best = knee.best_code(sweep([21, 30, 40]), 0.537)
    assert (code, best) == (0, 0.0)
    assert error == pytest.approx(0.021, abs=1e-12)


def test_best_code_leaves_out_unsettled_and_low_codes():
    results = sweep([None, 30, 24, 26])
    results[2] = dataclasses.replace(results[2], lowest=0.5369)
    code, error, best = knee.best_code(results, 0.537)
    assert (code, best) == (3, 3.0)
    assert error == pytest.approx(0.026, abs=1e-12)
    with pytest.raises(driver.CharacterisationError):
        knee.best_code(sweep([None, None]), 0.537)
    with pytest.raises(driver.CharacterisationError):
        knee.best_code(sweep([20, 30], lowest=0.5), 0.537)


# First code against the best code


def test_first_codes_just_past_the_agreement():
    knee.check_first_codes([knee.FirstCode("tt", 0.3477, 1.52, -0.52 + 0.1499, 1.0)])
    knee.check_first_codes([knee.FirstCode("ss", 0.3994, 3.70, 0.3 - 0.1499, 4.0)])
    for offset in (-0.52 + 0.1501, -0.52 - 0.1501):
        with pytest.raises(driver.CharacterisationError, match="from the best code"):
            knee.check_first_codes([knee.FirstCode("tt", 0.3477, 1.52, offset, 1.0)])
    with pytest.raises(driver.CharacterisationError):
        knee.check_first_codes([knee.FirstCode("tt", 0.3477, math.nan, 0.0, 1.0)])


# Code sweep deck

def test_code_sweep_deck_reads_the_headroom_at_the_top_level(tmp_path):
    holds = knee.sweep_holds(MEETING_CORNER, 11.1, -2.6)
    deck = knee.code_sweep_deck(tmp_path, "tt", 3, "* network", holds)
    print(deck.text[-1500:])

    # Find the top level's hold, the eleventh of twelve
    top = [index for index, (offset, _, _, _) in enumerate(holds) if offset == 0]
    assert top == [10]
    stop = holds[10][3]
    tail = stop - 20 / 2.4e9
    window = f"from={tail:.6g} to={stop:.6g}"
    for name, kind in (
        ("detector_margin", "min"), ("control_current", "avg"), ("drain_source", "max"),
        ("drain_gate", "max"), ("gate_source", "max"), ("vdd_current", "avg"),
    ):
        assert f"meas tran {name} {kind} " in deck.text
        line = next(line for line in deck.text.splitlines() if line.startswith(f"meas tran {name} "))
        assert line.endswith(window), line

    # Expect the figures of every hold and of the top level
    assert {"vgb_hold12", "drift_hold12", "clamp_hold12", "detector_margin", "vdd_current"} <= set(deck.expect)
    assert "v(xdut.a) - v(xdut.detector_source) - " in deck.text


def test_code_sweep_deck_without_a_top_level_fails(tmp_path):
    holds = knee.sweep_holds(MEETING_CORNER, 11.1, -2.6)
    without = [hold for hold in holds if hold[0] != 0]
    twice = holds[:11] + [holds[10]] + holds[11:]
    for garbled in (without, twice):
        with pytest.raises(driver.CharacterisationError, match="top level"):
            knee.code_sweep_deck(tmp_path, "tt", 3, "* network", garbled)


# Probe holds under carrier

# Node A under carrier falling 22 mV a code
CARRIER = {code: 0.85 - 0.022 * code for code in range(8)}


def test_at_code_between_codes_by_hand():
    # A quarter of the way from code 2 to code 3 reads 0.85 V - 2.25 x 22 mV = 0.8005 V by hand
    reading = knee.at_code(CARRIER, 2.25)
    print(f"node A under carrier {reading:.6f} V")
    assert reading == pytest.approx(0.8005, abs=1e-12)
    assert knee.at_code(CARRIER, 3.0) == pytest.approx(CARRIER[3], abs=1e-12)
    assert knee.at_code(CARRIER, 7.0) == pytest.approx(CARRIER[7], abs=1e-12)


def test_at_code_outside_the_codes_fails():
    for code in (-0.01, 7.01):
        with pytest.raises(driver.CharacterisationError, match="outside the codes"):
            knee.at_code(CARRIER, code)
    with pytest.raises(driver.CharacterisationError):
        knee.at_code({2: 0.8}, 2.0)


# The clamp's injection at a_low, falling from 40 nA at code 0 by 10 nA a code
INJECTIONS = {code: 40e-9 - 10e-9 * code if code < 4 else 0.2e-9 for code in range(8)}


def test_knee_code_by_hand():
    # Code 3 injects 10 nA exactly, so the knee code is 3. With 2.5 nA more
    # at codes 0 to 3, 10 nA lies 2.5 of the 12.3 nA from code 3 to code 4.
    assert knee.knee_code(INJECTIONS) == pytest.approx(3.0, abs=1e-12)
    shifted = {code: value + 2.5e-9 if code < 4 else value for code, value in INJECTIONS.items()}
    assert knee.knee_code(shifted) == pytest.approx(3 + 2.5 / 12.3, abs=1e-9)


def test_knee_code_just_past_the_knee_current():
    # Code 2 injects just above or just below 10 nA, and code 3 5 nA
    for current, code in ((10.001e-9, 2.0), (9.999e-9, 1.0)):
        injections = {0: 30e-9, 1: 20e-9, 2: current, 3: 5e-9, 4: 1e-9}
        found = knee.knee_code(injections)
        print(f"code 2 at {current * 1e9:.3f} nA: knee code {found:.6f}")
        assert math.floor(found) == code


def test_knee_code_takes_the_current_of_either_sign():
    assert knee.knee_code({0: -30e-9, 1: -20e-9, 2: -5e-9}) == pytest.approx(1.0 + 10 / 15, abs=1e-9)


def test_knee_code_beyond_the_range_fails():
    with pytest.raises(driver.CharacterisationError, match="below a_low at every code"):
        knee.knee_code({code: 5e-9 for code in range(8)})
    with pytest.raises(driver.CharacterisationError, match="above a_low at every code"):
        knee.knee_code({code: 50e-9 for code in range(8)})
    with pytest.raises(driver.CharacterisationError):
        knee.knee_code({0: 30e-9, 2: 5e-9})
    with pytest.raises(driver.CharacterisationError):
        knee.knee_code({0: 30e-9, 1: math.nan})


# Node A at no input of sweep() by code, and lines that put the knee line at 1.045 V and the carrier line at 0.79 V at a_low 0.2 V
DETECTOR = {code: 1.1 - 0.02 * code for code in range(8)}
LINES = (1.045 - 0.5 * 0.2, 0.5, 0.79 - 0.25 * 0.2, 0.25)


def test_deck_knee_code_by_hand():
    # The knee line's 1.045 V lies between codes 2 (1.06 V) and 3 (1.04 V),
    # so the deck probes codes 2 and 3, reads 0.806 and 0.784 V, and 0.79 V
    # lies 16 of 22 mV past code 2: code 2.727 by hand
    found = knee.deck_knee_code(DETECTOR, CARRIER, LINES, 0.2)
    print(f"deck's knee code {found:.6f}")
    assert found == pytest.approx(2 + 16 / 22, abs=1e-9)


def test_deck_knee_code_at_the_end_pairs():
    # A knee line above code 0's node A probes codes 0 and 1, and one below code 7's probes 6 and 7
    high = (1.2 - 0.5 * 0.2, 0.5, LINES[2], LINES[3])
    assert knee.deck_knee_code(DETECTOR, CARRIER, high, 0.2) == pytest.approx((0.85 - 0.79) / 0.022, abs=1e-9)
    low = (0.9 - 0.5 * 0.2, 0.5, LINES[2], LINES[3])
    assert knee.deck_knee_code(DETECTOR, CARRIER, low, 0.2) == pytest.approx(6 + (CARRIER[6] - 0.79) / 0.022, abs=1e-9)


def test_deck_knee_code_of_garbled_readings_fails():
    with pytest.raises(driver.CharacterisationError):
        knee.deck_knee_code({code: DETECTOR[code] for code in range(7)}, CARRIER, LINES, 0.2)
    flat = {**CARRIER, 3: CARRIER[2]}
    with pytest.raises(driver.CharacterisationError, match="does not fall"):
        knee.deck_knee_code(DETECTOR, flat, LINES, 0.2)


@pytest.mark.parametrize("drift, settles", [(0.499e-3, True), (-0.499e-3, True), (0.501e-3, False), (-0.501e-3, False)])
def test_probe_hold_just_past_the_drift_limit(drift, settles):
    runs = {0: {"probe_a": 0.85, "probe_early": 0.85}, 1: {"probe_a": 0.828, "probe_early": 0.828 - drift}}
    print(f"node A moves {drift * 1e3:+.3f} mV over the last 60 ns")
    if settles:
        assert knee.probe_readings(runs, "tt") == {0: 0.85, 1: 0.828}
    else:
        with pytest.raises(driver.CharacterisationError, match="code 1"):
            knee.probe_readings(runs, "tt")


def test_garbled_probe_hold_fails():
    with pytest.raises(driver.CharacterisationError):
        knee.probe_readings({0: {"probe_a": float("nan"), "probe_early": 0.85}}, "tt")
    with pytest.raises(KeyError):
        knee.probe_readings({0: {"probe_a": 0.85}}, "tt")


def test_probe_deck_holds_a_low_from_the_no_input_point(tmp_path):
    deck = knee.probe_deck(tmp_path, "ff", 3, "* network", 0.2041)
    print(deck.text[-700:])
    assert "0, 0.2041, 1.5e-07, 0.2041" in deck.text
    tail = 0.15e-6 - 20 / 2.4e9
    assert f"meas tran probe_a avg v(xdut.a) from={tail:.6g} to=1.5e-07" in deck.text
    assert f"meas tran probe_early avg v(xdut.a) from={tail - 60e-9:.6g} to=9e-08" in deck.text
    assert f"meas tran probe_clamp avg {knee.CLAMP_CURRENT} from={tail:.6g} to=1.5e-07" in deck.text
    assert f".save all {knee.CLAMP_CURRENT}" in deck.text
    assert deck.expect == ("probe_a", "probe_early", "probe_clamp") and deck.corner == "ff"


def test_probe_injections_refuse_a_value_that_is_not_finite():
    assert knee.probe_injections({0: {"probe_clamp": 2e-8}}, "tt") == {0: 2e-8}
    with pytest.raises(driver.CharacterisationError):
        knee.probe_injections({0: {"probe_clamp": math.inf}}, "tt")
