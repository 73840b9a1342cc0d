"""Characterisation figures and checks"""

import dataclasses
import math
import types
from pathlib import Path

import pytest

from inura import characterise, equations, fit, ngspice
from inura.characterise import CharacterisationError, Headroom, Term

PROJECT = Path(__file__).resolve().parents[1]


# Networks and levels


def test_output_section_presents_z_opt():
    for load in (11.1, 25.0):
        output_h, output_f = characterise.output_section(load)
        network = characterise.Network(load, 5e-9, output_h, output_f, 6.0, -80.0, -2.5)
        impedance = characterise.drain_impedance(network)
        print(f"Z_opt {load} ohm: drain sees {impedance:.4f} ohm")
        assert impedance.real == pytest.approx(load, rel=1e-9)
        assert abs(impedance.imag) < 1e-9


def test_output_section_against_ngspice(tmp_path):
    # Drive the drain with a unit AC current and read the impedance
    network = characterise.Network(11.1, 5e-9, *characterise.output_section(11.1), 6.0, -80.0, -2.5)
    deck = ngspice.Deck(
        "network_impedance",
        "Drain impedance of the output network\n"
        + characterise.OUTPUT.format(
            choke=characterise.CHOKE_H,
            block=characterise.BLOCK_F,
            output_h=network.output_h,
            output_f=network.output_f,
            load_port=characterise.LOAD_OHM,
        )
        + "idrive 0 rf_out dc 0 ac 1\n.control\nac lin 1 2.4g 2.4g\nlet resistance = real(v(rf_out))\n"
        "let reactance = imag(v(rf_out))\necho resistance = $&resistance\necho reactance = $&reactance\nquit\n.endc\n.end\n",
        ("resistance", "reactance"),
    )
    values = ngspice.run_deck(deck, root=tmp_path)
    print(f"ngspice: {values['resistance']:.4f} {values['reactance']:+.4f}j ohm")
    assert values["resistance"] == pytest.approx(11.1, rel=1e-3)
    assert abs(values["reactance"]) < 0.02


def test_port_amplitudes_hand_point():
    # -2.5 dBm is 0.5623 mW, and a 50 ohm port makes E^2/400 available, so E = 0.4743 V
    amplitudes = characterise.port_amplitudes(-2.5)
    print(f"amplitudes {[round(value, 4) for value in amplitudes]}")
    assert len(amplitudes) == 10
    assert amplitudes[8] == pytest.approx(0.4743, abs=1e-4)
    assert amplitudes[7] / amplitudes[8] == pytest.approx(0.74989, rel=1e-4)
    assert amplitudes[9] / amplitudes[8] == pytest.approx(1.99526, rel=1e-4)


def test_transducer_gain_hand_point():
    # 1 V at the 50 ohm load is 10 mW, against 2.5 mW available: 6.02 dB
    assert characterise.transducer_gain(1.0) == pytest.approx(6.0206, abs=1e-4)


def test_load_just_past_the_stress_bound():
    # 0.25 V over 22.5 mA is 11.111 ohm, rounded down to 11.11
    load = characterise.load_from_bound(22.5e-3, 1.2)
    assert load == 11.11
    assert 1.2 + 22.5e-3 * load <= 1.45
    assert 1.2 + 22.5e-3 * (load + 0.01) > 1.45
    with pytest.raises(CharacterisationError):
        characterise.load_from_bound(0.0, 1.2)


def test_top_level_takes_the_highest_meeting_in_either_order():
    assert characterise.top_level([-3.54, -4.50, -2.59]) == -2.5
    assert characterise.top_level([-2.59, -3.54, -4.50]) == -2.5
    assert characterise.top_level([-2.6, -3.0]) == -2.6
    assert characterise.top_level([-2.61, -3.0]) == -2.6


# Sweeps


def test_current_at_hand_point_and_outside():
    assert characterise.current_at([0.5, 0.6], [10e-3, 20e-3], 0.575) == pytest.approx(17.5e-3)
    with pytest.raises(CharacterisationError):
        characterise.current_at([0.5, 0.6], [10e-3, 20e-3], 0.61)


