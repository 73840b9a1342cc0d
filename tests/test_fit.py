"""Line fit of G_m and V_i"""

import math
import re

import pytest

from inura import fit
from inura.fit import FitError

# A driver line I_D = G_m (V - V_i) at 1.2 V, with W/L of 1000 and the plan's start current of 100 nA a square
SUPPLY = 1.2
TRANSCONDUCTANCE = 0.05
THRESHOLD = 0.4
SQUARES = 1000.0
START = 100e-9 * SQUARES

# Gate voltages inside the window from V_i + 0.1 V to (VDD + V_i)/2, well clear of its ends
INSIDE = (0.52, 0.58, 0.64, 0.70, 0.76)


def on_line(voltage: float) -> float:
    return TRANSCONDUCTANCE * (voltage - THRESHOLD)


def sweep(start_offset: float, inside=INSIDE, half_width=1e-3):
    """A sweep whose start current is crossed START_OFFSET above V_i, and whose window holds INSIDE on the line.

    Two points half_width either side of the crossing carry the start current less and more a slope, so
    that the linear interpolation lands on the crossing. The points inside the window lie on the line, so
    the first pass puts V_i on THRESHOLD exactly.
    """
    crossing = THRESHOLD + start_offset
    slope = START / (4 * half_width)
    voltages = [0.0, 0.2, crossing - half_width, crossing + half_width, *inside, 0.9, 1.2]
    currents = [0.0, 0.0, START - slope * half_width, START + slope * half_width]
    currents += [on_line(voltage) for voltage in voltages[4:]]
    return voltages, currents


# Start voltage


def test_start_voltage_hand_point():
    # 1 uA at W/L 10 lies 0.6 of the way from 0.4 uA to 2.0 uA, so 0.375 of the way from 0.30 V to 0.32 V
    voltages = [0.28, 0.30, 0.32, 0.34]
    currents = [0.1e-6, 0.4e-6, 2.0e-6, 8.0e-6]
    found = fit.start_voltage(voltages, currents, 100e-9 * 10)
    print(f"start voltage {found:.6f} V against 0.3075 V by hand")
    assert found == pytest.approx(0.3075, abs=1e-9)


def test_start_voltage_takes_the_first_crossing():
    voltages = [0.1, 0.2, 0.3, 0.4, 0.5]
    currents = [0.0, 2e-6, 0.5e-6, 2e-6, 3e-6]
    found = fit.start_voltage(voltages, currents, 1e-6)
    print(f"first crossing of 1 uA at {found:.4f} V")
    assert found == pytest.approx(0.15)


def test_start_voltage_never_reached_fails():
    with pytest.raises(FitError, match="never reaches"):
        fit.start_voltage([0.1, 0.2, 0.3], [1e-9, 2e-9, 3e-9], 1e-6)


def test_line_starts_at_100_na_per_square():
    # A crossing 0.05 mV above V_i moves V_i by less than the stop rule's 0.1 mV, so the first pass stops,
    # and the crossing only sits there for a start current of 100 nA times W/L
    voltages, currents = sweep(0.05e-3)
    line = fit.line(voltages, currents, SQUARES, SUPPLY)
    print(f"V_i {line.threshold:.6f} V after {line.iterations} passes")
    assert line.iterations == 1
    assert line.window[0] == pytest.approx(THRESHOLD + 0.05e-3 + 0.1, abs=1e-9)
    assert line.window[1] == pytest.approx((SUPPLY + THRESHOLD + 0.05e-3) / 2, abs=1e-9)


# Stop rule at 0.1 mV of movement


