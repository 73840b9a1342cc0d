"""Second staircase from the first one and the local steps"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from inura import driver, fit, ngspice, post, trim
from inura.ngspice import Deck, NgspiceError, run_deck

PROJECT = Path(__file__).resolve().parents[1]
WEIGHTS = PROJECT / "benches" / "sweep_weights.control"
NEIGHBOURS = PROJECT / "benches" / "neighbours.control"

# A tt die near the sized block's: V_target meets V_low about 8.1 dB and V_high about 1 dB below the top.
# Its gain falls linearly, 1 dB from V_high to V_low.
BIASES = [round(0.3 + 0.01 * index, 2) for index in range(61)]
DIE = post.Die(
    fit.Line(0.0432, 0.3477, (0.4477, 0.7738), 60, 3),
    BIASES,
    [6.37 - (0.7738 - bias) / (0.7738 - 0.5369) for bias in BIASES],
    0.7738,
    0.5369,
    6.37,
    11.1,
    -2.6,
)
LOW_MEETING = DIE.meeting_dbm(DIE.lower) - DIE.top_dbm
HIGH_MEETING = DIE.meeting_dbm(DIE.upper) - DIE.top_dbm

# The tracking deck's holds in their order, and the held powers inside the range in rising order
HOLD_OFFSETS = (-10.0, 0.0, -10.0, -20.0, -17.5, -15.0, -12.5, LOW_MEETING, -7.5, -5.0, -2.5, HIGH_MEETING, 6.0)
HELD = tuple(sorted(offset for offset in set(HOLD_OFFSETS) if offset <= 0))
LOW_INDEX = HELD.index(LOW_MEETING)
HIGH_INDEX = HELD.index(HIGH_MEETING)

# V_i of the three corners of a made-up sweep, rising
CORNER_VI = {"ff": 0.3027, "tt": 0.3477, "ss": 0.3994}


def target(offset: float) -> float:
    return DIE.target(DIE.top_dbm + offset)


def staircase(errors: dict[float, float], floor: float = 2e-3) -> list[float]:
    """VGB of each hold in hold order: V_target plus ERRORS by power, FLOOR at the other powers below V_low's meeting"""
    vgbs = []
    for offset in HOLD_OFFSETS:
        extra = errors.get(offset, floor if offset < LOW_MEETING else 0.0)
        vgbs.append(target(min(offset, 0.0)) + extra)
    return vgbs


def sweep_corner(name: str, steps: dict[int, dict[float, float]], offsets=HELD, threshold=None) -> trim.SweepCorner:
    """A made-up sweep corner whose VGB rises from code to code by STEPS[code][power], 3 mV where not given"""
    rows = []
    for code in trim.CODES:
        row = []
        for offset in offsets:
            rise = sum(steps.get(below, {}).get(offset, 3e-3) for below in range(code))
            row.append(0.55 + 0.02 * offsets.index(offset) + rise)
        rows.append(tuple(row))
    return trim.SweepCorner(name, threshold or CORNER_VI[name], 0.0, tuple(offsets), tuple(rows))


def sweep(steps: dict[int, dict[float, float]]) -> tuple[trim.SweepCorner, ...]:
    """The same made-up sweep at ff, tt and ss"""
    return tuple(sweep_corner(name, steps) for name in CORNER_VI)


# ngspice's rule


def write_sweep(folder: Path, corners) -> Path:
    path = folder / "code_sweep.control"
    path.write_text(trim.sweep_text(corners, "2026-12-25"))
    return path


EXPECT = ("first_error_mv", "first_lowest", "predicted_gain_mv", "candidate_second", "staircase_reason", "staircase_count")

DECK = """Rule {name}
r1 a 0 1
v1 a 0 1
.control
set benches = {benches}
setplot const
compose staircase_offsets values {offsets}
compose staircase_vgb values {vgbs}
{constants}
source {sweep}
source {weights}
source {neighbours}
quit
.endc
.end
"""


