"""Shape bounds of the VGB curve"""

import math
import sys
import tomllib
from collections.abc import Callable, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from inura import equations, units
from inura.characterise import FIGURES_FILE
from inura.driver import TABLE_CORNERS
from inura.networks import LEVEL_STEP_DB, LEVELS, PORT_OHM

# Grid over the input range, in dB
GRID_STEP_DB = 0.05

# Dip below V_low that a curve may show before it is refused
# Allow 1 uV, so that a curve which sits on V_low passes through rounding.
BELOW_FLOOR = 1e-6

# Widths of the hinge's knee, in volts of amplitude
KNEE_WIDTHS = (0.020, 0.040)

# a0 of the exponential's start, as a fraction of the meeting amplitude
EXPONENTIAL_START = 0.4

# Stopping rule of each pass of the search
# Fail a pass that reaches EVALUATIONS before it settles, so that a search
# which stopped early never reads as a bound.
EVALUATIONS = 4000
PARAMETER_TOLERANCE = 1e-9
ERROR_TOLERANCE = 1e-12
PASSES = 2


class ShapeError(ValueError):
    """A figures file, a curve or a search that gives no bound"""


@dataclass(frozen=True)
class Corner:
    """The figures of one corner that equation (2) needs"""

    name: str
    gain_db: float
    transconductance: float
    threshold: float
    lower: float
    upper: float


@dataclass(frozen=True)
class Figures:
    """Z_opt, the top input level and the corners of the characterisation"""

    load: float
    top_dbm: float
    corners: dict[str, Corner]


@dataclass(frozen=True, eq=False)
class Target:
    """V_target of one corner on the grid, and the line that it follows"""

    corner: str
    amplitudes: np.ndarray
    voltages: np.ndarray
    lower: float
    upper: float
    slope: float
    leaving: float
    meeting: float


@dataclass(frozen=True)
class Shape:
    """A rise of VGB with free parameters, and the starts of its search"""

    name: str
    lift: Callable[[np.ndarray, np.ndarray], np.ndarray]
    starts: Callable[[Target], list[list[float]]]


@dataclass(frozen=True)
class Bound:
    """The least worst error of one shape at one corner"""

    corner: str
    shape: str
    error: float
    parameters: tuple[float, ...]
    evaluations: int
    longest: int


def read_figures(root: Path) -> Figures:
    """Z_opt, the top level and each corner's line, limits and gain from the characterisation file"""
    path = Path(root) / FIGURES_FILE
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ShapeError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ShapeError(f"cannot parse {path}: {error}") from None

    # Check each figure as a finite number
    def figure(values: dict, key: str, where: str) -> float:
        if key not in values:
            raise ShapeError(f"{path}: {where} has no {key}")
        try:
            return units.number(values[key], f"{key} of {where}")
        except (TypeError, ValueError) as error:
            raise ShapeError(f"{path}: {error}") from None

    load = figure(table, "z_opt", "the file")
    top_dbm = figure(table, "input_top_dbm", "the file")
    if load <= 0:
        raise ShapeError(f"{path}: z_opt must be positive, not {load}")

    # Read the corners of the plan's table
    listed = table.get("corner")
    if not isinstance(listed, dict):
        raise ShapeError(f"{path} has no [corner] tables")
    corners = {}
    for name in TABLE_CORNERS:
        values = listed.get(name)
        if not isinstance(values, dict):
            raise ShapeError(f"{path} has no [corner.{name}] table")
        where = f"corner {name}"
        corner = Corner(
            name,
            figure(values, "gain_db", where),
            figure(values, "stage_gm", where),
            figure(values, "stage_vi", where),
            figure(values, "v_low", where),
            figure(values, "v_high", where),
        )
        if corner.transconductance <= 0:
            raise ShapeError(f"{path}: stage_gm of {where} must be positive, not {corner.transconductance}")
        if not corner.threshold < corner.lower < corner.upper:
            raise ShapeError(
                f"{path}: {where} needs stage_vi < v_low < v_high, not "
                f"{corner.threshold}, {corner.lower} and {corner.upper} V"
            )
        corners[name] = corner
    return Figures(load, top_dbm, corners)


def amplitude(power_dbm: float) -> float:
    """Open-circuit amplitude of the 50 ohm source in volts that gives POWER_DBM, P_in = a^2/(8 R)"""
    return math.sqrt(8 * PORT_OHM * units.dbm_to_watt(power_dbm))


def power_dbm(amplitude_volt: float) -> float:
    """Input power in dBm of the 50 ohm source at an open-circuit amplitude, the inverse of amplitude"""
    return units.watt_to_dbm(amplitude_volt**2 / (8 * PORT_OHM))


