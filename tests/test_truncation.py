"""Truncation tolerance on the tracking staircase"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from inura import truncation
from inura.convergence import ConvergenceError, Figures
from inura.ngspice import Deck, run_deck
from inura.simulation import Settings
from inura.truncation import Staircase

PROJECT = Path(__file__).resolve().parents[1]
STAIRCASE = PROJECT / "benches" / "staircase.control"

# Meeting powers against the top that the bench's own rule orders
MEETINGS = [(-8.12, -1.07), (-7.25, -0.09), (-23.0, 0.4), (-20.0, -12.5)]

# The bench's staircase on meetings of its own
DECK = """Staircase order
venvelope envelope 0 pwl(0 0 1e-6 0)
renvelope envelope 0 1
.control
setplot const
let top_amplitude = 0.468846
let hold_first = 0.3e-6
let hold_step = 0.3e-6
let hold_level = 0.15e-6
let hold_edge = 1e-9
let hold_scale = {scale}
let meeting_low = {low}
let meeting_high = {high}
source {control}
quit
.endc
.end
"""

FIGURES = Figures(vgb=0.600, current=0.0120, residue=0.0004, stress=1.250)
CORNERS = tuple(truncation.CODES)


def staircase(error=0.025, iterations=1000, count=13, **shift) -> Staircase:
    """A run of COUNT holds, the last one moved by SHIFT"""
    holds = [FIGURES] * (count - 1)
    holds.append(
        Figures(
            FIGURES.vgb + shift.get("vgb", 0.0),
            FIGURES.current * (1 + shift.get("current", 0.0)),
            FIGURES.residue + shift.get("residue", 0.0),
            FIGURES.stress + shift.get("stress", 0.0),
        )
    )
    return Staircase(holds, error, iterations, 10 * iterations)


def references() -> dict[str, Staircase]:
    return {corner: staircase() for corner in CORNERS}


# Hold order against the bench's control script


@pytest.mark.parametrize("low, high", MEETINGS)
@pytest.mark.parametrize("scale", [1.0, truncation.REFERENCE_SCALE])
def test_holds_follow_the_bench(tmp_path, low, high, scale):
    text = DECK.format(scale=f"{scale:.12g}", low=low, high=high, control=STAIRCASE)
    values = run_deck(Deck("staircase_order", text, ("hold_count",), "tt", Settings()), root=tmp_path)
    count = int(values["hold_count"])
    holds = truncation.staircase_holds(low, high, scale)
    print(f"meetings {low}, {high}, scale {scale:.4g}: {[hold.offset_db for hold in holds]}")

    assert len(holds) == count
    for index, hold in enumerate(holds, 1):
        assert hold.offset_db == pytest.approx(values[f"hold_offset_db{index}"], abs=1e-9)
        assert hold.stop == pytest.approx(values[f"hold_stop{index}"], rel=1e-9)


def test_reference_level_lasts_two_microseconds():
    holds = truncation.staircase_holds(-8.0, -1.0, truncation.REFERENCE_SCALE)
    assert holds[-1].stop - holds[-1].start == pytest.approx(2e-6, rel=1e-12)
    assert holds[0].stop == pytest.approx(4e-6, rel=1e-12)


# Figures of a hold against a hand calculation


def test_hold_figures_match_hand_figures(tmp_path):
    # VGB of 0.6 V with 2 mV of carrier, 12 mA of drain current, and
    # V_DS peaking at 1.21 V above V_DG of 1.05 V and V_GS of 0.84 V
    hold = truncation.Hold(0.0, 0.0, 0.1e-6)
    text = "\n".join([
        "Hold figures",
        "vvgb vgb 0 sin(0.6 0.002 2.4g)",
        "vdrain rf_out 0 sin(1.2 0.25 2.4g)",
        "vgate gate 0 sin(0.79 0.39 2.4g 0 0 180)",
        "vsource source 0 sin(0.29 0.05 2.4g 0 0 180)",
        "isupply 0 rf_out 12m",
        ".control",
        "tran 2p 0.1u 0 2p",
        "let drain_source = abs(v(rf_out) - v(source))",
        "let drain_gate = abs(v(rf_out) - v(gate))",
        "let gate_source = abs(v(gate) - v(source))",
        "let drain_current = i(vdrain)",
        truncation.HOLD_MEASURES.format(
            index=1, tail=hold.stop - 20 / 2.4e9, stop=hold.stop,
            early_tail=hold.stop - 20 / 2.4e9 - truncation.DRIFT_SHIFT, early_stop=hold.stop - truncation.DRIFT_SHIFT,
        ),
        "quit",
        ".endc",
        ".end",
    ])
    expect = [f"{figure}_hold1" for figure in truncation.HOLD_FIGURES]
    values = run_deck(Deck("hold_figures", text, expect, "tt", Settings()), root=tmp_path)
    found = truncation.hold_figures(values, 1)
    print(found)

    assert found.vgb == pytest.approx(0.6, abs=1e-5)
    assert found.residue == pytest.approx(0.002, rel=1e-2)
    assert found.current == pytest.approx(0.012, rel=1e-6)
    assert found.stress == pytest.approx(1.21, abs=1e-3)


# Limits


@pytest.mark.parametrize(
    "figure, key, shift",
    [("vgb", "vgb_mv", 1e-3), ("current", "current_percent", 0.01), ("residue", "residue_mv", 2e-4), ("stress", "stress_mv", 5e-3)],
)
def test_each_limit_just_inside_and_past(figure, key, shift):
    reference = staircase()
    inside = truncation.deviations(staircase(**{figure: 0.99 * shift}), reference)
    past = truncation.deviations(staircase(**{figure: 1.01 * shift}), reference)
    print(f"{key}: inside {inside[key]:.4f}, past {past[key]:.4f}")

    assert truncation.agrees(inside)
    assert not truncation.agrees(past)


def test_top_stress_reads_the_second_hold_alone():
    holds = [FIGURES] * 13
    holds[truncation.TOP_HOLD] = Figures(FIGURES.vgb, FIGURES.current, FIGURES.residue, FIGURES.stress - 0.004)
    found = truncation.deviations(Staircase(holds, 0.025, 1000, 10000), staircase(stress=0.009))
    assert found["top_stress_mv"] == pytest.approx(4.0)
    assert found["stress_mv"] == pytest.approx(9.0)


def test_tracking_error_difference_in_both_orders():
    low, high = staircase(error=0.0250), staircase(error=0.0262)
    assert truncation.deviations(low, high)["tracking_mv"] == pytest.approx(1.2)
    assert truncation.deviations(high, low)["tracking_mv"] == pytest.approx(1.2)


def test_unsettled_candidate_never_agrees():
    found = truncation.deviations(staircase(error=None), staircase())
    assert math.isinf(found["tracking_mv"])
    assert not truncation.agrees(found)


def test_unsettled_reference_raises():
    with pytest.raises(ConvergenceError, match="unsettled"):
        truncation.deviations(staircase(), staircase(error=None))


def test_other_hold_count_raises():
    with pytest.raises(ConvergenceError, match="12 holds"):
        truncation.deviations(staircase(count=12), staircase())


# Choice


def test_choice_takes_fewest_iterations_in_both_orders():
    cheap, dear = (1e-4, 16, 28), (1e-4, 32, 7)
    for order in ([cheap, dear], [dear, cheap]):
        runs = {
            candidate: dict.fromkeys(CORNERS, staircase(iterations=500 if candidate == cheap else 900))
            for candidate in order
        }
        assert truncation.choose(runs, references()) == cheap


def test_choice_skips_candidate_that_misses_at_one_corner():
    cheap, dear = (1e-4, 8, 56), (1e-4, 16, 28)
    runs = {
        cheap: {**dict.fromkeys(CORNERS, staircase(iterations=300)), "ss": staircase(iterations=300, vgb=2e-3)},
        dear: dict.fromkeys(CORNERS, staircase(iterations=600)),
    }
    assert truncation.choose(runs, references()) == dear


def test_choice_breaks_tie_with_fewer_steps_then_tighter_trtol():
    runs = {candidate: dict.fromkeys(CORNERS, staircase()) for candidate in [(1e-4, 24, 7), (1e-4, 16, 56), (1e-4, 16, 14)]}
    assert truncation.choose(runs, references()) == (1e-4, 16, 14)


def test_no_agreeing_candidate_raises():
    runs = {(1e-4, 8, 56): dict.fromkeys(CORNERS, staircase(vgb=3e-3))}
    with pytest.raises(ConvergenceError, match="no candidate"):
        truncation.choose(runs, references())


def test_missing_corner_raises():
    runs = {(1e-4, 16, 28): {"tt": staircase(), "ss": staircase()}}
    with pytest.raises(ConvergenceError, match="ff"):
        truncation.choose(runs, references())


# Run output and inputs


def test_points_read_from_rusage():
    assert truncation.points("Transient timepoints = 10008\n", "run") == 10008


@pytest.mark.parametrize("stdout", ["", "Transient timepoints = many\n", "Transient timepoints = 1\nTransient timepoints = 2\n"])
def test_missing_or_garbled_points_raise(stdout):
    with pytest.raises(ConvergenceError, match="time points"):
        truncation.points(stdout, "run")


def test_missing_corner_figures_raise(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "characterisation.toml").write_text('z_opt = 11.1\ninput_top_dbm = -2.6\n[corner.tt]\nstage_gm = 0.04\n')
    with pytest.raises(ConvergenceError, match="tt"):
        truncation.read_die(tmp_path, "tt")


def test_deck_carries_its_own_settings():
    die = truncation.read_die(PROJECT, "ss")
    deck = truncation.deck(PROJECT, "ss", die, 1e-4, 16, 28, 1.0)
    print(deck.text.splitlines()[0])

    assert deck.settings.option("trtol") == "28"
    assert deck.settings.option("reltol") == "0.0001"
    assert deck.settings.tran_step == pytest.approx(1 / (2.4e9 * 16), rel=1e-5)
    assert "vtrim2 trim2 0 1.2" in deck.text
    assert replace(deck, settings=None).name == "truncation_ss_0.0001_16_28"
