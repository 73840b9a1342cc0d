"""Driver rate arithmetic"""

import re
from pathlib import Path

import pytest

from inura import rate


# Rate from two run lengths


def test_rate_matches_hand_figure():
    # 2.0 s more for 0.2 us more is 10 s per us
    assert rate.seconds_per_microsecond(1.0, 3.0) == pytest.approx(10.0, rel=1e-12)


def test_rate_refuses_long_run_no_longer():
    with pytest.raises(ValueError, match="no rate can be read"):
        rate.seconds_per_microsecond(3.0, 3.0)
    with pytest.raises(ValueError, match="no rate can be read"):
        rate.seconds_per_microsecond(3.0, 2.9)


@pytest.mark.parametrize("short, long", [(0.0, 3.0), (-1.0, 3.0), (1.0, float("nan"))])
def test_rate_refuses_bad_times(short, long):
    with pytest.raises(ValueError, match="positive time"):
        rate.seconds_per_microsecond(short, long)


# Bench text


def test_bench_step_is_sixteenth_of_carrier_period():
    deck = rate.bench("schematic", Path("cells/driver_core.spice"), rate.LONG_US)
    step = float(re.search(r"^tran (\S+) ", deck.text, re.M).group(1))

    # One period at 2.4 GHz is 416.67 ps, a sixteenth is 26.04 ps
    assert step == pytest.approx(26.0417e-12, rel=1e-4)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        rate.measure("extracted", tmp_path / "driver_core.spice", tmp_path)