def run_neighbours(tmp_path, name, first, vgbs, corners, die=DIE, threshold="1e-3", offsets=HOLD_OFFSETS, sweep_file=None):
    """Run benches/neighbours.control on a staircase and a sweep of the test's own"""
    constants = {
        "slope": die.line.transconductance, "threshold": die.line.threshold, "upper": die.upper, "lower": die.lower,
        "top_gain": die.gain, "load_line": die.load, "top_dbm": die.top_dbm, "candidate_first": first,
        "neighbour_threshold": threshold,
    }
    text = DECK.format(
        name=name,
        benches=PROJECT / "benches",
        offsets=trim.values_text(offsets),
        vgbs=trim.values_text(vgbs),
        constants="\n".join(f"let {key} = {value}" for key, value in constants.items()),
        sweep=sweep_file or write_sweep(tmp_path, corners),
        weights=WEIGHTS,
        neighbours=NEIGHBOURS,
    )
    values = run_deck(Deck(name, text, EXPECT), root=tmp_path)
    print(f"{name}: { {key: value for key, value in values.items() if not key.startswith('sweep_weight')} }")
    return values


@dataclass(frozen=True)
class Both:
    """The decision of ngspice's rule and of the Python twin on one case"""

    deck: dict[str, float]
    python: trim.Decision


def both(tmp_path, name, first, vgbs, corners, **options) -> Both:
    """Run both rules and check that they agree"""
    deck = run_neighbours(tmp_path, name, first, vgbs, corners, **options)
    threshold = float(options.get("threshold", "1e-3"))
    python = trim.decide(options.get("die", DIE), first, options.get("offsets", HOLD_OFFSETS), vgbs, corners, threshold)
    print(f"{name}: python {python}")
    assert (deck["candidate_second"], deck["staircase_reason"], deck["staircase_count"]) == (
        python.second, python.reason, python.count
    )
    assert deck["first_error_mv"] == pytest.approx(python.first_error * 1e3, abs=1e-4)
    assert deck["predicted_gain_mv"] == pytest.approx(python.gain * 1e3, abs=1e-4)
    assert deck["gain_row_lowest"] == pytest.approx(python.gain_row_lowest, abs=2e-6)
    for prediction in python.predictions:
        assert deck[f"predicted_error_code{prediction.code}_mv"] == pytest.approx(prediction.error * 1e3, abs=1e-4)
        assert deck[f"predicted_lowest_code{prediction.code}"] == pytest.approx(prediction.lowest, abs=2e-6)
    return Both(deck, python)


def decision(result: Both) -> tuple[int, int]:
    return result.python.second, result.python.reason


# A first code 10 mV above V_target at V_low's meeting and on it elsewhere, with its floor 2 mV above V_low
FIRST = staircase({LOW_MEETING: 10e-3})


def gains(below: float | None = None, above: float | None = None) -> dict[int, dict[float, float]]:
    """Steps that make code 2 or code 4 better than code 3 by BELOW or ABOVE at V_low's meeting, and 0 V elsewhere"""
    steps = {code: {offset: 0.0 for offset in HELD} for code in trim.CODES[:-1]}
    steps[2][LOW_MEETING] = 0.0 if below is None else below
    steps[3][LOW_MEETING] = 0.0 if above is None else -above
    return steps


def test_first_error_by_hand(tmp_path):
    # The worst distance lies at V_low's meeting, 10 mV above V_target
    result = both(tmp_path, "hand", 3, FIRST, sweep(gains()))
    assert result.python.first_error == pytest.approx(10e-3, abs=1e-9)
    assert result.python.first_lowest == pytest.approx(DIE.lower + 2e-3, abs=1e-12)
    assert decision(result) == (-1, 1)


@pytest.mark.parametrize("gain, runs", [(1.5e-3, True), (0.5e-3, False), (1.001e-3, True), (0.999e-3, False)])
def test_neighbour_predicted_better_just_past_the_threshold(tmp_path, gain, runs):
    result = both(tmp_path, f"gain_{round(gain * 1e6)}", 3, FIRST, sweep(gains(below=gain)))
    assert result.python.gain == pytest.approx(gain if runs else 0.0, abs=1e-9)
    assert decision(result) == ((2, 2) if runs else (-1, 1))


def test_neighbour_above_predicted_better(tmp_path):
    result = both(tmp_path, "above", 3, FIRST, sweep(gains(above=1.5e-3)))
    assert decision(result) == (4, 2)


