"""Driver line and limits"""

from pathlib import Path

import pytest

from inura import driver

PROJECT = Path(__file__).resolve().parents[1]


def test_load_just_past_the_stress_bound():
    # 0.25 V over 22.5 mA is 11.111 ohm, rounded down to 11.11
    load = driver.load_from_bound(22.5e-3, 1.2)
    assert load == 11.11
    assert 1.2 + 22.5e-3 * load <= 1.45
    assert 1.2 + 22.5e-3 * (load + 0.01) > 1.45
    with pytest.raises(driver.CharacterisationError):
        driver.load_from_bound(0.0, 1.2)


def test_top_level_takes_the_highest_meeting_in_either_order():
    assert driver.top_level([-3.54, -4.50, -2.59]) == -2.5
    assert driver.top_level([-2.59, -3.54, -4.50]) == -2.5
    assert driver.top_level([-2.6, -3.0]) == -2.6
    assert driver.top_level([-2.61, -3.0]) == -2.6


# Sweeps


def test_current_at_hand_point_and_outside():
    assert driver.current_at([0.5, 0.6], [10e-3, 20e-3], 0.575) == pytest.approx(17.5e-3)
    with pytest.raises(driver.CharacterisationError):
        driver.current_at([0.5, 0.6], [10e-3, 20e-3], 0.61)


def test_table_with_a_missing_point_fails():
    values = {"gate_0": 0.0, "current_0": 1e-9, "gate_1": 0.002, "current_2": 2e-9}
    with pytest.raises(driver.CharacterisationError):
        driver.table(values, "gate", "current")


def test_garbled_driver_netlist_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    line = "XMD D G S VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1\n"
    for text in ("", line * 2, line.replace("w=10u", "w=wide")):
        (tmp_path / "cells" / "driver_core.spice").write_text(text)
        with pytest.raises(driver.CharacterisationError):
            driver.driver_geometry(tmp_path)


def test_driver_geometry_of_the_schematic():
    geometry = driver.driver_geometry(PROJECT)
    print(geometry)
    assert geometry.squares == pytest.approx(1279.8 / 0.13)
