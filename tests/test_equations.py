"""Unit conversions, equations (1) and (2) and the bias limits"""

import re

import pytest
import sympy

from inura import equations, units

# Driver figures of a typical stage, for hand points
TRANSCONDUCTANCE = 45.7e-3
THRESHOLD = 0.365
LOAD = 10.8
GAIN = 6.0


# Conversions


def test_dbm_hand_points():
    print("0 dBm is 1 mW, 30 dBm is 1 W, -3 dBm is 0.501 mW")
    assert units.dbm_to_watt(0) == pytest.approx(1e-3, rel=1e-12)
    assert units.dbm_to_watt(30) == pytest.approx(1.0, rel=1e-12)
    assert units.dbm_to_watt(-3) == pytest.approx(0.50119e-3, rel=1e-4)
    assert units.watt_to_dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)


def test_decibels_hand_points():
    print("10 dB is a power ratio of 10, 3 dB of 1.995, -10 dB of 0.1")
    assert units.db_to_ratio(10) == pytest.approx(10, rel=1e-12)
    assert units.db_to_ratio(3) == pytest.approx(1.9953, rel=1e-4)
    assert units.db_to_ratio(-10) == pytest.approx(0.1, rel=1e-12)
    assert units.ratio_to_db(100) == pytest.approx(20, rel=1e-12)
    assert units.ratio_to_db(0.5) == pytest.approx(-3.0103, abs=1e-4)


def test_conversions_go_both_ways():
    for power_dbm in (-30.0, -3.4, 0.0, 17.2):
        assert units.watt_to_dbm(units.dbm_to_watt(power_dbm)) == pytest.approx(power_dbm, abs=1e-12)
    for gain_db in (-12.5, 0.0, 6.3):
        assert units.ratio_to_db(units.db_to_ratio(gain_db)) == pytest.approx(gain_db, abs=1e-12)


@pytest.mark.parametrize("value", [None, "3", "", float("nan"), float("inf"), True, [1.0]])
def test_garbled_input_fails(value):
    print(f"input {value!r}")
    for function in (units.dbm_to_watt, units.watt_to_dbm, units.db_to_ratio, units.ratio_to_db):
        with pytest.raises((TypeError, ValueError)):
            function(value)


def test_power_at_or_below_zero_watts_fails():
    for power in (0.0, -1e-3):
        with pytest.raises(ValueError):
            units.watt_to_dbm(power)
        with pytest.raises(ValueError):
            units.ratio_to_db(power)


# Equation (1) and (2)


def test_equation_1_hand_point():
    # 1 mW into 10 ohm: sqrt(2 x 1e-3 / 10) = 14.142 mA
    assert equations.drain_current(1e-3, 10) == pytest.approx(14.142e-3, rel=1e-4)


def test_equation_2_hand_point():
    # -3 dBm + 6 dB = 3 dBm = 1.9953 mW, sqrt(2 x 1.9953e-3 / 10.8) = 19.222 mA,
    # 19.222 mA / 45.7 mS + 0.365 V = 0.78561 V
    voltage = equations.gate_voltage(-3.0, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD)
    print(f"equation (2) at -3 dBm: {voltage:.5f} V")
    assert voltage == pytest.approx(0.78561, abs=2e-5)


def test_input_power_inverts_equation_2():
    for voltage in (0.40, 0.55, 0.782):
        power = equations.input_dbm_at(voltage, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD)
        back = equations.gate_voltage(power, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD)
        assert back == pytest.approx(voltage, abs=1e-12)


def test_input_power_at_or_below_threshold_fails():
    with pytest.raises(ValueError):
        equations.input_dbm_at(THRESHOLD, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD)


def test_upper_limit_hand_point():
    assert equations.upper_limit(1.2, 0.365) == pytest.approx(0.7825, abs=1e-12)