def grid_dbm(top_dbm: float) -> list[float]:
    """Input powers 0.05 dB apart from the lowest of the nine levels to the top"""
    span = (LEVELS - 1) * LEVEL_STEP_DB
    steps = round(span / GRID_STEP_DB)
    return [top_dbm - span + GRID_STEP_DB * index for index in range(steps + 1)]


def target(figures: Figures, name: str) -> Target:
    """V_target of corner NAME on the grid, by equation (2), with its slope and meeting amplitudes"""
    corner = figures.corners[name]
    line = (corner.gain_db, figures.load, corner.transconductance, corner.threshold)

    # Take the slope as the line's rise over 1 V of amplitude
    slope = equations.gate_voltage(power_dbm(1.0), *line) - corner.threshold

    # Find where the line leaves V_low and meets V_high
    leaving = amplitude(equations.input_dbm_at(corner.lower, *line))
    meeting = amplitude(equations.input_dbm_at(corner.upper, *line))

    # Sample the clamped line on the grid
    powers = grid_dbm(figures.top_dbm)
    voltages = [equations.target(power, *line, corner.lower, corner.upper) for power in powers]
    amplitudes = np.array([amplitude(power) for power in powers])
    return Target(name, amplitudes, np.array(voltages), corner.lower, corner.upper, slope, leaving, meeting)


def deviation(target: Target, vgb: np.ndarray) -> float:
    """The largest |VGB - V_target| over the grid, unchecked"""
    return float(np.max(np.abs(vgb - target.voltages)))


def worst_error(target: Target, curve: Callable[[np.ndarray], np.ndarray] | Sequence[float]) -> float:
    """The worst error of a curve against V_target over the grid, in volts.

    CURVE is either a rise, a function that takes the amplitudes of the
    grid in volts and returns the lift of VGB above V_low, so that
    VGB = min(V_high, V_low + rise(a)), or VGB itself sampled on the grid.
    A curve that falls more than 1 uV below V_low anywhere on the grid
    breaks the gain row and is refused.
    """
    if callable(curve):
        rise = np.asarray(curve(target.amplitudes), dtype=float)
        if rise.shape != target.amplitudes.shape:
            raise ShapeError(f"the rise gave {rise.size} values for {target.amplitudes.size} grid points")
        vgb = np.minimum(target.upper, target.lower + rise)
    else:
        vgb = np.asarray(curve, dtype=float)
        if vgb.shape != target.amplitudes.shape:
            raise ShapeError(f"the curve holds {vgb.size} values for {target.amplitudes.size} grid points")
    if not np.all(np.isfinite(vgb)):
        raise ShapeError("the curve is not finite everywhere on the grid")

    # Refuse a curve below V_low
    lowest = int(np.argmin(vgb))
    if vgb[lowest] < target.lower - BELOW_FLOOR:
        raise ShapeError(
            f"VGB falls {(target.lower - vgb[lowest]) * 1e6:.2f} uV below V_low at a = "
            f"{target.amplitudes[lowest]:.4f} V, more than the {BELOW_FLOOR * 1e6:g} uV allowed"
        )
    return deviation(target, vgb)


def rise_of(target: Target, shape: Shape, parameters: Sequence[float]) -> Callable[[np.ndarray], np.ndarray]:
    """The shape's lift less its value at the lowest level, so that VGB reads V_low there.

    The gain row holds VGB at or above V_low only over the input range, so
    the floor at no input is free, and VGB may sit below V_low there.
    """
    parameters = np.asarray(parameters, dtype=float)
    floor = shape.lift(target.amplitudes[:1], parameters)[0]

    def rise(amplitudes: np.ndarray) -> np.ndarray:
        return shape.lift(amplitudes, parameters) - floor

    return rise


def square_law(amplitudes: np.ndarray, parameters: np.ndarray) -> np.ndarray:
    """k a^2, with k = exp(p0)"""
    return np.exp(parameters[0]) * amplitudes**2


def exponential(amplitudes: np.ndarray, parameters: np.ndarray) -> np.ndarray:
    """k (exp(a/a0) - 1), with k = exp(p0) and a0 = exp(p1)"""
    return np.exp(parameters[0]) * np.expm1(amplitudes / np.exp(parameters[1]))


def hinge(width: float) -> Callable[[np.ndarray, np.ndarray], np.ndarray]:
    """A softplus knee of width w, slope w ln(1 + exp((a - knee)/w)), with knee = p0 and slope = exp(p1)"""

    def lift(amplitudes: np.ndarray, parameters: np.ndarray) -> np.ndarray:
        return np.exp(parameters[1]) * width * np.logaddexp(0.0, (amplitudes - parameters[0]) / width)

    return lift


def square_starts(target: Target) -> list[list[float]]:
    """The square law that reaches V_high at the meeting amplitude"""
    span = target.upper - target.lower
    return [[math.log(span / target.meeting**2)]]