@pytest.mark.parametrize("below, above, second", [(2e-3, 3e-3, 4), (3e-3, 2e-3, 2), (2.5e-3, 2.5e-3, 2)])
def test_better_of_two_neighbours_in_either_order(tmp_path, below, above, second):
    result = both(tmp_path, f"two_{round(below * 1e4)}_{round(above * 1e4)}", 3, FIRST, sweep(gains(below, above)))
    assert decision(result) == (second, 2)
    assert result.python.gain == pytest.approx(max(below, above), abs=1e-9)


def test_neighbour_predicted_below_v_low_does_not_run(tmp_path):
    # Code 2 gains 3 mV at V_low's meeting, but its floor step of 2.5 mV puts its lowest level 0.5 mV under V_low
    steps = gains(below=3e-3)
    for offset in HELD[:LOW_INDEX]:
        steps[2][offset] = 2.5e-3
    result = both(tmp_path, "below_v_low", 3, FIRST, sweep(steps))
    assert result.python.predictions[0].lowest == pytest.approx(DIE.lower - 0.5e-3, abs=1e-9)
    assert decision(result) == (-1, 1)


@pytest.mark.parametrize("margin, runs", [(1e-6, True), (-1e-6, False)])
def test_neighbour_lowest_level_just_past_v_low(tmp_path, margin, runs):
    steps = gains(below=3e-3)
    for offset in HELD[:LOW_INDEX]:
        steps[2][offset] = 2e-3 - margin
    result = both(tmp_path, f"neighbour_floor_{'above' if runs else 'below'}", 3, FIRST, sweep(steps))
    assert decision(result) == ((2, 2) if runs else (-1, 1))


def test_first_code_under_v_low_runs_the_code_above_for_the_gain_row(tmp_path):
    # The first code's floor lies 0.5 mV under V_low, and code 4 reads 5 mV worse at V_low's meeting
    first = staircase({LOW_MEETING: 10e-3}, floor=-0.5e-3)
    steps = gains()
    for offset in HELD[:LOW_INDEX]:
        steps[3][offset] = 2.7e-3
    steps[3][LOW_MEETING] = 5e-3
    result = both(tmp_path, "under_v_low", 3, first, sweep(steps))
    assert decision(result) == (4, 3)
    assert result.python.predictions[1].error == pytest.approx(15e-3, abs=1e-9)

    # Choose between the two staircases by the post script's rule, code 4 for the gain row
    above = [vgb + trim.local_steps(sweep(steps), [0, 1, 0], 3, [offset])[0] if offset <= 0 else vgb
             for offset, vgb in zip(HOLD_OFFSETS, first)]
    candidates = [post.curve_figures(DIE, code, holds(vgbs)) for code, vgbs in ((3, first), (4, above))]
    print(f"candidates {candidates}")
    assert candidates[0].gain_deviation_db > post.GAIN_LIMIT_DB >= candidates[1].gain_deviation_db
    assert candidates[1].tracking_error_mv > candidates[0].tracking_error_mv + 4.9
    assert post.choose(candidates).code == 4


def holds(vgbs):
    """Holds of the deck's order with the given VGB, for the post script's figures"""
    return [post.Hold(0.0, 0.0, offset, vgb, 0.0, 0.0, 100e-6, 20e-3 if offset == 0 else 9e-3, 1.3)
            for offset, vgb in zip(HOLD_OFFSETS, vgbs)]


def floor_steps(step: float) -> dict[int, dict[float, float]]:
    """Steps of STEP at every power below V_low's meeting, from each code to the next, and none at the meeting"""
    steps = gains()
    for code in trim.CODES[:-1]:
        for offset in HELD[:LOW_INDEX]:
            steps[code][offset] = step
    return steps


@pytest.mark.parametrize("margin, second", [(-1e-6, (4, 3)), (1e-6, (-1, 1))])
def test_first_code_just_past_v_low(tmp_path, margin, second):
    first = staircase({LOW_MEETING: 10e-3}, floor=margin)
    result = both(tmp_path, f"first_floor_{'under' if margin < 0 else 'over'}", 3, first, sweep(floor_steps(2.7e-3)))
    assert decision(result) == second