def test_table_with_a_missing_point_fails():
    values = {"gate_0": 0.0, "current_0": 1e-9, "gate_1": 0.002, "current_2": 2e-9}
    with pytest.raises(CharacterisationError):
        characterise.table(values, "gate", "current")


def test_garbled_driver_netlist_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    line = "XMD D G S VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1\n"
    for text in ("", line * 2, line.replace("w=10u", "w=wide")):
        (tmp_path / "cells" / "driver_core.spice").write_text(text)
        with pytest.raises(CharacterisationError):
            characterise.driver_geometry(tmp_path)


def test_driver_geometry_of_the_schematic():
    geometry = characterise.driver_geometry(PROJECT)
    print(geometry)
    assert geometry.squares == pytest.approx(1279.8 / 0.13)


# Knee of the floor clamp

AMPLITUDES = [0.1, 0.2, 0.3, 0.4]


def test_knee_between_two_holds():
    # 30 nA to 5 nA between 0.2 and 0.3 V crosses 10 nA at 20/25 of the way, in either sign
    for sign in (1, -1):
        knee = characterise.knee_amplitude(AMPLITUDES, [sign * 50e-9, sign * 30e-9, sign * 5e-9, sign * 1e-9])
        print(f"knee {knee.shown()}")
        assert knee.amplitude == pytest.approx(0.28)


def test_knee_just_past_ten_nanoamps():
    assert characterise.knee_amplitude(AMPLITUDES, [50e-9, 10.01e-9, 9.99e-9, 0.0]).amplitude == pytest.approx(0.25)
    assert characterise.knee_amplitude(AMPLITUDES, [50e-9, 9.99e-9, 0.0, 0.0]).amplitude < 0.2
    lowest = characterise.knee_amplitude(AMPLITUDES, [9.99e-9, 0.0, 0.0, 0.0])
    assert lowest.amplitude is None and "lowest" in lowest.shown()


def test_knee_without_a_fall():
    knee = characterise.knee_amplitude(AMPLITUDES, [50e-9, 40e-9, 30e-9, 10e-9])
    print(f"knee {knee.shown()}")
    assert knee.amplitude is None and "no fall" in knee.shown()


def test_garbled_knee_input_fails():
    for amplitudes, currents in (
        (AMPLITUDES, [50e-9, 30e-9, 0.0]),
        (AMPLITUDES, [50e-9, float("nan"), 0.0, 0.0]),
        ([0.1, 0.3, 0.2, 0.4], [50e-9, 30e-9, 0.0, 0.0]),
        ([0.1], [50e-9]),
    ):
        with pytest.raises(CharacterisationError):
            characterise.knee_amplitude(amplitudes, currents)


def test_amplitude_at_hand_point():
    # -2.5 dBm is 0.5623 mW, and sqrt(400 x 0.5623 mW) is 0.4743 V
    assert characterise.amplitude_at(-2.5) == pytest.approx(0.4743, abs=1e-4)


# Trim codes and headroom

CODES = [0.5274, 0.5378, 0.5488, 0.5602, 0.5727, 0.5852, 0.5983, 0.6119]


def test_nominal_code_is_the_least_that_reaches_the_lower_limit():
    assert characterise.nominal_code(CODES, 0.5369) == 1
    assert characterise.nominal_code(CODES, 0.5378) == 1
    assert characterise.nominal_code(CODES, 0.5379) == 2
    assert characterise.nominal_code(CODES, 0.50) == 0


def test_nominal_code_falls_back_to_the_highest_in_either_order():
    assert characterise.nominal_code(CODES, 0.7) == 7
    assert characterise.nominal_code(CODES[::-1], 0.7) == 0
    with pytest.raises(CharacterisationError):
        characterise.nominal_code(CODES[:7], 0.5)


LEVELS = [0.1 * index for index in range(1, 10)]


def staircase(margin=0.15, current=0.2e-6, rise=0.01, peak=1.36, knee=5):
    # The clamp injects 100 nA up to the hold before KNEE and nothing from KNEE on
    figures = {f"vgb_hold{index}": 0.5 + rise * index for index in range(1, 11)}
    figures.update({f"clamp_hold{index}": 100e-9 if index < knee else 0.0 for index in range(1, 11)})
    figures.update(detector_margin=margin, control_current=current, drain_source=peak, drain_gate=1.0, gate_source=0.6)
    return figures


