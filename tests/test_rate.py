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


@pytest.mark.parametrize("item", rate.BENCHES, ids=lambda item: item.label)
def test_bench_takes_shared_step(item):
    deck = rate.bench(item, Path("."), rate.LONG_US)
    lines = [line for line in deck.text.splitlines() if line.startswith("tran ")]
    assert lines == [f"tran $tran_step {rate.LONG_US}u 0 $tran_step"]
    assert ".lib" not in deck.text


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        rate.measure(rate.BENCHES[1], tmp_path)


# Block with extracted leaf cells

NETLIST = """* two cells
.subckt top a b
x1 a b leaf
.ends
.subckt leaf a b
r1 a b 1k
.ends
"""


def test_top_subcircuit_keeps_only_named_cell():
    kept = rate.top_subcircuit(NETLIST, "top")
    print(kept)
    assert kept == ".subckt top a b\nx1 a b leaf\n.ends\n"


@pytest.mark.parametrize("text, name", [(NETLIST, "other"), (".subckt top a b\nr1 a b 1k\n", "top")])
def test_top_subcircuit_refuses_missing_or_open_cell(text, name):
    with pytest.raises(ValueError, match=f"no closed subcircuit {name}"):
        rate.top_subcircuit(text, name)


def test_mixed_block_takes_leaves_from_extraction(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "adaptive_bias_driver.spice").write_text(
        ".subckt adaptive_bias_driver a b\nx1 a b driver_core\n.ends\n"
        ".subckt driver_core a b\nr1 a b 1\n.ends\n"
    )
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "driver_core.spice").write_text(".subckt driver_core a b\nr1 a b 2\n.ends driver_core\n")

    # Fail while one leaf cell is missing
    with pytest.raises(FileNotFoundError, match="detector_core.spice is missing"):
        rate.mixed_block(tmp_path)

    (extracted / "detector_core.spice").write_text(".subckt detector_core a b\nr1 a b 3\n.ends\n")
    text = rate.mixed_block(tmp_path).read_text()
    print(text)
    assert "r1 a b 1" not in text
    assert text.count(".subckt driver_core") == 1
    assert "r1 a b 2" in text and "r1 a b 3" in text