def exponential_starts(target: Target) -> list[list[float]]:
    """The exponential of a0 at 0.4 of the meeting amplitude, reaching V_high there.

    An a0 of a tenth or a fifth of the meeting amplitude stops the search
    in a worse minimum, so the start sits at 0.4.
    """
    span = target.upper - target.lower
    scale = EXPONENTIAL_START * target.meeting
    return [[math.log(span / math.expm1(target.meeting / scale)), math.log(scale)]]


def hinge_starts(width: float) -> Callable[[Target], list[list[float]]]:
    """The hinge whose knee lies at a_low, at the target's slope"""

    def starts(target: Target) -> list[list[float]]:
        return [[target.leaving, math.log(target.slope)]]

    return starts


SHAPES = (
    Shape("square law, k a^2", square_law, square_starts),
    Shape("exponential, k (exp(a/a0) - 1)", exponential, exponential_starts),
    *(
        Shape(f"hinge with a soft knee {width * 1e3:.0f} mV wide in a", hinge(width), hinge_starts(width))
        for width in KNEE_WIDTHS
    ),
)


def fit(target: Target, shape: Shape, evaluations: int = EVALUATIONS) -> Bound:
    """The least worst error of SHAPE against TARGET.

    Nelder-Mead minimises the worst error from each of the shape's fixed
    starts and then once more from where it stopped, since the simplex of
    a search on the kinks of a maximum tends to shrink before the minimum.
    The least result is the bound. A pass that reaches EVALUATIONS before
    it settles fails.
    """

    # Score a parameter set, with overflow as the worst
    def score(parameters: np.ndarray) -> float:
        with np.errstate(over="ignore", invalid="ignore"):
            rise = rise_of(target, shape, parameters)(target.amplitudes)
        if not np.all(np.isfinite(rise)):
            return math.inf
        return deviation(target, np.minimum(target.upper, target.lower + rise))

    best = None
    used = []
    for start in shape.starts(target):
        point = np.asarray(start, dtype=float)
        for _ in range(PASSES):
            result = optimize.minimize(
                score,
                point,
                method="Nelder-Mead",
                options={
                    "maxfev": evaluations,
                    "maxiter": evaluations,
                    "xatol": PARAMETER_TOLERANCE,
                    "fatol": ERROR_TOLERANCE,
                },
            )
            used.append(result.nfev)
            if result.status != 0:
                raise ShapeError(
                    f"the search of the {shape.name} at {target.corner} did not settle within "
                    f"{evaluations} evaluations from {list(start)}"
                )
            point = result.x

        # Keep the least, the first of equals
        if best is None or result.fun < best.fun:
            best = result

    # Check the best curve as any other
    parameters = tuple(float(value) for value in best.x)
    error = worst_error(target, rise_of(target, shape, parameters))
    return Bound(target.corner, shape.name, error, parameters, sum(used), max(used))


def bounds(root: Path, report: Callable[[str], None] = print) -> tuple[list[Target], list[Bound]]:
    """Each corner's target and the bound of every shape there"""
    figures = read_figures(root)
    targets = [target(figures, name) for name in figures.corners]
    found = []
    for shape in SHAPES:
        for corner in targets:
            bound = fit(corner, shape)
            report(
                f"shape: {shape.name} at {corner.corner}, {bound.error * 1e3:.2f} mV "
                f"after {bound.evaluations} evaluations"
            )
            found.append(bound)
    return targets, found


def table(targets: list[Target], found: list[Bound]) -> str:
    """The bounds, shape by corner, and each corner's line"""
    names = [corner.corner for corner in targets]
    errors = {(bound.shape, bound.corner): bound.error for bound in found}
    lines = [
        "| Rise of VGB above its floor | " + " | ".join(f"{name} (mV)" for name in names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for shape in SHAPES:
        lines.append(
            f"| {shape.name} | " + " | ".join(f"{errors[shape.name, name] * 1e3:.1f}" for name in names) + " |"
        )
    lines += [
        "",
        "| Corner | s (V/V) | a_low (V) | a_high (V) |",
        "|---|---|---|---|",
    ]
    for corner in targets:
        lines.append(f"| {corner.corner} | {corner.slope:.4f} | {corner.leaving:.4f} | {corner.meeting:.4f} |")
    return "\n".join(lines)


def study(root: Path) -> int:
    """Print the shape bounds of the characterised corners"""
    print(f"shape: {len(SHAPES)} shapes at {', '.join(TABLE_CORNERS)} from {FIGURES_FILE}", flush=True)
    try:
        targets, found = bounds(root, lambda message: print(message, flush=True))
    except ShapeError as error:
        print(f"inura shape: {error}", file=sys.stderr)
        return 1
    print()
    print(table(targets, found))
    return 0