def lines(runs, low_amplitude=0.43):
    runs = {0: staircase(knee=6), 7: staircase(knee=3)} | runs
    found = characterise.headroom(runs, LEVELS, low_amplitude)
    return {line.name.split(" ")[0] + line.name.split(" ")[1]: line for line in found}


def test_headroom_takes_the_worst_code_in_either_order():
    for first, second in ((0, 7), (7, 0)):
        runs = {
            first: staircase(margin=0.15, current=0.1e-6, rise=0.01, peak=1.30),
            second: staircase(margin=0.12, current=0.5e-6, rise=0.002, peak=1.40),
        }
        found = lines(runs)
        print({name: (line.value, line.code) for name, line in found.items()})
        assert found["M1margin"].code == second and found["M1margin"].value == 0.12
        assert found["M2current"].code == second and found["M2current"].value == 0.5e-6
        assert found["leastrise"].code == second and found["leastrise"].value == pytest.approx(0.002)
        assert found["MDpeak"].code == second and found["MDpeak"].value == 1.40


def test_headroom_just_past_each_limit():
    holding = lines({0: staircase(margin=0.1, current=0.999e-6, peak=1.5, knee=6)})
    assert all(line.holds for line in holding.values())
    missing = lines({0: staircase(margin=0.0999, current=1e-6, rise=0.0, peak=1.5001, knee=6)}, 0.5901)
    assert not any(line.holds for line in missing.values())


def test_knee_line_covers_a_low_between_the_two_codes():
    # Code 7 leaves the floor at 0.29 V and code 0 at 0.59 V
    for low_amplitude, holds in ((0.2901, True), (0.5899, True), (0.2899, False), (0.5901, False)):
        found = lines({}, low_amplitude)["overthe"]
        print(found.shown())
        assert found.holds == holds
    assert lines({}, 0.43)["overthe"].shown() == "code 7 0.2900 V, code 0 0.5900 V, a_low 0.4300 V, holds"


def test_knee_line_without_a_knee_misses():
    found = lines({0: staircase(knee=11)})["overthe"]
    print(found.shown())
    assert not found.holds and "no fall" in found.shown()
    assert not lines({7: staircase(knee=1)})["overthe"].holds


def test_headroom_rise_that_falls_once_misses():
    figures = staircase()
    figures["vgb_hold10"] = figures["vgb_hold9"] - 0.0001
    assert not lines({0: figures})["leastrise"].holds


def test_headroom_line_shows_its_unit():
    found = lines({0: staircase(margin=0.0896, current=0.0346e-6, knee=6), 7: staircase(current=0.0346e-6, knee=3)})
    print([line.shown() for line in found.values()])
    assert found["M1margin"].shown() == "89.6 mV, code 0, misses"
    assert found["M2current"].shown() == "0.03 uA, code 0, holds"
    assert found["MDpeak"].shown() == "1.360 V, code 0, holds"


def test_headroom_with_a_missing_figure_fails():
    for name in ("detector_margin", "clamp_hold4"):
        figures = staircase()
        del figures[name]
        with pytest.raises(KeyError):
            lines({0: figures})
    with pytest.raises(CharacterisationError):
        characterise.headroom({}, LEVELS, 0.43)
    with pytest.raises(CharacterisationError):
        characterise.headroom({0: staircase()}, LEVELS, 0.43)
    with pytest.raises(CharacterisationError):
        characterise.headroom({0: staircase(), 7: staircase()}, LEVELS, float("nan"))


# Knee line

# Node A of 0.75 V + 1.5 x a at 0.25, 0.5 and 0.75 V, all exact in binary
KNEE_POINTS = [(0.25, 1.125), (0.5, 1.5), (0.75, 1.875)]


def test_knee_line_hand_points():
    offset, slope = characterise.knee_line(KNEE_POINTS)
    print(f"knee line {offset * 1e3:g} mV + {slope * 1e3:g} mV/V x a")
    assert (offset, slope) == (0.75, 1.5)


def test_knee_line_in_either_order():
    points = [(0.197, 1.052), (0.186, 1.021), (0.263, 1.091), (0.163, 1.002)]
    forward = characterise.knee_line(points)
    backward = characterise.knee_line(points[::-1])
    print(f"forward {forward}, backward {backward}")
    assert backward == pytest.approx(forward, rel=1e-12, abs=1e-15)


