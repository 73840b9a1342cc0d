"""Headroom lines and checks"""

import re

import pytest

from inura import driver, headroom


# Knee of the floor clamp

AMPLITUDES = [0.1, 0.2, 0.3, 0.4]


def test_knee_between_two_holds():
    # 30 nA to 5 nA between 0.2 and 0.3 V crosses 10 nA at 20/25 of the way, in either sign
    for sign in (1, -1):
        knee = headroom.knee_amplitude(AMPLITUDES, [sign * 50e-9, sign * 30e-9, sign * 5e-9, sign * 1e-9])
        print(f"knee {knee.shown()}")
        assert knee.amplitude == pytest.approx(0.28)


def test_knee_just_past_ten_nanoamps():
    assert headroom.knee_amplitude(AMPLITUDES, [50e-9, 10.01e-9, 9.99e-9, 0.0]).amplitude == pytest.approx(0.25)
    assert headroom.knee_amplitude(AMPLITUDES, [50e-9, 9.99e-9, 0.0, 0.0]).amplitude < 0.2
    lowest = headroom.knee_amplitude(AMPLITUDES, [9.99e-9, 0.0, 0.0, 0.0])
    assert lowest.amplitude is None and "lowest" in lowest.shown()


def test_knee_without_a_fall():
    knee = headroom.knee_amplitude(AMPLITUDES, [50e-9, 40e-9, 30e-9, 10e-9])
    print(f"knee {knee.shown()}")
    assert knee.amplitude is None and "no fall" in knee.shown()


def test_knee_messages_give_ten_nanoamps():
    # Read the threshold out of both reasons against the plan's 10 nA
    lowest = headroom.knee_amplitude(AMPLITUDES, [9.99e-9, 0.0, 0.0, 0.0])
    never = headroom.knee_amplitude(AMPLITUDES, [50e-9, 40e-9, 30e-9, 10e-9])
    for knee in (lowest, never):
        print(knee.shown())
        found = re.search(r"below (\S+) nA", knee.shown())
        assert found is not None
        assert float(found.group(1)) == 10.0


def test_garbled_knee_input_fails():
    for amplitudes, currents in (
        (AMPLITUDES, [50e-9, 30e-9, 0.0]),
        (AMPLITUDES, [50e-9, float("nan"), 0.0, 0.0]),
        ([0.1, 0.3, 0.2, 0.4], [50e-9, 30e-9, 0.0, 0.0]),
        ([0.1], [50e-9]),
    ):
        with pytest.raises(driver.CharacterisationError):
            headroom.knee_amplitude(amplitudes, currents)


# Trim codes and headroom

LEVELS = [0.1 * index for index in range(1, 10)]


def staircase(margin=0.15, current=0.2e-6, rise=0.01, peak=1.36, knee=5, holds=10):
    # The clamp injects 100 nA up to the hold before KNEE and nothing from KNEE on
    figures = {f"vgb_hold{index}": 0.5 + rise * index for index in range(1, holds + 1)}
    figures.update({f"clamp_hold{index}": 100e-9 if index < knee else 0.0 for index in range(1, holds + 1)})
    figures.update(detector_margin=margin, control_current=current, drain_source=peak, drain_gate=1.0, gate_source=0.6)
    return figures


def lines(runs, low_amplitude=0.43):
    runs = {0: staircase(knee=6), 7: staircase(knee=3)} | runs
    found = headroom.headroom(runs, LEVELS, low_amplitude)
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


def test_headroom_reads_the_meeting_holds_among_the_levels():
    # Eleven holds up to the top, the meeting powers at 0.45 and 0.55 V among the nine levels
    amplitudes = sorted(LEVELS + [0.45, 0.55])
    runs = {0: staircase(knee=8, holds=12), 7: staircase(knee=6, holds=12)}
    runs[0]["vgb_hold12"] = runs[0]["vgb_hold11"] + 0.0001
    found = {line.name.split(" ")[0] + line.name.split(" ")[1]: line for line in headroom.headroom(runs, amplitudes, 0.5)}
    print([line.shown() for line in found.values()])

    # The clamp falls between 0.45 and 0.5 V at code 7 and between 0.55 and 0.6 V at code 0
    assert found["overthe"].shown() == "code 7 0.4950 V, code 0 0.5950 V, a_low 0.5000 V, holds"

    # The rise to 6 dB above the top is the twelfth hold, 0.1 mV at code 0
    assert found["leastrise"].code == 0 and found["leastrise"].value == pytest.approx(0.0001)


