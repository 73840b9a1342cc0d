"""Mismatch terms and checks"""

import math

import pytest

from inura import driver, mismatch, ngspice


# Mismatch


def test_term_hand_point():
    # Two units of 16 um2 give 3.9 mV / sqrt(32) = 0.689 mV a device, and a pair
    # through a gain of 6 gives sqrt(2) x 0.689 x 6 = 5.85 mV
    term = mismatch.Term("M1 and M1R", 2, 32.0, 3.9 / math.sqrt(32), -6.0)
    assert term.vgb_mv == pytest.approx(5.850, abs=1e-3)
    assert mismatch.combined_sigma([term, mismatch.Term("M2", 1, 1.0, 3.0, 1.0)]) == pytest.approx(math.hypot(5.850, 3.0), abs=1e-3)


def test_sample_sigma_hand_point():
    assert mismatch.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(driver.CharacterisationError):
        mismatch.sample_sigma([1.0])


def test_sigma_check_just_past_its_ratio():
    assert mismatch.check_sigma(7.0, 7.0 * 0.671) == pytest.approx(0.671)
    assert mismatch.check_sigma(7.0, 7.0 * 1.499) == pytest.approx(1.499)
    for sampled in (7.0 * 0.669, 7.0 * 1.501, float("nan")):
        with pytest.raises(driver.CharacterisationError):
            mismatch.check_sigma(7.0, sampled)


def test_kit_mismatch_without_a_parameter_fails(tmp_path):
    folder = tmp_path / ngspice.KIT / mismatch.MISMATCH_FILE.parent
    folder.mkdir(parents=True)
    (folder / mismatch.MISMATCH_FILE.name).write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(driver.CharacterisationError, match="lv_nmos factuo"):
        mismatch.kit_mismatch(tmp_path)
    with pytest.raises(driver.CharacterisationError):
        mismatch.kit_mismatch(tmp_path / "nokit")


def test_kit_mismatch_of_the_installed_kit():
    parameters = mismatch.kit_mismatch(ngspice.pdk_root())
    print(parameters)
    assert parameters["lv_nmos", "delvto"] == pytest.approx(3.9e-3)