def test_garbled_knee_points_fail():
    for points in (
        KNEE_POINTS[:2],
        [(0.3, 1.07), (0.3, 1.06), (0.3, 1.05)],
        KNEE_POINTS[:2] + [(0.75, float("nan"))],
        KNEE_POINTS[:2] + [(float("nan"), 1.875)],
    ):
        with pytest.raises(CharacterisationError):
            characterise.knee_line(points)


# Code sweep results of a die with V_low at 0.537 V: node A falls 20 mV a code
def sweep(errors, lowest=0.54):
    """Code results with the given errors in mV, None for an unsettled code"""
    return [
        characterise.CodeResult(code, 1.1 - 0.02 * code, None if error is None else error * 1e-3, lowest)
        for code, error in enumerate(errors)
    ]


# A corner whose V_target meets V_low 8 dB and V_high 1 dB below a top of -2.6 dBm
MEETING_CORNER = types.SimpleNamespace(
    corner="tt", lower=0.537, upper=0.774, meeting_dbm=lambda voltage, load: -10.6 if voltage < 0.6 else -3.6
)


def test_sweep_holds_take_the_meeting_powers_in_order():
    holds = characterise.sweep_holds(MEETING_CORNER, 11.1, -2.6)
    offsets = [round(offset, 6) for offset, _, _, _ in holds]
    print(f"sweep offsets {offsets}")
    assert offsets == [-20, -17.5, -15, -12.5, -10, -8, -7.5, -5, -2.5, -1, 0, 6]
    assert [stop - start for _, _, start, stop in holds] == pytest.approx([0.3e-6] + [0.15e-6] * 11)
    assert holds[-2][1] == pytest.approx(characterise.amplitude_at(-2.6))


def test_sweep_holds_refuse_a_meeting_power_that_is_not_finite():
    corner = types.SimpleNamespace(corner="tt", lower=0.537, upper=0.774, meeting_dbm=lambda voltage, load: math.nan)
    with pytest.raises(CharacterisationError):
        characterise.sweep_holds(corner, 11.1, -2.6)


def test_sweep_results_leave_an_unsettled_code_without_an_error():
    # VGB at 0.6 V at every hold, once settled and once 0.6 mV off its drift at one hold
    holds = characterise.sweep_holds(MEETING_CORNER, 11.1, -2.6)
    settled = {f"vgb_hold{index}": 0.6 for index in range(1, len(holds) + 1)}
    settled.update({f"drift_hold{index}": 0.6 for index in range(1, len(holds) + 1)})
    moving = dict(settled, drift_hold3=0.5994)
    figures = types.SimpleNamespace(stage=fit.Line(43.2e-3, 0.348, (0.448, 0.774), 20, 3), upper=0.774, lower=0.537, gain=6.28)
    results = characterise.sweep_results(figures, 11.1, -2.6, holds, {0: settled, 1: moving}, {"a_code0": 1.09, "a_code1": 1.07})
    print(f"errors {[result.error for result in results]}")
    # The top level sits on V_high, 0.774 V, so the settled code reads 174 mV by hand
    assert results[0].error == pytest.approx(0.174, abs=1e-9) and results[0].lowest == 0.6
    assert results[1].error is None and not results[1].usable(0.537)


def test_best_node_a_at_the_vertex():
    # Errors of 30, 24 and 26 mV at node A 1.08, 1.06 and 1.04 V. In steps u of
    # 20 mV from 1.06 V the parabola is 24 + 2u + 4u^2 mV, whose vertex lies at
    # u = -0.25, so node A is 1.055 V by hand.
    code, error, node_a = characterise.best_node_a(sweep([40, 30, 24, 26, 35]), 0.537)
    print(f"best code {code}, {error * 1e3:.1f} mV, node A {node_a:.4f} V")
    assert (code, error) == (2, 0.024)
    assert node_a == pytest.approx(1.055, abs=1e-9)


