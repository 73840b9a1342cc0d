"""Bench decks against the schematic and each other"""

import re
from pathlib import Path

import pytest

from inura import characterise

PROJECT = Path(__file__).resolve().parents[1]
BENCHES = PROJECT / "benches"
SQUARES = re.compile(r"^let squares = ([\d.]+) / ([\d.]+)$", re.MULTILINE)


@pytest.mark.parametrize("name", ["tracking.sp", "pae.sp"])
def test_line_fit_takes_the_schematic_width_over_length(name):
    geometry = characterise.driver_geometry(PROJECT)
    found = SQUARES.findall((BENCHES / name).read_text())
    print(f"{name}: W/L {found}, driver_core {geometry.width * 1e6:g} um / {geometry.length * 1e6:g} um")
    assert len(found) == 1
    width, length = (float(value) * 1e-6 for value in found[0])
    assert width / length == pytest.approx(geometry.squares, rel=1e-9)


def test_tracking_offsets_follow_the_staircase():
    text = (BENCHES / "tracking.sp").read_text()

    # Levels of the staircase in the order of its holds
    envelope = text[text.index("bport port_staircase") : text.index("* sin(")]
    levels = re.findall(r"\{(port_level\d|port_above)\}", envelope)
    held = levels[::2]
    assert levels[1::2] == held, "each hold starts and stops at one level"

    # Offsets that the deck prints for the post script
    printed = [float(value) for value in re.findall(r"^echo hold_offset_db\d+ = (\S+)$", text, re.MULTILINE)]
    expected = [6.0 if name == "port_above" else 2.5 * (int(name[-1]) - characterise.LEVELS) for name in held]
    print(f"holds {held}")
    print(f"printed offsets {printed}")
    assert printed == expected