def test_gain_row_climbs_to_the_first_code_predicted_to_hold_v_low(tmp_path):
    # The floor lies 4 mV under V_low, and each code lifts it 2.7 mV, so code 4
    # is predicted 1.3 mV under V_low and code 5 1.4 mV over it
    first = staircase({LOW_MEETING: 10e-3}, floor=-4e-3)
    result = both(tmp_path, "climb", 3, first, sweep(floor_steps(2.7e-3)))
    assert decision(result) == (5, 3)
    assert result.python.gain_row_lowest == pytest.approx(DIE.lower + 1.4e-3, abs=1e-9)
    assert result.deck["gain_row_lowest"] == pytest.approx(DIE.lower + 1.4e-3, abs=2e-6)


@pytest.mark.parametrize("margin, second", [(1e-6, 4), (-1e-6, 5)])
def test_gain_row_climb_just_past_v_low(tmp_path, margin, second):
    # Code 4 is predicted 1 uV over or under V_low, one floor step of 2.7 mV above the first code
    first = staircase({LOW_MEETING: 10e-3}, floor=-2.7e-3 + margin)
    result = both(tmp_path, f"climb_{'over' if margin > 0 else 'under'}", 3, first, sweep(floor_steps(2.7e-3)))
    assert decision(result) == (second, 3)


def test_gain_row_climbs_to_code_7_where_no_code_holds_v_low(tmp_path):
    first = staircase({LOW_MEETING: 10e-3}, floor=-4e-3)
    result = both(tmp_path, "climb_to_7", 3, first, sweep(floor_steps(0.5e-3)))
    assert decision(result) == (7, 3)
    assert result.python.gain_row_lowest == pytest.approx(DIE.lower - 2e-3, abs=1e-9)


def test_first_code_7_under_v_low_has_no_code_above(tmp_path):
    first = staircase({LOW_MEETING: 10e-3}, floor=-0.5e-3)
    result = both(tmp_path, "code7_under_v_low", 7, first, sweep(gains()))
    assert decision(result) == (-1, 4)
    assert [prediction.code for prediction in result.python.predictions] == [6]


def test_first_code_0_predicts_only_the_code_above(tmp_path):
    result = both(tmp_path, "code0", 0, FIRST, sweep(gains()))
    assert [prediction.code for prediction in result.python.predictions] == [1]
    assert "predicted_error_code-1_mv" not in result.deck


def test_review_tt_die_at_code_2_also_runs_code_1(tmp_path):
    # Review finding M1: the die runs code 2 first and reads 26.9 mV at a_low
    # and -20.4 mV at V_high's meeting. Steps of 5.1 mV from code 1 to 2 at
    # a_low and 3.9 mV at V_high's meeting, and 2.7 mV on the floor, predict
    # code 1 at 21.8 and -24.3 mV, 2.6 mV better by hand.
    first = staircase({LOW_MEETING: 26.9e-3, HIGH_MEETING: -20.4e-3}, floor=5e-3)
    steps = {code: {offset: 2.7e-3 for offset in HELD} for code in trim.CODES[:-1]}
    steps[1].update({LOW_MEETING: 5.1e-3, HIGH_MEETING: 3.9e-3})
    for offset in HELD[LOW_INDEX + 1 : HIGH_INDEX]:
        steps[1][offset] = 4.0e-3
    steps[1][0.0] = 1.0e-3
    result = both(tmp_path, "review_tt", 2, first, sweep(steps))
    assert result.python.first_error == pytest.approx(26.9e-3, abs=1e-9)
    assert result.python.predictions[0].error == pytest.approx(24.3e-3, abs=1e-9)
    assert decision(result) == (1, 2)
    assert result.python.gain == pytest.approx(2.6e-3, abs=1e-9)


# Local steps between the sweep's powers and corners


def test_local_steps_between_the_sweep_s_powers_by_hand():
    # Steps of 4 mV at -10 dB and 8 mV at -7.5 dB give 6.4 mV at -8.5 dB, linear in dB, and the end values beyond the ends
    corner = sweep_corner("tt", {3: {-10.0: 4e-3, -7.5: 8e-3}}, offsets=(-20.0, -10.0, -7.5, 0.0))
    found = trim.local_steps([corner], [1.0], 3, [-8.5, -25.0, 3.0])
    print(f"steps {found}")
    assert found == pytest.approx([6.4e-3, 3e-3, 3e-3], abs=1e-12)