def test_best_node_a_in_either_order():
    results = sweep([40, 30, 24, 26, 35])
    assert characterise.best_node_a(results[::-1], 0.537) == characterise.best_node_a(results, 0.537)
    # Unequal errors at the two ends pick the lesser in both orders
    for errors in ([20, 30, 40], [40, 30, 20]):
        code, error, _ = characterise.best_node_a(sweep(errors), 0.537)
        assert error == pytest.approx(0.020, abs=1e-12) and code == errors.index(20)


def test_best_node_a_at_the_end_of_the_trim():
    code, error, node_a = characterise.best_node_a(sweep([21, 30, 40]), 0.537)
    assert (code, node_a) == (0, 1.1)
    assert error == pytest.approx(0.021, abs=1e-12)


def test_best_node_a_leaves_out_unsettled_and_low_codes():
    results = sweep([None, 30, 24, 26])
    results[2] = dataclasses.replace(results[2], lowest=0.5369)
    code, error, node_a = characterise.best_node_a(results, 0.537)
    assert (code, node_a) == (3, 1.04)
    assert error == pytest.approx(0.026, abs=1e-12)
    with pytest.raises(CharacterisationError):
        characterise.best_node_a(sweep([None, None]), 0.537)
    with pytest.raises(CharacterisationError):
        characterise.best_node_a(sweep([20, 30], lowest=0.5), 0.537)


def test_network_carries_the_knee_line():
    network = characterise.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5)
    assert "knee_line" not in network.text()
    line = characterise.KneeLine(0.75, 1.5, ())
    lines = dataclasses.replace(network, knee_line=line).text().splitlines()
    assert ".param knee_line_offset=0.75" in lines
    assert ".param knee_line_slope=1.5" in lines


# Bias current


def test_bias_current_just_past_its_target():
    print("bias current: 150 uA holds, 150.15 uA misses")
    assert characterise.check_bias_current(150e-6) == 150e-6
    assert characterise.check_bias_current(149.85e-6) == 149.85e-6
    for current in (150.15e-6, float("nan"), 0.0, -100e-6):
        with pytest.raises(CharacterisationError):
            characterise.check_bias_current(current)


# Gain and mismatch


def test_gain_check_just_past_its_agreement():
    assert characterise.check_gain(6.0, 6.0 * 1.099) == pytest.approx(1.099)
    assert characterise.check_gain(6.0, 6.0 * 0.901) == pytest.approx(0.901)
    for secant in (6.0 * 1.101, 6.0 * 0.899, float("nan"), -6.0):
        with pytest.raises(CharacterisationError):
            characterise.check_gain(6.0, secant)


def test_trim_secant_hand_point():
    operating = {"vgb_code3": 0.5602, "vgb_code5": 0.5852, "gate_code3": 0.266122, "gate_code5": 0.270294}
    assert characterise.trim_secant(operating) == pytest.approx(0.025 / 0.004172, rel=1e-6)


def test_term_hand_point():
    # Two units of 16 um2 give 3.9 mV / sqrt(32) = 0.689 mV a device, and a pair
    # through a gain of 6 gives sqrt(2) x 0.689 x 6 = 5.85 mV
    term = Term("M1 and M1R", 2, 32.0, 3.9 / math.sqrt(32), -6.0)
    assert term.vgb_mv == pytest.approx(5.850, abs=1e-3)
    assert characterise.combined_sigma([term, Term("M2", 1, 1.0, 3.0, 1.0)]) == pytest.approx(math.hypot(5.850, 3.0), abs=1e-3)


def test_sample_sigma_hand_point():
    assert characterise.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(CharacterisationError):
        characterise.sample_sigma([1.0])


def test_sigma_check_just_past_its_ratio():
    assert characterise.check_sigma(7.0, 7.0 * 0.671) == pytest.approx(0.671)
    assert characterise.check_sigma(7.0, 7.0 * 1.499) == pytest.approx(1.499)
    for sampled in (7.0 * 0.669, 7.0 * 1.501, float("nan")):
        with pytest.raises(CharacterisationError):
            characterise.check_sigma(7.0, sampled)


def test_kit_mismatch_without_a_parameter_fails(tmp_path):
    folder = tmp_path / ngspice.KIT / characterise.MISMATCH_FILE.parent
    folder.mkdir(parents=True)
    (folder / characterise.MISMATCH_FILE.name).write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(CharacterisationError, match="lv_nmos factuo"):
        characterise.kit_mismatch(tmp_path)
    with pytest.raises(CharacterisationError):
        characterise.kit_mismatch(tmp_path / "nokit")


