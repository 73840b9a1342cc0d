"""Direct-sweep check of G_m and V_i"""

from pathlib import Path

import pytest

from inura import driver, fit, ngspice

PROJECT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "gm_vt_direct_sweep.sp"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KINDS = driver.KINDS

# Figures that the deck must print
FIGURES = tuple(f"{kind}_{figure}" for kind in KINDS for figure in ("gm", "vi", "passes"))

# Agreement of the deck's line with Python's
GM_TOLERANCE = 0.005
VI_TOLERANCE = 1e-3

# Hand calculation from two points of the tt stage sweep
# The chord through the window's end points sits 0.5 % and 8 mV below the fitted line at tt because the
# stage's curve bends slightly, so allow 2 % and 20 mV, which still fails a factor of 2, a sign or 50 mV.
HAND_GM_TOLERANCE = 0.02
HAND_VI_TOLERANCE = 20e-3

# Stand-in line for the comparison's own tests, near the tt stage
SAMPLE_LINE = fit.Line(43.18e-3, 0.3477, (0.4477, 0.7739), 163, 4)


def compare(values: dict[str, float], kind: str, line: fit.Line) -> None:
    """Check the deck's G_m and V_i of KIND against Python's line"""
    for name in (f"{kind}_gm", f"{kind}_vi"):
        if name not in values:
            raise AssertionError(f"the deck printed no {name}")
    transconductance = values[f"{kind}_gm"]
    threshold = values[f"{kind}_vi"]

    # Hold G_m to a fraction and V_i to a voltage
    error = abs(transconductance - line.transconductance) / abs(line.transconductance)
    if not error <= GM_TOLERANCE:
        raise AssertionError(
            f"{kind} G_m {transconductance * 1e3:.4f} mS is {error * 100:.3f} % from "
            f"{line.transconductance * 1e3:.4f} mS, more than {GM_TOLERANCE * 100:g} %"
        )
    offset = abs(threshold - line.threshold)
    if not offset <= VI_TOLERANCE:
        raise AssertionError(
            f"{kind} V_i {threshold:.5f} V is {offset * 1e3:.3f} mV from "
            f"{line.threshold:.5f} V, more than {VI_TOLERANCE * 1e3:g} mV"
        )


@pytest.fixture(scope="module")
def deck_values() -> dict[str, dict[str, float]]:
    """The deck's figures by corner"""
    text = DECK.read_text()
    decks = [ngspice.Deck(f"{DECK.stem}_{corner}", text, FIGURES, corner) for corner in CORNERS]
    return dict(zip(CORNERS, ngspice.run_decks(decks, root=PROJECT)))


@pytest.fixture(scope="module")
def python_lines():
    """Python's lines and sweeps by kind and corner"""
    return driver.fit_lines(PROJECT, CORNERS)


# Deck against Python


@pytest.mark.parametrize("corner", CORNERS)
def test_deck_fit_matches_python_fit(corner, deck_values, python_lines):
    values = deck_values[corner]
    for kind in KINDS:
        line = python_lines[kind, corner][0]
        print(
            f"{corner} {kind}: G_m {values.get(f'{kind}_gm', float('nan')) * 1e3:.4f} mS in the deck, "
            f"{line.transconductance * 1e3:.4f} mS in Python, "
            f"V_i {values.get(f'{kind}_vi', float('nan')):.5f} V in the deck, {line.threshold:.5f} V in Python, "
            f"passes {values.get(f'{kind}_passes', float('nan')):g} and {line.iterations}"
        )
        compare(values, kind, line)


def test_deck_has_geometry_of_driver_core():
    netlist = driver.driver_geometry(PROJECT)
    text = DECK.read_text()

    # Read the deck's XMD line
    found = driver.DRIVER_LINE.findall(text)
    assert len(found) == 1, f"{DECK.name} holds {len(found)} XMD lines in the expected form, not one"
    width, length, fingers = found[0]
    deck = driver.Geometry(float(width) * 1e-6, float(length) * 1e-6, int(fingers))
    print(f"XMD in {DECK.name}: {deck}, in driver_core: {netlist}")
    assert deck == netlist

    # Check the W/L that the control section uses
    squares_line = f"let squares = {width} / {length}"
    print(f"W/L line: {squares_line}")
    assert squares_line in text.splitlines()


def test_deck_fit_matches_hand_calculation(deck_values, python_lines):
    line, voltages, currents = python_lines["stage", "tt"]
    values = deck_values["tt"]

    # Take the sweep points nearest the window's ends
    first = min(range(len(voltages)), key=lambda index: abs(voltages[index] - line.window[0]))
    last = min(range(len(voltages)), key=lambda index: abs(voltages[index] - line.window[1]))
    slope = (currents[last] - currents[first]) / (voltages[last] - voltages[first])
    threshold = voltages[first] - currents[first] / slope
    print(
        f"tt stage by hand from {voltages[first]:.3f} V and {voltages[last]:.3f} V: "
        f"G_m {slope * 1e3:.4f} mS, V_i {threshold:.5f} V, "
        f"deck G_m {values['stage_gm'] * 1e3:.4f} mS, V_i {values['stage_vi']:.5f} V"
    )

    assert values["stage_gm"] == pytest.approx(slope, rel=HAND_GM_TOLERANCE)
    assert values["stage_vi"] == pytest.approx(threshold, abs=HAND_VI_TOLERANCE)


# The comparison itself


@pytest.mark.parametrize("scale, agrees", [(1.0051, False), (0.9949, False), (1.0049, True), (0.9951, True)])
def test_comparison_holds_gm_to_half_a_percent(scale, agrees):
    values = {"stage_gm": SAMPLE_LINE.transconductance * scale, "stage_vi": SAMPLE_LINE.threshold}
    print(f"G_m scaled by {scale}, expected to {'pass' if agrees else 'fail'}")
    if agrees:
        compare(values, "stage", SAMPLE_LINE)
    else:
        with pytest.raises(AssertionError, match="G_m"):
            compare(values, "stage", SAMPLE_LINE)


@pytest.mark.parametrize("shift, agrees", [(1.01e-3, False), (-1.01e-3, False), (0.99e-3, True), (-0.99e-3, True)])
def test_comparison_holds_vi_to_one_millivolt(shift, agrees):
    values = {"stage_gm": SAMPLE_LINE.transconductance, "stage_vi": SAMPLE_LINE.threshold + shift}
    print(f"V_i shifted by {shift * 1e3:g} mV, expected to {'pass' if agrees else 'fail'}")
    if agrees:
        compare(values, "stage", SAMPLE_LINE)
    else:
        with pytest.raises(AssertionError, match="V_i"):
            compare(values, "stage", SAMPLE_LINE)


@pytest.mark.parametrize("missing", ["stage_gm", "stage_vi"])
def test_comparison_fails_on_missing_figure(missing):
    values = {"stage_gm": SAMPLE_LINE.transconductance, "stage_vi": SAMPLE_LINE.threshold}
    del values[missing]
    print(f"{missing} left out")
    with pytest.raises(AssertionError, match=f"printed no {missing}"):
        compare(values, "stage", SAMPLE_LINE)
