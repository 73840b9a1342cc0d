"""Bench decks against the schematic, the equations and each other"""

import re
from pathlib import Path

import pytest

from inura import driver, networks, ngspice, post

PROJECT = Path(__file__).resolve().parents[1]
BENCHES = PROJECT / "benches"
SQUARES = re.compile(r"^let squares = ([\d.]+) / ([\d.]+)$", re.MULTILINE)
CORNERS = ("tt", "ss", "ff")

# The tracking deck's front, up to the release of VGB, runs with this in place of the rest. It prints the
# envelope that the staircase wrote, time and amplitude in turn.
FRONT_END = "* Release VGB"
ENVELOPE_PRINT = """* Order the holds, as the deck does after its probes, and print the envelope
source $ROOT/benches/staircase.control
let points = @venvelope[pwl]
let index = 0
while index lt length(points)
  let value = points[index]
  echo envelope_$&index = $&value
  let index = index + 1
end
quit
.endc
.end
"""

# The staircase's fixed holds and the other levels, in dB from the top
FIRST_OFFSETS = (-10.0, 0.0, -10.0)
OTHER_LEVELS = (-20.0, -17.5, -15.0, -12.5, -7.5, -5.0, -2.5)
ABOVE_TOP_DB = 6.0

# Hold lengths that the plan gives, and the agreement of printed times and amplitudes
FIRST_HOLDS = (0.3e-6, 0.3e-6, 0.3e-6)
LEVEL_HOLD = 0.15e-6
HOLD_EDGE = 1e-9
TIME_TOLERANCE = 1e-12
AMPLITUDE_TOLERANCE = 1e-5


@pytest.mark.parametrize("path", [BENCHES / "tracking.sp", BENCHES / "pae.sp"], ids=lambda path: path.name)
def test_line_fit_takes_the_schematic_width_over_length(path):
    geometry = driver.driver_geometry(PROJECT)
    found = SQUARES.findall(path.read_text())
    print(f"{path.name}: W/L {found}, driver_core {geometry.width * 1e6:g} um / {geometry.length * 1e6:g} um")
    assert len(found) == 1
    width, length = (float(value) * 1e-6 for value in found[0])
    assert width / length == pytest.approx(geometry.squares, rel=1e-9)


def tracking_front() -> str:
    """benches/tracking.sp up to the release of VGB, with the staircase's envelope printed in place of the rest"""
    text = (BENCHES / "tracking.sp").read_text()
    assert text.count(FRONT_END) == 1, f"tracking.sp holds the line {FRONT_END!r} {text.count(FRONT_END)} times"
    return text[: text.index(FRONT_END)] + ENVELOPE_PRINT


@pytest.fixture(scope="module")
def meeting_runs() -> dict[str, dict[str, float]]:
    """The tracking deck's front at tt, ss and ff, without its transients"""
    text = tracking_front()
    decks = [ngspice.Deck(f"tracking_front_{corner}", text, ("hold_count",), corner) for corner in CORNERS]
    return dict(zip(CORNERS, ngspice.run_decks(decks, root=PROJECT)))


def die_of(values: dict[str, float]) -> post.Die:
    """The die that the post script fits to the deck's sweeps"""
    return post.die_from(values, driver.driver_geometry(PROJECT).squares)


@pytest.mark.parametrize("corner", CORNERS)
def test_meeting_powers_agree_with_the_equations(corner, meeting_runs):
    # Compute each meeting again from the same sweeps with inura.fit and inura.equations
    values = meeting_runs[corner]
    die = die_of(values)
    for name, voltage in (("low", die.lower), ("high", die.upper)):
        printed = values[f"meeting_{name}_offset_db"]
        offset = die.meeting_dbm(voltage) - die.top_dbm
        print(f"{corner}: V_target meets V_{name} at {printed:+.5f} dB in the deck, {offset:+.5f} dB in Python")
        assert abs(printed - offset) <= post.MEETING_AGREEMENT_DB


@pytest.mark.parametrize("corner", CORNERS)
def test_staircase_holds_each_level_and_meeting(corner, meeting_runs):
    values = meeting_runs[corner]
    count = post.hold_count(values)
    offsets = [values[f"hold_offset_db{hold}"] for hold in range(1, count + 1)]
    stops = [values[f"hold_stop{hold}"] for hold in range(1, count + 1)]
    print(f"{corner}: offsets {offsets}")
    print(f"{corner}: stops {stops}")

    # Order of the holds
    assert count == len(FIRST_OFFSETS) + len(OTHER_LEVELS) + 3
    assert tuple(offsets[: len(FIRST_OFFSETS)]) == FIRST_OFFSETS
    assert offsets[-1] == ABOVE_TOP_DB
    middle = offsets[len(FIRST_OFFSETS) : -1]
    assert middle == sorted(middle)
    for level in OTHER_LEVELS:
        assert level in middle

    # Each meeting power held, as the post script checks it
    assert post.meeting_notes(die_of(values), values, offsets) == []

    # Lengths of the holds
    lengths = [stop - start for start, stop in zip([0.0] + stops, stops)]
    expected = FIRST_HOLDS + (LEVEL_HOLD,) * (count - len(FIRST_HOLDS))
    for length, wanted in zip(lengths, expected):
        assert length == pytest.approx(wanted, abs=TIME_TOLERANCE)

    # Envelope of each hold, from its start or the edge after it to its stop, at the port's amplitude
    top = networks.port_amplitudes(values["input_top_dbm"])[networks.LEVELS - 1]
    envelope = [values[f"envelope_{index}"] for index in range(4 * count)]
    for hold, offset in enumerate(offsets):
        begin, amplitude, end, held = envelope[4 * hold : 4 * hold + 4]
        start = 0.0 if hold == 0 else stops[hold - 1] + HOLD_EDGE
        assert begin == pytest.approx(start, abs=TIME_TOLERANCE)
        assert end == pytest.approx(stops[hold], abs=TIME_TOLERANCE)
        assert amplitude == held == pytest.approx(top * 10 ** (offset / 20), rel=AMPLITUDE_TOLERANCE)
    assert f"envelope_{4 * count}" not in values