def test_kit_mismatch_of_the_installed_kit():
    mismatch = characterise.kit_mismatch(ngspice.pdk_root())
    print(mismatch)
    assert mismatch["lv_nmos", "delvto"] == pytest.approx(3.9e-3)


# Lower limit against a second simulation


def test_lower_limit_against_a_second_simulation(tmp_path):
    # Read the gain at V_low and V_high of the tt table again with two AC runs
    # of their own, which must be 1 dB apart
    network = (PROJECT / characterise.NETWORK_FILE).read_text()
    table = ngspice.run_deck(characterise.gain_deck(PROJECT, "tt", network), root=tmp_path)
    gains = [characterise.transducer_gain(table[f"load_{round(bias * 1000):d}"]) for bias in characterise.GAIN_BIASES]
    sweep = characterise.fit_lines(PROJECT, ("tt",))["stage", "tt"][0]
    upper = equations.upper_limit(1.2, sweep.threshold)
    lower = equations.lower_limit(characterise.GAIN_BIASES, gains, upper)
    control = "\n".join(
        f"alter vforce dc = {bias:.6f}\nac lin 1 2.4g 2.4g\nlet magnitude = mag(v(load))\necho load_{name} = $&magnitude"
        for name, bias in (("low", lower), ("high", upper))
    )
    deck = characterise.block_deck(
        "lower_limit_check", "gain at the two limits", "tt", PROJECT, network,
        "vport port 0 dc 0 ac 1\nvforce force 0 0.6\nrforce force vgb 1m", control, ("load_low", "load_high"),
    )
    values = ngspice.run_deck(deck, root=tmp_path)
    drop = characterise.transducer_gain(values["load_high"]) - characterise.transducer_gain(values["load_low"])
    print(f"V_low {lower:.4f} V, V_high {upper:.4f} V, gain drop {drop:.4f} dB")
    assert drop == pytest.approx(1.0, abs=0.02)


def test_gain_check_misses_are_named_on_the_page():
    print("gain misses: none gives no text, one is named")
    clean = characterise.Characterisation({}, None, {}, {}, 1.0, "2026-12-23")
    assert characterise.misses_text(clean) == ""
    missed = characterise.Characterisation({}, None, {}, {}, 1.0, "2026-12-23", ("ss: 11.2% apart",))
    assert "ss: 11.2% apart" in characterise.misses_text(missed)
    with pytest.raises(CharacterisationError):
        characterise.check_gain(1.0, 1.101)
    assert characterise.check_gain(1.0, 1.099) == pytest.approx(1.099)


def test_knee_line_page_refuses_a_missing_sweep():
    network = characterise.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5, characterise.KneeLine(0.75, 1.5, ()))
    partial = {corner: sweep([20] * 8) for corner in ("tt", "ss")}
    for sweeps in (None, partial):
        result = characterise.Characterisation({}, network, {}, {}, 1.0, "2026-12-23", (), sweeps)
        with pytest.raises(CharacterisationError):
            characterise.knee_line_section(result)


def test_knee_line_page_shows_every_code_of_the_sweep():
    point = characterise.KneePoint("tt", 0.184, 2, 0.024, 1.055)
    network = characterise.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5, characterise.KneeLine(0.75, 1.5, (point,)))
    sweeps = {corner: sweep([40, 30, 24, 26, 35, None, 50, 60], lowest=0.54) for corner in ("tt", "ss", "ff")}
    corners = {corner: types.SimpleNamespace(lower=0.537 if corner != "ss" else 0.55) for corner in sweeps}
    result = characterise.Characterisation(corners, network, {}, {}, 1.0, "2026-12-23", (), sweeps)
    page = characterise.knee_line_section(result)
    print(page.splitlines()[-8:])
    assert "| 2 | 1.0600 | 24.0 | 1.0600 | 24.0, below V_low | 1.0600 | 24.0 |" in page
    assert "| 5 | 1.0000 | unsettled | 1.0000 | unsettled | 1.0000 | unsettled |" in page