@pytest.mark.parametrize(
    "arguments",
    [
        (-3.0, GAIN, 0.0, TRANSCONDUCTANCE, THRESHOLD),
        (-3.0, GAIN, LOAD, 0.0, THRESHOLD),
        (-3.0, GAIN, LOAD, -TRANSCONDUCTANCE, THRESHOLD),
        ("-3", GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD),
        (None, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD),
        (-3.0, float("nan"), LOAD, TRANSCONDUCTANCE, THRESHOLD),
    ],
)
def test_equation_2_garbled_input_fails(arguments):
    print(f"arguments {arguments}")
    with pytest.raises((TypeError, ValueError)):
        equations.gate_voltage(*arguments)


def test_equation_2_missing_input_fails():
    with pytest.raises(TypeError):
        equations.gate_voltage(-3.0, GAIN, LOAD, TRANSCONDUCTANCE)


# Clamped target


def clamped(input_dbm, lower=0.54, upper=0.7825):
    return equations.target(input_dbm, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD, lower, upper)


def test_target_just_past_each_clamp():
    bottom = equations.input_dbm_at(0.54, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD)
    top = equations.input_dbm_at(0.7825, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD)
    print(f"equation (2) meets V_low at {bottom:.3f} dBm and V_high at {top:.3f} dBm")

    # Below V_low and just above it
    assert clamped(bottom - 0.01) == 0.54
    assert 0.54 < clamped(bottom + 0.01) < 0.5405

    # Above V_high and just below it
    assert clamped(top + 0.01) == 0.7825
    assert 0.7820 < clamped(top - 0.01) < 0.7825


def test_target_with_limits_in_the_wrong_order_fails():
    with pytest.raises(ValueError):
        clamped(-10.0, lower=0.7825, upper=0.54)
    with pytest.raises(ValueError):
        clamped(-10.0, lower=0.6, upper=0.6)


# Lower limit from a gain table

BIASES = [0.40, 0.50, 0.60, 0.70, 0.80]
GAINS = [2.0, 4.5, 5.5, 6.0, 6.2]


def test_lower_limit_hand_point():
    # Gain at 0.78 V is 6.0 + 0.8 x 0.2 = 6.16 dB, so the edge is 5.16 dB,
    # which lies between 4.5 dB at 0.5 V and 5.5 dB at 0.6 V, at 0.566 V
    assert equations.gain_at(BIASES, GAINS, 0.78) == pytest.approx(6.16, abs=1e-12)
    assert equations.lower_limit(BIASES, GAINS, 0.78) == pytest.approx(0.566, abs=1e-12)


def test_lower_limit_takes_the_crossing_nearest_below_the_upper_limit():
    # The gain dips 1 dB below twice, and V_low is the crossing nearest V_high
    # whichever dip is deeper
    biases = [0.40, 0.45, 0.50, 0.55, 0.60, 0.70, 0.80]
    for gains in ([3.0, 6.5, 6.5, 4.0, 6.0, 6.2, 6.2], [5.0, 6.5, 6.5, 1.0, 6.0, 6.2, 6.2]):
        lower = equations.lower_limit(biases, gains, 0.80)
        print(f"gains {gains}: V_low {lower:.4f} V")
        assert 0.55 < lower < 0.60


def test_lower_limit_just_past_the_edge():
    # A gain 0.99 dB down at the end of the table gives no V_low, 1.01 dB down gives one
    with pytest.raises(ValueError):
        equations.lower_limit([0.5, 0.8], [5.21, 6.2], 0.8)
    assert equations.lower_limit([0.5, 0.8], [5.19, 6.2], 0.8) == pytest.approx(0.5 + 0.3 * 0.01 / 1.01)


@pytest.mark.parametrize("bias", [0.39, 0.85], ids=["below", "above"])
def test_bias_outside_the_table_reports_its_ends(bias):
    # The table BIASES runs from 0.40 V to 0.80 V by hand
    with pytest.raises(ValueError, match="outside the table") as caught:
        equations.gain_at(BIASES, GAINS, bias)
    print(caught.value)

    # Read the bias and both ends out of the message
    found = re.search(r"bias (\S+) V lies outside the table, (\S+) to (\S+) V", str(caught.value))
    assert found is not None
    assert float(found.group(1)) == bias
    assert float(found.group(2)) == 0.40
    assert float(found.group(3)) == 0.80


