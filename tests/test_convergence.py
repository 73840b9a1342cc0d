"""Tolerance and time-step convergence"""

import pytest

from inura import convergence
from inura.convergence import ConvergenceError, Figures, Run
from inura.ngspice import Deck, run_deck
from inura.simulation import Settings

REFERENCE = Figures(vgb=0.770, current=0.0190, residue=0.0013, stress=1.340)

# Just past and just inside each limit
PAST = 1.001
INSIDE = 0.999


def run(iterations=1000, **shift) -> Run:
    figures = Figures(
        vgb=REFERENCE.vgb + shift.get("vgb", 0.0),
        current=REFERENCE.current * (1 + shift.get("current", 0.0)),
        residue=REFERENCE.residue + shift.get("residue", 0.0),
        stress=REFERENCE.stress + shift.get("stress", 0.0),
    )
    return Run({"top": figures, "above": REFERENCE}, iterations)


def references() -> dict[str, Run]:
    return {corner: run() for corner in convergence.CORNERS}


def everywhere(item: Run) -> dict[str, Run]:
    return dict.fromkeys(convergence.CORNERS, item)


# Measures against a hand calculation


def test_measures_match_hand_figures(tmp_path):
    # VGB of 0.7 V with 2 mV of carrier, and the drain, gate and source swinging
    # so that V_DS peaks at 1.21 V, V_DG at 1.05 V and V_GS at 0.84 V
    stop = 0.1e-6
    probes = {"vgb": "vgb", "drain": "drain", "gate": "gate", "source": "source", "supply": "vsupply"}
    text = "\n".join([
        "Measure check",
        "vvgb vgb 0 sin(0.7 0.002 2.4g)",
        "vdrain drain 0 sin(1.2 0.25 2.4g)",
        "vgate gate 0 sin(0.79 0.39 2.4g 0 0 180)",
        "vsource source 0 sin(0.29 0.05 2.4g 0 0 180)",
        "vsupply supply 0 1.2",
        "rsupply supply 0 100",
        ".control",
        "tran 2p 0.1u 0 2p",
        convergence.measures((("top", 0.0, stop),), probes),
        "quit",
        ".endc",
        ".end",
    ])
    expect = [f"top_{name}" for name in convergence.FIGURES]
    values = run_deck(Deck("measure_check", text, expect, "tt", Settings()), root=tmp_path)
    figures = convergence.figures(values, "top")
    print(figures)

    assert figures.vgb == pytest.approx(0.7, abs=1e-5)
    assert figures.residue == pytest.approx(0.002, rel=1e-2)
    assert figures.current == pytest.approx(0.012, rel=1e-6)
    assert figures.stress == pytest.approx(1.21, abs=1e-3)


def test_envelope_holds_each_level():
    levels = (("top", 0.42, 1.2e-6), ("above", 0.84, 2e-6))
    assert convergence.envelope(levels) == "0, 0.42, 1.2e-06, 0.42, 1.201e-06, 0.84, 2e-06, 0.84"


# Limits


@pytest.mark.parametrize(
    "figure, key, shift",
    [
        ("vgb", "vgb_mv", 1e-3),
        ("current", "current_percent", 1e-2),
        ("residue", "residue_mv", 0.2e-3),
        ("stress", "stress_mv", 5e-3),
    ],
)
def test_each_limit_just_inside_and_past(figure, key, shift):
    for factor, agrees in ((INSIDE, True), (PAST, False)):
        for sign in (1, -1):
            found = convergence.deviations(run(**{figure: sign * factor * shift}), run())
            print(key, found[key])
            assert convergence.agrees(found) is agrees


def test_deviation_takes_worst_level_in_both_orders():
    low = Figures(0.7700, 0.019, 0.0013, 1.34)
    high = Figures(0.7705, 0.019, 0.0013, 1.34)
    for levels in ({"top": low, "above": high}, {"top": high, "above": low}):
        found = convergence.deviations(Run(levels, 1), Run({"top": low, "above": low}, 1))
        assert found["vgb_mv"] == pytest.approx(0.5)


def test_deviation_refuses_other_levels():
    with pytest.raises(ConvergenceError, match="levels"):
        convergence.deviations(Run({"top": REFERENCE}, 1), run())


# Choice


def test_choice_takes_fewest_iterations_in_both_orders():
    cheap, dear = (1e-4, 12), (3e-5, 8)
    for order in ((cheap, dear), (dear, cheap)):
        costs = {cheap: 100, dear: 200}
        runs = {pair: everywhere(run(costs[pair])) for pair in order}
        assert convergence.choose(runs, references()) == cheap


def test_choice_skips_pair_that_misses_at_one_corner():
    missing = {**everywhere(run(100)), "ff": run(100, vgb=2e-3)}
    runs = {(1e-4, 12): missing, (3e-5, 12): everywhere(run(300))}
    assert convergence.choose(runs, references()) == (3e-5, 12)


def test_choice_breaks_tie_with_fewer_steps():
    runs = {(3e-5, 12): everywhere(run(100)), (3e-5, 8): everywhere(run(100))}
    assert convergence.choose(runs, references()) == (3e-5, 8)


def test_no_agreeing_pair_raises():
    runs = {(1e-3, 16): everywhere(run(10, vgb=5e-3))}
    with pytest.raises(ConvergenceError, match="no pair agrees"):
        convergence.choose(runs, references())


def test_missing_corner_raises():
    runs = {(1e-4, 12): {"tt": run(), "ss": run()}}
    with pytest.raises(ConvergenceError, match="no run at ff"):
        convergence.choose(runs, references())
    del runs[(1e-4, 12)]
    with pytest.raises(ConvergenceError, match="no reference run at ff"):
        convergence.choose({}, {"tt": run(), "ss": run()})


# Iterations from the run's output


def test_iterations_read_from_rusage():
    assert convergence.iterations("\nTransient iterations = 71129\n", "deck") == 71129


@pytest.mark.parametrize(
    "stdout",
    ["", "Transient iterations = many\n", "Transient iterations = 1\nTransient iterations = 2\n"],
)
def test_missing_or_garbled_iterations_raise(stdout):
    with pytest.raises(ConvergenceError, match="lines of transient iterations"):
        convergence.iterations(stdout, "deck")
