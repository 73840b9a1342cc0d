"""Characterisation page"""

import types

import pytest

from inura import characterise, driver, headroom, knee, networks


def test_gain_check_misses_are_named_on_the_page():
    print("gain misses: none gives no text, one is named")
    clean = characterise.Characterisation({}, None, {}, {}, 1.0, "2026-12-23")
    assert characterise.misses_text(clean) == ""
    missed = characterise.Characterisation({}, None, {}, {}, 1.0, "2026-12-23", ("ss: 11.2% apart",))
    assert "ss: 11.2% apart" in characterise.misses_text(missed)
    with pytest.raises(driver.CharacterisationError):
        headroom.check_gain(1.0, 1.101)
    assert headroom.check_gain(1.0, 1.099) == pytest.approx(1.099)


def code_results(errors, lowest=0.54):
    """Code results with node A falling 20 mV a code and the given errors in mV, None where unsettled"""
    return [
        knee.CodeResult(code, 1.1 - 0.02 * code, None if error is None else error * 1e-3, lowest)
        for code, error in enumerate(errors)
    ]


def probe_readings():
    """Node A under carrier falling 22 mV a code"""
    return {code: 0.85 - 0.022 * code for code in range(8)}


def test_knee_line_page_refuses_a_missing_sweep():
    network = networks.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5, (0.75, 1.5, 0.7, 0.5))
    whole = {corner: code_results([20] * 8) for corner in ("tt", "ss", "ff")}
    partial = {corner: code_results([20] * 8) for corner in ("tt", "ss")}
    probes = {corner: probe_readings() for corner in ("tt", "ss", "ff")}
    short = dict(probes, ff={code: 0.8 for code in range(7)})
    for sweeps, probed in ((None, probes), (partial, probes), (whole, None), (whole, short)):
        line = knee.KneeLine(0.75, 1.5, 0.7, 0.5, ())
        result = characterise.Characterisation({}, network, {}, {}, 1.0, "2026-12-23", (), sweeps, line, probed)
        with pytest.raises(driver.CharacterisationError):
            characterise.knee_line_section(result)


def test_knee_line_page_shows_every_code_of_the_sweep():
    point = knee.KneePoint("tt", 0.184, 2, 0.024, 1.055, 0.799)
    network = networks.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5, (0.75, 1.5, 0.7, 0.5))
    sweeps = {corner: code_results([40, 30, 24, 26, 35, None, 50, 60]) for corner in ("tt", "ss", "ff")}
    probes = {corner: probe_readings() for corner in sweeps}
    corners = {corner: types.SimpleNamespace(lower=0.537 if corner != "ss" else 0.55) for corner in sweeps}
    line = knee.KneeLine(0.75, 1.5, 0.7, 0.5, (point,))
    result = characterise.Characterisation(corners, network, {}, {}, 1.0, "2026-12-23", (), sweeps, line, probes)
    page = characterise.knee_line_section(result)
    print(page.splitlines()[-8:])
    assert "| 2 | 1.0600 | 0.8060 | 24.0 | 1.0600 | 0.8060 | 24.0, below V_low | 1.0600 | 0.8060 | 24.0 |" in page
    assert "| 5 | 1.0000 | 0.7400 | unsettled | 1.0000 | 0.7400 | unsettled | 1.0000 | 0.7400 | unsettled |" in page
    assert "| tt | 0.1840 | 2 | 24.0 | 1.0550 | 0.7990 |" in page
    assert "| `carrier_line_offset` | 700.00 mV |" in page