@pytest.mark.parametrize(
    "start_offset, passes",
    [(0.099e-3, 1), (-0.099e-3, 1), (0.101e-3, 2), (-0.101e-3, 2)],
    ids=["0.099_above", "0.099_below", "0.101_above", "0.101_below"],
)
def test_line_just_past_the_stop_rule(start_offset, passes):
    voltages, currents = sweep(start_offset)
    line = fit.line(voltages, currents, SQUARES, SUPPLY)
    print(f"start {start_offset * 1e3:+.3f} mV from V_i: V_i {line.threshold:.6f} V after {line.iterations} passes")
    assert line.iterations == passes
    assert line.threshold == pytest.approx(THRESHOLD, abs=1e-9)
    assert line.transconductance == pytest.approx(TRANSCONDUCTANCE, rel=1e-9)


def test_line_that_never_settles_fails():
    # Put two points at each end of the window on lines of their own, so that V_i keeps moving
    voltages = [0.0, 0.2, 0.399, 0.401] + [0.40 + 0.002 * index for index in range(1, 400)]
    currents = [0.0, 0.0, START * 0.5, START * 1.5] + [
        TRANSCONDUCTANCE * (voltage - THRESHOLD) * (1 + 8 * math.sin(40 * voltage)) ** 2
        for voltage in voltages[4:]
    ]
    try:
        line = fit.line(voltages, currents, SQUARES, SUPPLY)
    except FitError as error:
        print(f"no line: {error}")
        assert "still moved" in str(error) or "does not rise" in str(error)
    else:
        pytest.fail(f"the fit settled at V_i {line.threshold:.4f} V after {line.iterations} passes")


@pytest.mark.parametrize("start_offset", [2.5e-3, -2.5e-3], ids=["start_above", "start_below"])
def test_line_that_never_settles_reports_the_last_movement(monkeypatch, start_offset):
    # Allow one pass, which moves V_i from the crossing onto THRESHOLD, so by 2.500 mV by hand.
    # The crossing above V_i makes the movement negative, so the figure reads positive only through abs.
    monkeypatch.setattr(fit, "ITERATIONS", 1)
    voltages, currents = sweep(start_offset)
    with pytest.raises(FitError, match="still moved") as caught:
        fit.line(voltages, currents, SQUARES, SUPPLY)
    print(caught.value)

    # Read the figure and the passes out of the message
    found = re.search(r"moved by (\S+) mV after (\d+) passes", str(caught.value))
    assert found is not None
    assert float(found.group(1)) == pytest.approx(2.5, abs=1e-3)
    assert int(found.group(2)) == 1


# Least number of points


def test_line_with_exactly_five_points_in_the_window():
    voltages, currents = sweep(5e-3)
    line = fit.line(voltages, currents, SQUARES, SUPPLY)
    print(f"{line.points} points in the window: V_i {line.threshold:.6f} V, G_m {line.transconductance:.6f} S")
    assert fit.LEAST_POINTS == 5
    assert line.points == 5
    assert line.threshold == pytest.approx(THRESHOLD, abs=1e-9)


def test_line_with_four_points_in_the_window_fails():
    voltages, currents = sweep(5e-3, inside=INSIDE[:2] + INSIDE[3:])
    with pytest.raises(FitError, match="holds 4 points, fewer than 5"):
        fit.line(voltages, currents, SQUARES, SUPPLY)


# Garbled sweeps


@pytest.mark.parametrize(
    "change",
    [
        lambda voltages, currents: (voltages, currents[:-1]),
        lambda voltages, currents: (voltages[:5] + [voltages[4]] + voltages[6:], currents),
        lambda voltages, currents: (voltages, currents[:6] + [math.nan] + currents[7:]),
        lambda voltages, currents: (voltages[:6] + ["0.64"] + voltages[7:], currents),
    ],
    ids=["unequal_lengths", "repeated_voltage", "nan_current", "text_voltage"],
)
def test_garbled_sweep_fails(change):
    voltages, currents = change(*sweep(5e-3))
    print(f"{len(voltages)} voltages, {len(currents)} currents")
    with pytest.raises((FitError, ValueError, TypeError)):
        fit.line(voltages, currents, SQUARES, SUPPLY)