def test_headroom_needs_the_nine_levels():
    runs = {0: staircase(knee=6), 7: staircase(knee=3)}
    with pytest.raises(driver.CharacterisationError, match="9 or more holds"):
        headroom.headroom(runs, LEVELS[:8], 0.43)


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
    with pytest.raises(driver.CharacterisationError):
        headroom.headroom({}, LEVELS, 0.43)
    with pytest.raises(driver.CharacterisationError):
        headroom.headroom({0: staircase()}, LEVELS, 0.43)
    with pytest.raises(driver.CharacterisationError):
        headroom.headroom({0: staircase(), 7: staircase()}, LEVELS, float("nan"))


# Bias current


def test_bias_current_just_past_its_target():
    print("bias current: 150 uA holds, 150.15 uA misses")
    assert headroom.check_bias_current(150e-6) == 150e-6
    assert headroom.check_bias_current(149.85e-6) == 149.85e-6
    for current in (150.15e-6, float("nan"), 0.0, -100e-6):
        with pytest.raises(driver.CharacterisationError):
            headroom.check_bias_current(current)


# Gain and mismatch


def test_gain_check_just_past_its_agreement():
    assert headroom.check_gain(6.0, 6.0 * 1.099) == pytest.approx(1.099)
    assert headroom.check_gain(6.0, 6.0 * 0.901) == pytest.approx(0.901)
    for secant in (6.0 * 1.101, 6.0 * 0.899, float("nan"), -6.0):
        with pytest.raises(driver.CharacterisationError):
            headroom.check_gain(6.0, secant)


def test_gain_check_in_either_order():
    # 0.25 against 0.2777 is 11.1% apart one way and 10.0% the other, since the limit is on secant / forced
    print("gain check: 0.2777 forced against 0.25 holds, 0.25 forced against 0.2777 misses")
    assert headroom.check_gain(0.2777, 0.25) == pytest.approx(0.25 / 0.2777)
    with pytest.raises(driver.CharacterisationError, match="11.1% apart"):
        headroom.check_gain(0.25, 0.2777)
    assert headroom.check_gain(0.25, 0.2749) == pytest.approx(1.0996)
    with pytest.raises(driver.CharacterisationError):
        headroom.check_gain(0.2749 / 0.899, 0.2749)


HELD = {"held_vgb_code3": 0.5602, "held_vgb_code5": 0.5612, "held_gate_code3": 0.2661, "held_gate_code5": 0.2701}


def test_trim_secant_hand_point():
    operating = {"vgb_code3": 0.5602, "vgb_code5": 0.5852, "gate_code3": 0.266122, "gate_code5": 0.270294}
    assert headroom.trim_secant(operating) == pytest.approx(0.025 / 0.004172, rel=1e-6)

    # 1.0 mV over 4.0 mV with FLOOR held
    assert headroom.trim_secant(HELD, "held_") == pytest.approx(0.25, rel=1e-9)


def test_trim_secant_without_a_value_fails():
    for name in HELD:
        values = {key: value for key, value in HELD.items() if key != name}
        with pytest.raises(driver.CharacterisationError, match=name):
            headroom.trim_secant(values, "held_")
    with pytest.raises(driver.CharacterisationError, match="held_vgb_code3"):
        headroom.trim_secant({"vgb_code3": 0.5602, "vgb_code5": 0.5852, "gate_code3": 0.2661, "gate_code5": 0.2701}, "held_")
    with pytest.raises(driver.CharacterisationError, match="one voltage"):
        headroom.trim_secant(dict(HELD, held_gate_code5=0.2661), "held_")


def test_operating_deck_holds_floor_for_both_held_gains(tmp_path):
    deck = headroom.operating_deck(tmp_path, "tt", "* network")
    text = deck.text
    print(text[text.index("FLOOR held") - 100 : text.index("held_vgb_code")])

    # Close FLOOR's source before the held gain and the held secant, open it after both
    closed = text.index("alter rforce_floor = 1m")
    opened = text.index("alter rforce_floor = 1T")
    assert closed < text.index("echo held_gain_gate") < text.index("echo held_vgb_code") < opened
    assert text.count("echo held_gain_gate") == 1
    assert {"held_gain_gate", "held_vgb_code5", "gain_gate"} <= set(deck.expect)
