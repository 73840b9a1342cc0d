"""Characterisation page"""

import types

import pytest

from inura import characterise, driver, headroom, knee, networks, trim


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


def injection_readings():
    """The clamp's injection at a_low falling from 50 nA by 10 nA a code"""
    return {code: max(50e-9 - 10e-9 * code, 0.0) for code in range(8)}


HELD = (-20.0, -10.0, -8.0, -1.0, 0.0)


def sweep_corners():
    """A code sweep at three corners whose VGB rises 5 mV a code at every held power"""
    rows = tuple(tuple(0.55 + 0.005 * code + 0.02 * index for index in range(len(HELD))) for code in range(8))
    return tuple(
        trim.SweepCorner(name, threshold, -1.5, HELD, rows) for name, threshold in (("ff", 0.30), ("tt", 0.35), ("ss", 0.40))
    )


def page_corners():
    """Corners whose target meets V_low 8 dB and V_high 1 dB below a top of -2.5 dBm"""
    return {
        corner: types.SimpleNamespace(
            lower=0.537 if corner != "ss" else 0.55, upper=0.774,
            meeting_dbm=lambda voltage, load: -10.5 if voltage < 0.6 else -3.5,
        )
        for corner in ("tt", "ss", "ff")
    }


def page_result(sweeps, probes, injections, first_codes, corners=()):
    network = networks.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5, (0.75, 1.5, 0.7, 0.5))
    point = knee.KneePoint("tt", 0.184, 2, 0.024, 1.75, 3.4, 1.055, 0.799)
    line = knee.KneeLine(0.75, 1.5, 0.7, 0.5, (point,), first_codes)
    return characterise.Characterisation(
        page_corners(), network, {}, {}, 1.0, "2026-12-25", (), sweeps, line, probes, injections, corners
    )


FIRST_CODES = tuple(knee.FirstCode(corner, 0.35, 3.25, -1.5, 1.75) for corner in ("tt", "ss", "ff"))


def test_knee_line_page_refuses_a_missing_sweep():
    whole = {corner: code_results([20] * 8) for corner in ("tt", "ss", "ff")}
    partial = {corner: code_results([20] * 8) for corner in ("tt", "ss")}
    probes = {corner: probe_readings() for corner in ("tt", "ss", "ff")}
    injections = {corner: injection_readings() for corner in ("tt", "ss", "ff")}
    short = dict(probes, ff={code: 0.8 for code in range(7)})
    cases = (
        (None, probes, injections, FIRST_CODES, sweep_corners()),
        (partial, probes, injections, FIRST_CODES, sweep_corners()),
        (whole, None, injections, FIRST_CODES, sweep_corners()),
        (whole, short, injections, FIRST_CODES, sweep_corners()),
        (whole, probes, None, FIRST_CODES, sweep_corners()),
        (whole, probes, injections, FIRST_CODES[:2], sweep_corners()),
        (whole, probes, injections, FIRST_CODES, ()),
    )
    for sweeps, probed, injected, firsts, corners in cases:
        with pytest.raises(driver.CharacterisationError):
            characterise.knee_line_section(page_result(sweeps, probed, injected, firsts, corners))


def test_knee_line_page_shows_every_code_of_the_sweep():
    sweeps = {corner: code_results([40, 30, 24, 26, 35, None, 50, 60]) for corner in ("tt", "ss", "ff")}
    probes = {corner: probe_readings() for corner in sweeps}
    injections = {corner: injection_readings() for corner in sweeps}
    page = characterise.knee_line_section(page_result(sweeps, probes, injections, FIRST_CODES, sweep_corners()))
    print("\n".join(page.splitlines()[-24:]))
    assert "| 2 | 1.0600 | 0.8060 | 30.00 | 24.0 | 1.0600 | 0.8060 | 30.00 | 24.0, below V_low | 1.0600 | 0.8060 | 30.00 | 24.0 |" in page
    assert "| 5 | 1.0000 | 0.7400 | 0.00 | unsettled | 1.0000 | 0.7400 | 0.00 | unsettled |" in page
    assert "| tt | 0.1840 | 3.400 | 1.0550 | 0.7990 | 3.250 | -1.500 | 1.750 | 1.750 | 2, 24.0 mV |" in page
    assert "| `carrier_line_offset` | 700.00 mV |" in page

    # The sweep's VGB rises 5 mV a code at every power, so each local step reads 5 mV
    assert "| 3 to 4 | 5.00 | 5.00 | 5.00 | 5.00 | 5.00 | 5.00 |" in page
