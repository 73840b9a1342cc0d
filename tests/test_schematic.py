"""Device sizes in xschem schematics"""

import shutil
from pathlib import Path

import pytest

from inura import schematic

# Copies of the schematics of commit 23c0154, so that a new sizing leaves these cases as they are
CASES = Path(__file__).resolve().parent / "cases"
BLOCK = CASES / "block_schematic_23c0154.sch"
DETECTOR = CASES / "detector_schematic_23c0154.sch"


@pytest.fixture
def block(tmp_path) -> Path:
    """A copy of the block's schematic"""
    copy = tmp_path / "adaptive_bias_driver.sch"
    shutil.copyfile(BLOCK, copy)
    return copy


def test_reads_transistor_and_resistor_sizes():
    sizes = schematic.read_sizes(BLOCK, [("M2", "w"), ("M2", "l"), ("R1", "l"), ("CA", "w")])
    print(sizes)
    assert sizes["M2", "w"] == pytest.approx(0.5e-6)
    assert sizes["M2", "l"] == pytest.approx(2e-6)
    assert sizes["R1", "l"] == pytest.approx(84.346e-6)
    assert sizes["CA", "w"] == pytest.approx(8.165e-6)


def test_reads_the_detector_units():
    sizes = schematic.read_sizes(DETECTOR, [("M1A", "w"), ("M1RB", "l")])
    assert sizes["M1A", "w"] == pytest.approx(8e-6) and sizes["M1RB", "l"] == pytest.approx(1e-6)


def test_written_sizes_read_back_in_their_own_form(block):
    sizes = {("M2", "w"): 0.737e-6, ("R1", "l"): 91.2345e-6, ("CA", "w"): 9.5e-6, ("CA", "l"): 9.5e-6}
    schematic.write_sizes(block, sizes)
    text = block.read_text()
    print([line for line in text.splitlines() if "name=M2 " in line or "name=R1 " in line])
    assert "name=M2 l=2u w=0.737u" in text
    assert "name=R1 w=0.5e-6 l=91.234e-6" in text or "name=R1 w=0.5e-6 l=91.235e-6" in text
    again = schematic.read_sizes(block, sizes)
    for key, size in sizes.items():
        assert again[key] == pytest.approx(size, abs=0.6e-9)


def test_writing_leaves_every_other_line_alone(block):
    before = block.read_text().splitlines()
    schematic.write_sizes(block, {("R2", "l"): 231e-6})
    after = block.read_text().splitlines()
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert "name=R2 " in after[changed[0]] and "l=231.000e-6" in after[changed[0]]


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        schematic.read_sizes(tmp_path / "none.sch", [("M2", "w")])
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        schematic.write_sizes(tmp_path / "none.sch", {("M2", "w"): 1e-6})


def test_an_unknown_or_repeated_instance_fails(block):
    with pytest.raises(schematic.SchematicError, match="places M99 0 times"):
        schematic.read_sizes(block, [("M99", "w")])
    line = next(line for line in block.read_text().splitlines() if "name=RM2 " in line)
    block.write_text(block.read_text() + line + "\n")
    with pytest.raises(schematic.SchematicError, match="places RM2 2 times"):
        schematic.write_sizes(block, {("RM2", "l"): 100e-6})


def test_a_missing_parameter_fails(block):
    with pytest.raises(schematic.SchematicError, match="gives ng 0 times"):
        schematic.read_sizes(block, [("R1", "ng")])


@pytest.mark.parametrize("garbled", ["w=8um", "w=eight", "w=8e-6x"])
def test_a_garbled_size_fails(block, garbled):
    text = block.read_text().replace("name=M2 l=2u w=0.5u", f"name=M2 l=2u {garbled}")
    block.write_text(text)
    with pytest.raises(schematic.SchematicError, match="not a size in um"):
        schematic.read_sizes(block, [("M2", "w")])
    with pytest.raises(schematic.SchematicError, match="not a size in um"):
        schematic.write_sizes(block, {("M2", "w"): 1e-6})


@pytest.mark.parametrize("size", [0.0, -1e-6, float("nan")])
def test_a_size_that_is_not_positive_fails(block, size):
    with pytest.raises(schematic.SchematicError, match="can't take"):
        schematic.write_sizes(block, {("M2", "w"): size})