def test_weights_by_hand_and_beyond_the_corners():
    corners = sweep(gains())
    # A V_i of 0.36 V lies 12.3 of 51.7 mV from tt to ss
    assert trim.weights(corners, 0.36) == pytest.approx([0.0, 1 - 12.3 / 51.7, 12.3 / 51.7], abs=1e-12)
    assert trim.weights(corners, 0.2) == [1.0, 0.0, 0.0]
    assert trim.weights(corners, 0.5) == [0.0, 0.0, 1.0]
    assert trim.weights(corners, CORNER_VI["tt"]) == [0.0, 1.0, 0.0]


@pytest.mark.parametrize("threshold", [0.2, 0.3027, 0.33, 0.3477, 0.36, 0.3994, 0.5])
def test_weights_of_both_rules_agree(tmp_path, threshold):
    corners = sweep(gains())
    die = replace(DIE, line=replace(DIE.line, threshold=threshold))
    values = run_neighbours(tmp_path, f"weights_{round(threshold * 1e4)}", 3, FIRST, corners, die=die)
    # echo prints six digits
    found = [values[f"sweep_weight_{corner.name}"] for corner in corners]
    assert found == pytest.approx(trim.weights(corners, threshold), abs=1e-6)


def test_steps_weighed_between_two_corners(tmp_path):
    # tt steps 2 mV and ss 6 mV at V_low's meeting from code 2 to 3, and the die a quarter of the way from tt to ss
    corners = (
        sweep_corner("ff", gains(), threshold=0.30),
        sweep_corner("tt", gains(below=2e-3), threshold=DIE.line.threshold - 0.01),
        sweep_corner("ss", gains(below=6e-3), threshold=DIE.line.threshold + 0.03),
    )
    result = both(tmp_path, "weighed", 3, FIRST, corners)
    # 0.75 x 2 + 0.25 x 6 = 3 mV by hand
    assert result.python.gain == pytest.approx(3e-3, abs=1e-9)
    assert decision(result) == (2, 2)


# Missing, garbled and short sweeps


def sweep_file_with(tmp_path, change) -> Path:
    path = write_sweep(tmp_path, sweep(gains()))
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)
    return path


SWEEP_CHANGES = {
    "missing_code": lambda text: "\n".join(line for line in text.splitlines() if "sweep_vgb_tt_code5 " not in line),
    "garbled_value": lambda text: text.replace("compose sweep_vgb_ss_code2 values (", "compose sweep_vgb_ss_code2 values (0.5x", 1),
    "short_code": lambda text: "\n".join(
        line.rsplit(" ", 1)[0] if line.startswith("compose sweep_vgb_ff_code4 ") else line for line in text.splitlines()
    ),
    "falling_powers": lambda text: text.replace("compose sweep_offsets_tt values (-20) (-17.5)", "compose sweep_offsets_tt values (-17.5) (-20)"),
    "missing_corner_list": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("set sweep_corners")),
}


@pytest.mark.parametrize("name", sorted(SWEEP_CHANGES))
def test_missing_garbled_or_short_sweep_fails_in_both_rules(tmp_path, name):
    path = sweep_file_with(tmp_path, SWEEP_CHANGES[name])
    with pytest.raises(trim.TrimError) as caught:
        trim.read_sweep(path)
    print(f"python: {caught.value}")
    with pytest.raises(NgspiceError) as caught:
        run_neighbours(tmp_path, f"sweep_{name}", 3, FIRST, (), sweep_file=path)
    print(f"ngspice: {caught.value}")


def test_sweep_file_reads_back(tmp_path):
    corners = sweep(gains(below=1.5e-3))
    found = trim.read_sweep(write_sweep(tmp_path, corners[::-1]))
    assert [corner.name for corner in found] == ["ff", "tt", "ss"]
    for read, written in zip(found, corners):
        assert (read.name, read.threshold, read.code_offset) == (written.name, written.threshold, written.code_offset)
        assert read.offsets == pytest.approx(written.offsets, abs=1e-8)
        for row, written_row in zip(read.vgb, written.vgb):
            assert row == pytest.approx(written_row, abs=1e-9)


