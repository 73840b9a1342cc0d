"""Large-signal transconductance and threshold fit"""

from collections.abc import Sequence
from dataclasses import dataclass

from inura.units import number

# Fit window and its iteration
START_CURRENT_PER_SQUARE = 100e-9
WINDOW_OFFSET = 0.1
TOLERANCE = 0.1e-3
ITERATIONS = 50
LEAST_POINTS = 5


class FitError(ValueError):
    """A sweep that gives no line"""


@dataclass(frozen=True)
class Line:
    """A least-squares line I_D = G_m (V_G - V_i) and the window it was fitted over"""

    transconductance: float
    threshold: float
    window: tuple[float, float]
    points: int
    iterations: int


def least_squares(voltages: Sequence[float], currents: Sequence[float]) -> tuple[float, float]:
    """Slope and intercept of the least-squares line through the points"""
    count = len(voltages)
    mean_voltage = sum(voltages) / count
    mean_current = sum(currents) / count
    spread = sum((voltage - mean_voltage) ** 2 for voltage in voltages)
    covariance = sum(
        (voltage - mean_voltage) * (current - mean_current) for voltage, current in zip(voltages, currents)
    )
    slope = covariance / spread
    return slope, mean_current - slope * mean_voltage


def start_voltage(voltages: Sequence[float], currents: Sequence[float], current: float) -> float:
    """The gate voltage of the first point where the drain current reaches CURRENT, interpolated linearly"""
    for index in range(1, len(voltages)):
        if currents[index - 1] < current <= currents[index]:
            fraction = (current - currents[index - 1]) / (currents[index] - currents[index - 1])
            return voltages[index - 1] + fraction * (voltages[index] - voltages[index - 1])
    raise FitError(f"the drain current never reaches the start current of {current:.4g} A")


def line(
    voltages: Sequence[float], currents: Sequence[float], width_over_length: float, supply: float
) -> Line:
    """G_m and V_i by the plan's iterative least-squares fit.

    The first V_i is the gate voltage at 100 nA times W/L. Each pass fits
    the points from V_i + 0.1 V to V_high = (VDD + V_i)/2, both ends
    included, and takes V_i from the line's intercept with zero current.
    The fit stops once V_i moves by less than 0.1 mV, and fails if that
    takes more than 50 passes.
    """
    voltages = [number(value, "gate voltage") for value in voltages]
    currents = [number(value, "drain current") for value in currents]
    width_over_length = number(width_over_length, "W/L")
    supply = number(supply, "VDD")
    if len(voltages) != len(currents):
        raise FitError(f"a sweep needs one current per voltage, not {len(voltages)} and {len(currents)}")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise FitError("the gate voltages of a sweep must rise strictly")
    if width_over_length <= 0:
        raise FitError(f"W/L must be positive, not {width_over_length}")

    threshold = start_voltage(voltages, currents, START_CURRENT_PER_SQUARE * width_over_length)
    for iteration in range(1, ITERATIONS + 1):
        # Points of the window
        window = (threshold + WINDOW_OFFSET, (supply + threshold) / 2)
        inside = [index for index, voltage in enumerate(voltages) if window[0] <= voltage <= window[1]]
        if len(inside) < LEAST_POINTS:
            raise FitError(
                f"the window {window[0]:.4f} to {window[1]:.4f} V holds {len(inside)} points, "
                f"fewer than {LEAST_POINTS}"
            )

        # Line through them
        slope, intercept = least_squares([voltages[i] for i in inside], [currents[i] for i in inside])
        if slope <= 0:
            raise FitError(f"the line over {window[0]:.4f} to {window[1]:.4f} V does not rise")
        previous, threshold = threshold, -intercept / slope
        if abs(threshold - previous) < TOLERANCE:
            return Line(slope, threshold, window, len(inside), iteration)
    raise FitError(f"V_i still moved by {abs(threshold - previous) * 1e3:.3f} mV after {ITERATIONS} passes")
