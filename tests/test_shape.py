"""Shape bounds of the VGB curve"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from inura import cli, shape
from inura.shape import ShapeError

ROOT = Path(__file__).resolve().parents[1]

# Characterisation figures that the plan's table used
# Read a frozen copy, since inura characterise rewrites the one in benches/.
PLAN_ROOT = ROOT / "tests" / "cases" / "plan_figures"
CORNERS = ("tt", "ss", "ff")

# The plan's slope in V/V and the amplitudes in V where the target leaves V_low and meets V_high
PLAN_LINES = {"tt": (1.013, 0.187, 0.421), "ss": (1.063, 0.169, 0.377), "ff": (0.955, 0.206, 0.470)}

# The plan's bounds in mV at tt, ss and ff, in the order of shape.SHAPES
PLAN_BOUNDS = ((37.2, 34.8, 39.1), (24.7, 23.0, 27.0), (8.4, 8.7, 8.1), (14.9, 15.0, 14.4))
AGREEMENT_MV = 0.5


@pytest.fixture(scope="module")
def figures():
    return shape.read_figures(PLAN_ROOT)


@pytest.fixture(scope="module")
def targets(figures):
    return {name: shape.target(figures, name) for name in CORNERS}


@pytest.fixture(scope="module")
def found(targets):
    return {
        (index, name): shape.fit(targets[name], item) for index, item in enumerate(shape.SHAPES) for name in CORNERS
    }


def rising_points(target):
    """Two grid points where V_target lies well clear of both clamps"""
    inside = np.flatnonzero((target.voltages > target.lower + 0.02) & (target.voltages < target.upper - 0.02))
    return int(inside[0]), int(inside[-1])


# The target's line


@pytest.mark.parametrize("name", CORNERS)
def test_slope_and_meeting_amplitudes(targets, name):
    # The plan's tt slope of 1.013 lies 0.64e-3 above the file's 1.0124, so hold the slope to 1e-3
    target = targets[name]
    slope, leaving, meeting = PLAN_LINES[name]
    print(f"{name}: s {target.slope:.4f} V/V, a_low {target.leaving:.4f} V, a_high {target.meeting:.4f} V")
    assert target.slope == pytest.approx(slope, abs=1e-3)
    assert target.leaving == pytest.approx(leaving, abs=0.5e-3)
    assert target.meeting == pytest.approx(meeting, abs=0.5e-3)


def test_grid_and_target_by_hand(targets):
    # The 50 ohm source gives P_in = a^2/400 ohm, so -22.5 dBm and -2.5 dBm are 47.43 mV and 474.3 mV
    target = targets["tt"]
    print(f"{target.amplitudes.size} points from {target.amplitudes[0]:.6f} V to {target.amplitudes[-1]:.6f} V")
    assert target.amplitudes.size == 401
    assert target.amplitudes[0] == pytest.approx(math.sqrt(400 * 10 ** (-5.25)), rel=1e-12)
    assert target.amplitudes[-1] == pytest.approx(math.sqrt(400 * 10 ** (-3.25)), rel=1e-12)

    # Write out V_i + sqrt(2 G / Z_opt) a / (20 G_m) at -7.5 dBm, 300 steps up the grid
    hand = 0.347665 + math.sqrt(2 * 10**0.627666 / 11.10) / (20 * 0.0431838) * math.sqrt(400 * 10 ** (-3.75))
    print(f"V_target at -7.5 dBm {target.voltages[300]:.6f} V against {hand:.6f} V by hand")
    assert target.voltages[300] == pytest.approx(hand, abs=1e-9)


# Worst error of a curve


@pytest.mark.parametrize("name", CORNERS)
def test_hinge_target_reads_no_error(targets, name):
    target = targets[name]
    sampled = shape.worst_error(target, target.voltages)
    rise = shape.worst_error(target, lambda amplitudes: target.slope * np.maximum(amplitudes - target.leaving, 0))
    print(f"{name}: target sampled {sampled * 1e3:.3g} mV, as a rise {rise * 1e3:.3g} mV")
    assert sampled == 0
    assert rise < 1e-9


@pytest.mark.parametrize("name", CORNERS)
def test_constant_floor_reads_the_span(targets, name):
    # V_target reaches V_high below the top at every corner, so VGB held at V_low is V_high - V_low off there
    target = targets[name]
    error = shape.worst_error(target, lambda amplitudes: np.zeros_like(amplitudes))
    print(f"{name}: VGB at V_low reads {error * 1e3:.3f} mV against {(target.upper - target.lower) * 1e3:.3f} mV")
    assert target.meeting < target.amplitudes[-1]
    assert error == pytest.approx(target.upper - target.lower, abs=1e-12)


def test_worst_error_takes_either_order(targets):
    target = targets["tt"]
    first, second = rising_points(target)
    errors = []
    for above, below in ((2e-3, 3e-3), (3e-3, 2e-3)):
        curve = target.voltages.copy()
        curve[first] += above
        curve[second] -= below
        errors.append(shape.worst_error(target, curve))
    print(f"+2 then -3 mV reads {errors[0] * 1e3:.6f} mV, +3 then -2 mV reads {errors[1] * 1e3:.6f} mV")
    assert errors[0] == pytest.approx(3e-3, abs=1e-12)
    assert errors[1] == pytest.approx(3e-3, abs=1e-12)


def test_dip_of_1_mv_below_v_low_is_refused(targets):
    target = targets["tt"]

    def rise(amplitudes):
        return np.where(amplitudes < target.leaving, -1e-3, target.slope * (amplitudes - target.leaving))

    with pytest.raises(ShapeError, match="below V_low") as caught:
        shape.worst_error(target, rise)
    print(caught.value)


@pytest.mark.parametrize("dip, refused", [(0.99e-6, False), (1.01e-6, True)], ids=["0.99_uV", "1.01_uV"])
def test_just_past_the_floor_tolerance(targets, dip, refused):
    target = targets["ss"]
    curve = target.voltages.copy()
    curve[0] = target.lower - dip
    if refused:
        with pytest.raises(ShapeError, match="below V_low") as caught:
            shape.worst_error(target, curve)
        print(caught.value)
    else:
        error = shape.worst_error(target, curve)
        print(f"{dip * 1e6:.2f} uV below V_low reads {error * 1e6:.2f} uV")
        assert error == pytest.approx(dip, abs=1e-12)


def test_dip_below_v_low_reports_its_depth_and_amplitude(targets):
    # Dip 10 uV at the lowest level and 25 uV at -21.5 dBm, where a = 20 x 10^-2.575 = 0.0532 V by hand
    target = targets["tt"]
    curve = target.voltages.copy()
    curve[0] = target.lower - 10e-6
    curve[20] = target.lower - 25e-6
    with pytest.raises(ShapeError, match="below V_low") as caught:
        shape.worst_error(target, curve)
    print(caught.value)

    # Read the deeper dip and its amplitude out of the message
    found = re.search(r"falls (\S+) uV below V_low at a = (\S+) V", str(caught.value))
    assert found is not None
    assert float(found.group(1)) == pytest.approx(25.0, abs=0.01)
    assert float(found.group(2)) == pytest.approx(0.0532, abs=1e-4)


@pytest.mark.parametrize(
    "curve",
    [
        lambda target: target.voltages[:-1],
        lambda target: np.where(target.amplitudes > 0.3, np.nan, target.voltages),
    ],
    ids=["one_point_short", "nan"],
)
def test_garbled_curve_fails(targets, curve):
    with pytest.raises(ShapeError) as caught:
        shape.worst_error(targets["tt"], curve(targets["tt"]))
    print(caught.value)


# Bounds


@pytest.mark.parametrize("index", range(len(shape.SHAPES)), ids=["square", "exponential", "hinge_20", "hinge_40"])
@pytest.mark.parametrize("name", CORNERS)
def test_bound_against_the_plan(found, index, name):
    # The plan's exponential at ff, 27.0 mV, lies 0.67 mV above a curve that the search finds and
    # worst_error checks, so hold that figure from above only
    bound = found[index, name]
    plan = PLAN_BOUNDS[index][CORNERS.index(name)]
    print(f"{bound.shape} at {name}: {bound.error * 1e3:.2f} mV against the plan's {plan} mV")
    assert bound.error * 1e3 <= plan + AGREEMENT_MV
    if (index, name) != (1, "ff"):
        assert bound.error * 1e3 >= plan - AGREEMENT_MV


def exponential_from(fractions):
    """The exponential searched from a0 at each of FRACTIONS of the meeting amplitude"""
    exponential = shape.SHAPES[1]

    def starts(target):
        span = target.upper - target.lower
        return [
            [math.log(span / math.expm1(1 / fraction)), math.log(fraction * target.meeting)] for fraction in fractions
        ]

    return shape.Shape(exponential.name, exponential.lift, starts)


def test_fit_takes_the_least_in_either_order(targets):
    # a0 at a tenth of the meeting amplitude stops about 39 mV above a0 at 0.4 of it
    target = targets["tt"]
    forward = shape.fit(target, exponential_from((0.1, 0.4)))
    backward = shape.fit(target, exponential_from((0.4, 0.1)))
    alone = shape.fit(target, exponential_from((0.1,)))
    print(f"starts in order {forward.error * 1e3:.6f} mV, reversed {backward.error * 1e3:.6f} mV, 0.1 alone {alone.error * 1e3:.3f} mV")
    assert backward.error == pytest.approx(forward.error, abs=1e-9)
    assert alone.error > forward.error + 0.03


@pytest.mark.parametrize("name", CORNERS)
def test_one_start_a_shape_reaches_the_bound_of_many(targets, found, name):
    # The starts that the search used before give the same bound as its one start
    many = [
        exponential_from((0.1, 0.2, 0.4, 0.8)),
        *(
            shape.Shape(item.name, item.lift, lambda target, width=width: [
                [target.leaving + offset * width, math.log(scale * target.slope)]
                for offset in (-1, 0, 1, 2)
                for scale in (1.0, 1.2)
            ])
            for item, width in zip(shape.SHAPES[2:], shape.KNEE_WIDTHS)
        ),
    ]
    square = shape.SHAPES[0]
    span = targets[name].upper - targets[name].lower
    many.insert(0, shape.Shape(square.name, square.lift, lambda target: [
        [math.log(span / (scale * target.meeting) ** 2)] for scale in (0.5, 1.0, 2.0)
    ]))
    for index, item in enumerate(many):
        bound = shape.fit(targets[name], item)
        print(f"{item.name} at {name}: one start {found[index, name].error * 1e3:.4f} mV, many {bound.error * 1e3:.4f} mV")
        assert found[index, name].error == pytest.approx(bound.error, abs=1e-6)


def test_just_past_the_evaluation_limit(found, targets):
    # A pass that settles on its last allowed evaluation still reaches the limit, so the limit must exceed it
    bound = found[0, "tt"]
    inside = shape.fit(targets["tt"], shape.SHAPES[0], bound.longest + 1)
    print(f"{bound.longest + 1} evaluations a pass: {inside.error * 1e3:.4f} mV")
    assert inside.error == bound.error
    with pytest.raises(ShapeError, match="did not settle") as caught:
        shape.fit(targets["tt"], shape.SHAPES[0], bound.longest)
    print(caught.value)


# Figures file


def garble(text: str, old: str, new: str) -> str:
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize(
    "change, message",
    [
        (None, "cannot read"),
        (lambda text: text + "gain_db 6.2\n", "cannot parse"),
        (lambda text: garble(text, "stage_gm = 0.0388406\n", ""), "corner ss has no stage_gm"),
        (lambda text: garble(text, "v_low = 0.536948", 'v_low = "0.536948"'), "must be a number"),
        (lambda text: garble(text, "gain_db = 6.951", "gain_db = nan"), "must be finite"),
        (lambda text: garble(text, "z_opt = 11.10", "z_opt = 0.0"), "z_opt must be positive"),
        (lambda text: garble(text, "[corner.ff]", "[corner.fx]"), r"no \[corner.ff\] table"),
        (lambda text: garble(text, "v_high = 0.7997", "v_high = 0.5"), "stage_vi < v_low < v_high"),
    ],
    ids=[
        "missing", "garbled", "no_stage_gm", "text_value", "nan_gain", "zero_z_opt", "no_ff", "v_high_below_v_low",
    ],
)
def test_bad_figures_file_fails(tmp_path, change, message):
    if change is not None:
        path = tmp_path / shape.FIGURES_FILE
        path.parent.mkdir(parents=True)
        path.write_text(change((PLAN_ROOT / shape.FIGURES_FILE).read_text()))
    with pytest.raises(ShapeError, match=message) as caught:
        shape.read_figures(tmp_path)
    print(caught.value)


def test_command_without_figures_fails(tmp_path, capsys):
    assert cli.main(["shape", "--root", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "inura shape: cannot read" in printed.err
    assert "|" not in printed.out