@pytest.mark.parametrize("first, vgbs", [(-1, FIRST), (8, FIRST), (3, FIRST[:1])], ids=["code_below", "code_above", "one_hold"])
def test_garbled_staircase_fails_in_both_rules(tmp_path, first, vgbs):
    corners = sweep(gains())
    offsets = HOLD_OFFSETS[: len(vgbs)]
    with pytest.raises(trim.TrimError):
        trim.decide(DIE, first, offsets, vgbs, corners)
    with pytest.raises(NgspiceError):
        run_neighbours(tmp_path, f"staircase_{first}_{len(vgbs)}", first, vgbs, corners, offsets=offsets)


# First code


@pytest.mark.parametrize(
    "knee, offset, code", [(1.52, -0.52, 1), (1.0, 0.49, 1), (1.0, 0.5, 2), (0.2, -0.9, 0), (6.8, 0.9, 7)]
)
def test_first_code_rounds_within_the_range(knee, offset, code):
    assert trim.first_code(knee, offset) == code


def test_first_code_of_a_garbled_knee_fails():
    with pytest.raises(trim.TrimError):
        trim.first_code(math.nan, 0.1)


# The prediction of code 4 from code 3 on the schematic, review finding M2

CASES = PROJECT / "tests" / "cases"
SWEEP_CASE = CASES / "code_sweep_2026-12-25.control"


def case_run(name: str) -> dict[str, float]:
    """The values of a forced run that inura calibrate neighbours kept as a test case"""
    path = CASES / f"forced_tt_{name}.txt"
    return ngspice.parse_output(path.name, path.read_text(), "", 0, ("hold_count", "candidate_first"))


def case_staircase(values: dict[str, float], code: int) -> tuple[list[float], list[float]]:
    """The hold offsets and VGB of one code's staircase in hold order, from the deck's means"""
    count = int(values["hold_count"])
    offsets = [values[f"hold_offset_db{hold}"] for hold in range(1, count + 1)]
    return offsets, [values[f"vgb_code{code}_hold{hold}"] for hold in range(1, count + 1)]


# The draw's own steps differ from the nominal sweep's, and this case misses, as signoff/pending lists
STEP_MISS = "test:prediction_step_mismatch"


@pytest.mark.parametrize(
    "die", ["nominal", pytest.param("seed3", marks=pytest.mark.xfail(strict=True, reason=f"listed as {STEP_MISS}"))]
)
def test_prediction_of_code_4_from_code_3_within_the_threshold(die):
    first, second = case_run(f"{die}_code3"), case_run(f"{die}_code4")
    assert (first["candidate_first"], second["candidate_first"]) == (3, 4)
    squares = driver.driver_geometry(PROJECT).squares
    decision = trim.decide(post.die_from(first, squares), 3, *case_staircase(first, 3), trim.read_sweep(SWEEP_CASE))
    predicted = {prediction.code: prediction.error for prediction in decision.predictions}[4]
    measured = second["candidate_error_code4_mv"] * 1e-3
    print(
        f"{die}: code 3 measured {first['candidate_error_code3_mv']:.2f} mV, code 4 predicted {predicted * 1e3:.2f} mV "
        f"(the deck's {first['predicted_error_code4_mv']:.2f} mV) and measured {measured * 1e3:.2f} mV"
    )

    # The Python twin reads the deck's own prediction on the same run
    assert predicted * 1e3 == pytest.approx(first["predicted_error_code4_mv"], abs=0.05)
    assert abs(predicted - measured) <= trim.NEIGHBOUR_THRESHOLD


def test_the_missed_case_is_listed():
    rows = [line.split()[0] for line in (PROJECT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    assert STEP_MISS in rows


def test_control_files_take_no_path_from_root():
    # Sign-off puts the project's path in place of $ROOT in a deck's own text, never in a file that it sources
    for path in sorted((PROJECT / "benches").glob("*.control")):
        commands = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
        print(f"{path.name}: {len(commands)} command lines")
        assert not any("$ROOT" in line for line in commands), path.name