@pytest.mark.parametrize(
    "biases, gains, upper",
    [
        (BIASES, GAINS[:-1], 0.78),
        (BIASES[::-1], GAINS, 0.78),
        (BIASES, GAINS, 0.85),
        (BIASES, GAINS[:-1] + [float("nan")], 0.78),
        (BIASES, GAINS[:-1] + ["6.2"], 0.78),
        ([], [], 0.78),
    ],
)
def test_lower_limit_garbled_table_fails(biases, gains, upper):
    with pytest.raises((TypeError, ValueError)):
        equations.lower_limit(biases, gains, upper)


# Symbolic cross-check


def test_equation_2_follows_from_equation_1_and_the_linear_model():
    print("deriving equation (2) with sympy")
    power_in, gain, load, transconductance, threshold = sympy.symbols("P_in G Z_opt G_m V_i", real=True)
    current, voltage, output = sympy.symbols("I_D V_GS P_o", positive=True)

    # Equation (1) and the linear model I_D = G_m (V_GS - V_i)
    equation_1 = sympy.Eq(current, sympy.sqrt(2 * output / load))
    linear = sympy.Eq(current, transconductance * (voltage - threshold))

    # Eliminate I_D and put P_o in watts from P_in + G in dBm
    gate = sympy.solve(linear, voltage)[0].subs(current, equation_1.rhs)
    gate = gate.subs(output, 10 ** ((power_in + gain - 30) / 10))
    print(f"V_GS = {gate}")

    # Compare with the numeric code at fixed points
    for point in ((-3.0, 6.0, 10.8, 45.7e-3, 0.365), (-13.4, 6.3, 11.0, 40.2e-3, 0.4085), (5.0, 4.1, 50.0, 53.1e-3, 0.326)):
        symbolic = float(gate.subs(dict(zip((power_in, gain, load, transconductance, threshold), point))))
        numeric = equations.gate_voltage(*point)
        print(f"point {point}: sympy {symbolic:.9f} V, inura {numeric:.9f} V")
        assert numeric == pytest.approx(symbolic, rel=1e-12)


def test_dbm_to_watt_step_symbolically():
    power_dbm = sympy.symbols("P_dBm", real=True)
    watt = sympy.symbols("P_W", positive=True)

    # dBm is ten times the log of the power over 1 mW
    solved = sympy.solve(sympy.Eq(power_dbm, 10 * sympy.log(watt / sympy.Rational(1, 1000), 10)), watt)
    assert len(solved) == 1
    print(f"P_W = {solved[0]}")
    assert sympy.simplify(solved[0] - 10 ** ((power_dbm - 30) / 10)) == 0

    # And the numeric code at fixed points
    for value in (-20.0, -3.4, 0.0, 12.5):
        assert units.dbm_to_watt(value) == pytest.approx(float(solved[0].subs(power_dbm, value)), rel=1e-12)


def test_clamped_target_symbolically():
    power_in, supply, threshold, lower = sympy.symbols("P_in VDD V_i V_low", real=True)

    # Equation (2) clamped between V_low and (VDD + V_i)/2
    upper = (supply + threshold) / 2
    gate = sympy.sqrt(2 * 10 ** ((power_in + GAIN - 30) / 10) / LOAD) / TRANSCONDUCTANCE + threshold
    clamp = sympy.Min(sympy.Max(gate, lower), upper)

    # Below, on and above the slope
    for power in (-20.0, -6.0, 0.0):
        point = {power_in: power, supply: 1.2, threshold: THRESHOLD, lower: 0.54}
        symbolic = float(clamp.subs(point))
        numeric = equations.target(power, GAIN, LOAD, TRANSCONDUCTANCE, THRESHOLD, 0.54, equations.upper_limit(1.2, THRESHOLD))
        print(f"{power} dBm: sympy {symbolic:.6f} V, inura {numeric:.6f} V")
        assert numeric == pytest.approx(symbolic, rel=1e-12)
