"""Tracking figures from printed values"""

import itertools
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from inura import driver, fit, networks, ngspice, post
from inura.post import Die, Figures, Hold, PostError

PROJECT = Path(__file__).resolve().parents[1]
PERIOD = post.PERIOD

# The bench's nine levels and the level above the top, as offsets from the top in the order of the holds
LEVEL_OFFSETS = (-10.0, 0.0, -10.0, -20.0, -17.5, -15.0, -12.5, -7.5, -5.0, -2.5, 6.0)
OTHER_LEVELS = (-20.0, -17.5, -15.0, -12.5, -7.5, -5.0, -2.5)
RANGE = (-20.0, 0.0)

# Hold lengths, the two 10 dB steps after the first hold and then each other hold
FIRST_HOLDS = (0.3e-6, 0.3e-6, 0.3e-6)
LEVEL_HOLD = 0.15e-6

FIGURE_NAMES = (
    "tracking_error_mv", "gain_deviation_db", "current_ratio", "residue_mv", "settling_us",
    "bias_current_ua", "stress_v", "input_range_db", "trim_code",
)


# Synthetic waveforms


def carrier(time: float) -> float:
    """The 2.4 GHz carrier of unit amplitude"""
    return math.sin(2 * math.pi * post.CARRIER_HZ * time)


def step_wave(step, stop, before, after, tail, ripple, per_period=32, start=0.0):
    """A step from BEFORE to AFTER at STEP with an exponential tail and carrier ripple"""
    times, values = [], []
    for index in range(round((stop - start) / (PERIOD / per_period)) + 1):
        time = start + index * PERIOD / per_period
        value = before if time < step else after + (before - after) * math.exp(-(time - step) / tail)
        times.append(time)
        values.append(value + ripple * carrier(time))
    return times, values


def hold_stops(count):
    """The stops of a staircase of COUNT holds"""
    lengths = FIRST_HOLDS + (LEVEL_HOLD,) * (count - len(FIRST_HOLDS))
    return tuple(itertools.accumulate(lengths))


def hold_starts(count):
    return (0.0,) + hold_stops(count)[:-1]


def staircase(levels, rise=10e-9, fall=12e-9, ripple=1e-3, per_period=8):
    """VGB over the bench's staircase, each hold approaching its level exponentially from where the last left"""
    stops, starts = hold_stops(len(levels)), hold_starts(len(levels))
    entries, tails = [levels[0]], []
    for index, level in enumerate(levels):
        tails.append(fall if level < entries[index] else rise)
        held = stops[index] - starts[index]
        entries.append(level + (entries[index] - level) * math.exp(-held / tails[index]))

    times, values = [], []
    hold = 0
    for index in range(round(stops[-1] / (PERIOD / per_period)) + 1):
        time = index * PERIOD / per_period
        while hold < len(stops) - 1 and time > stops[hold]:
            hold += 1
        level = levels[hold] + (entries[hold] - levels[hold]) * math.exp(-(time - starts[hold]) / tails[hold])
        times.append(time)
        values.append(level + ripple * carrier(time))
    return times, values


def meeting_offsets(die):
    """The offsets from the top where V_target meets V_low and V_high"""
    return tuple(die.meeting_dbm(voltage) - die.top_dbm for voltage in (die.lower, die.upper))


def staircase_offsets(die):
    """The deck's holds for DIE: 10 dB below the top, the top, 10 dB below again, the other levels with the
    meeting powers inside the range in rising order, and 6 dB above the top"""
    held = tuple(min(max(offset, RANGE[0]), RANGE[1]) for offset in meeting_offsets(die))
    return (-10.0, 0.0, -10.0, *sorted(OTHER_LEVELS + held), 6.0)


def with_meetings(die, vgbs):
    """The deck's holds for DIE and VGB at each, from VGB at the nine levels and above the top in the order of
    LEVEL_OFFSETS, with VGB at each meeting hold on the line between the levels around it"""
    latest = dict(zip(LEVEL_OFFSETS, vgbs))
    levels = sorted(offset for offset in latest if offset <= 0)
    offsets = staircase_offsets(die)
    voltages = []
    for offset in offsets:
        if offset in latest:
            voltages.append(latest[offset])
        else:
            voltages.append(post.interpolate(levels, [latest[level] for level in levels], offset))
    return offsets, voltages


def cycles(means, first=1):
    """Cycle ends and averages given cycle by cycle from the cycle ending at FIRST periods"""
    return [(first + index) * PERIOD for index in range(len(means))], list(means)


# Synthetic figures


def candidate(code, error_mv, deviation_db):
    """Figures of a candidate that differ only in the two that decide"""
    return Figures(code, error_mv, deviation_db, 0.45, 1.0, 0.05, 100.0, 1.36, 20.0)


def hold_list(vgbs, offsets=LEVEL_OFFSETS, movement=0.1e-3):
    """Holds of a staircase at the given offsets and VGB, in the staircase's order"""
    assert len(vgbs) == len(offsets)
    stops, starts = hold_stops(len(offsets)), hold_starts(len(offsets))
    return [
        Hold(start, stop, offset, vgb, movement, 1e-3, 100e-6, 20e-3 + 0.5e-3 * offset, 1.2)
        for start, stop, offset, vgb in zip(starts, stops, offsets, vgbs)
    ]


# cycle_averages


def test_cycle_averages_of_a_constant_with_carrier():
    # Start off an edge and sample at a step that doesn't divide the period
    times = [0.37 * PERIOD + index * PERIOD / 29.3 for index in range(29 * 50)]
    values = [0.6 + 4e-3 * carrier(time) for time in times]
    ends, means = post.cycle_averages(times, values)
    worst = max(abs(mean - 0.6) for mean in means)
    print(f"{len(means)} cycles, worst average {worst * 1e6:.4f} uV from 0.6 V")
    assert len(means) == 48
    assert worst < 1e-6
    assert ends[0] == pytest.approx(2 * PERIOD, rel=1e-9)
    assert all(abs(end / PERIOD - round(end / PERIOD)) < 1e-6 for end in ends)


def test_cycle_averages_of_a_ramp_read_mid_cycle():
    times = [0.21 * PERIOD + index * PERIOD / 13.7 for index in range(13 * 20)]
    values = [0.5 + 1e5 * time for time in times]
    ends, means = post.cycle_averages(times, values)
    worst = max(abs(mean - (0.5 + 1e5 * (end - PERIOD / 2))) for end, mean in zip(ends, means))
    print(f"{len(means)} cycles of a 0.1 V/us ramp, worst {worst * 1e9:.3g} nV from the mid-cycle value")
    assert worst < 1e-9


@pytest.mark.parametrize(
    "times, values",
    [
        ([0.0, 1e-9, 2e-9], [0.5, 0.5]),
        ([0.0, 1e-9, 1e-9, 2e-9], [0.5, 0.5, 0.5, 0.5]),
        ([0.0, 1e-9, 0.5e-9, 2e-9], [0.5, 0.5, 0.5, 0.5]),
        ([0.0, 1e-9, 2e-9], [0.5, math.nan, 0.5]),
        ([0.0, math.inf], [0.5, 0.5]),
        ([0.0], [0.5]),
        ([0.0, 0.3 * PERIOD, 0.9 * PERIOD], [0.5, 0.5, 0.5]),
    ],
    ids=["unequal", "repeated_time", "falling_time", "nan", "infinite_time", "one_point", "no_whole_cycle"],
)
def test_cycle_averages_of_garbled_input_fail(times, values):
    print(f"{len(times)} times, {len(values)} values")
    with pytest.raises(PostError):
        post.cycle_averages(times, values)


def test_window_without_a_whole_cycle_fails():
    ends, means = cycles([0.5] * 10)
    assert post.window(ends, means, 2 * PERIOD, 4 * PERIOD) == [0.5, 0.5]
    with pytest.raises(PostError):
        post.window(ends, means, 2.5 * PERIOD, 3.2 * PERIOD)


# Settling (design review R7)


def test_settling_of_a_short_tail_under_ripple():
    # A 100 mV step with a 100 ns tail crosses 3 mV at 100 ns x ln(100/3) = 0.351 us
    times, values = step_wave(0.3e-6, 1.8e-6, 0.6, 0.7, 100e-9, 4e-3)
    ends, means = post.cycle_averages(times, values)
    settling = post.settling_time(ends, means, 0.3e-6, 1.8e-6)
    raw = max(abs(value - 0.7) for time, value in zip(times, values) if time > 1.7e-6)
    print(f"100 ns tail, 4 mV ripple: settles in {settling * 1e6:.4f} us, raw VGB still {raw * 1e3:.2f} mV off")
    assert raw > post.SETTLING_BAND
    assert settling < 1e-6
    assert settling == pytest.approx(100e-9 * math.log(100 / 3), abs=PERIOD)

    # The bench's 0.3 us hold leaves 100 mV (e^-2 - e^-3) = 8.6 mV of drift in its last 0.1 us,
    # so the rule can't decide
    ends, means = post.cycle_averages(*step_wave(0.3e-6, 0.6e-6, 0.6, 0.7, 100e-9, 4e-3))
    tail = post.window(ends, means, 0.5e-6, 0.6e-6)
    drift = max(tail) - min(tail)
    short = post.settling_time(ends, means, 0.3e-6, 0.6e-6)
    print(f"the same tail in a 0.3 us hold: drift {drift * 1e3:.2f} mV over the last 0.1 us, settling {short}")
    assert drift == pytest.approx(0.1 * (math.exp(-2) - math.exp(-3)), rel=0.02)
    assert short is None


def test_settling_of_a_long_tail():
    # The bench's 0.3 us hold
    ends, means = post.cycle_averages(*step_wave(0.3e-6, 0.6e-6, 0.55, 0.7, 1.5e-6, 4e-3))
    short = post.settling_time(ends, means, 0.3e-6, 0.6e-6)
    print(f"1.5 us tail in a 0.3 us hold: {short}")
    assert short is None or short > 5e-6

    # Long hold against its own final value, 150 mV e^(-t/1.5 us) short of 0.7 V
    times, values = step_wave(0.3e-6, 8.3e-6, 0.55, 0.7, 1.5e-6, 4e-3, start=0.29e-6)
    ends, means = post.cycle_averages(times, values)
    settling = post.settling_time(ends, means, 0.3e-6, 8.3e-6)
    remaining = 0.15 * math.exp(-(8e-6 - post.WINDOW_CYCLES * PERIOD / 2) / 1.5e-6)
    expected = 1.5e-6 * math.log(0.15 / (post.SETTLING_BAND + remaining))
    print(f"1.5 us tail in an 8 us hold: {settling * 1e6:.4f} us, hand figure {expected * 1e6:.4f} us")
    assert settling is not None
    assert settling > 5e-6
    assert settling == pytest.approx(expected, abs=PERIOD)


@pytest.mark.parametrize("after", [0.602, 0.6], ids=["small_step", "no_step"])
def test_settling_without_a_crossing_gives_none(after):
    ends, means = post.cycle_averages(*step_wave(0.3e-6, 1.8e-6, 0.6, after, 100e-9, 4e-3))
    settling = post.settling_time(ends, means, 0.3e-6, 1.8e-6)
    print(f"step from 0.6 to {after} V: {settling}")
    assert settling is None


@pytest.mark.parametrize(
    "stop, short", [(1.8e-6 + PERIOD / 2, 0.0), (1.8e-6, 6.4e-12)], ids=["stop_mid_cycle", "waveform_short_of_stop"]
)
def test_settling_final_value_of_a_hold_off_the_cycle_edges(stop, short):
    # The last 20 whole cycles of the hold give the final value whether the hold ends on an edge or not.
    # Move the last point a few ps early as well, as in the wrdata file of the bench's run.
    times, values = step_wave(0.3e-6, stop, 0.6, 0.7, 100e-9, 4e-3)
    times[-1] -= short
    ends, means = post.cycle_averages(times, values)
    settling = post.settling_time(ends, means, 0.3e-6, stop)
    print(f"hold to {stop * 1e6:.6f} us, waveform to {times[-1] * 1e6:.6f} us: settles in {settling}")
    assert settling == pytest.approx(100e-9 * math.log(100 / 3), abs=PERIOD)


def test_settling_just_past_the_drift_limit():
    # A 0.3 us hold like the bench's top level, 10 cycles out of the band and a drift over its last 0.1 us,
    # which holds 240 cycles
    for drift, keeps in ((0.09e-3, True), (0.11e-3, False)):
        means = [0.6] * 720 + [0.75] * 10 + [0.7] * 470 + [0.7 + drift * index / 239 for index in range(240)]
        ends, averages = cycles(means)
        settling = post.settling_time(ends, averages, 0.3e-6, 0.6e-6)
        print(f"drift {drift * 1e3:.2f} mV over the last 0.1 us: {settling}")
        if keeps:
            assert settling == pytest.approx(10 * PERIOD)
        else:
            assert settling is None


def test_settling_leaves_drift_before_the_last_0_1_us_out():
    # Drift 0.5 mV in the cycles just before the last 0.1 us and none inside it, so the rule decides
    means = [0.6] * 720 + [0.75] * 10 + [0.7] * 230 + [0.7005 - 0.5e-3 * index / 239 for index in range(240)]
    means += [0.7] * 240
    ends, averages = cycles(means)
    settling = post.settling_time(ends, averages, 0.3e-6, 0.6e-6)
    print(f"0.5 mV of drift from 0.2 to 0.1 us before the stop: {settling}")
    assert settling == pytest.approx(10 * PERIOD)


def test_settling_just_past_the_band():
    # One late cycle on either side of the 3 mV band, above and below the final value
    for offset, expected in ((2.99e-3, 5), (-2.99e-3, 5), (3.01e-3, 101), (-3.01e-3, 101)):
        means = [0.6] * 720 + [0.65] * 5 + [0.7] * 95 + [0.7 + offset] + [0.7] * 619
        ends, averages = cycles(means)
        settling = post.settling_time(ends, averages, 0.3e-6, 0.6e-6)
        print(f"late cycle {offset * 1e3:+.2f} mV: settles after {settling / PERIOD:.2f} cycles")
        assert settling == pytest.approx(expected * PERIOD)


# Selection (design review R6)

# The die of R6, G_m 43.2 mS, V_i 0.348 V, V_low 0.537 V, V_high 0.774 V, G 6.28 dB, Z_opt 11.1 ohm
R6_LINE = fit.Line(43.2e-3, 0.348, (0.448, 0.774), 20, 3)
R6_DIE = Die(R6_LINE, [0.3, 0.774, 0.9], [5.88, 6.28, 6.28], 0.774, 0.537, 6.28, 11.1, -2.5)

# At -5 dB, equation (2) gives P_o -1.22 dBm, I_D 11.66 mA and V_target 0.618 V
R6_CODE4 = (0.539, 0.771, 0.539, 0.539, 0.539, 0.539, 0.539, 0.5325, 0.583, 0.718, 0.776)
R6_CODE5 = (0.551, 0.772, 0.551, 0.551, 0.551, 0.551, 0.551, 0.5425, 0.594, 0.726, 0.777)


def test_r6_selection_takes_the_measured_curve():
    # Hold the meeting powers on the line between the levels, so that the curve is the review's
    found = {}
    for code, levels in ((4, R6_CODE4), (5, R6_CODE5)):
        offsets, vgbs = with_meetings(R6_DIE, levels)
        holds = hold_list(vgbs, offsets)
        error = post.tracking_error(R6_DIE, holds)
        ends, means = post.cycle_averages(*staircase(vgbs))
        found[code] = post.figures(R6_DIE, code, holds, ends, means)
        deviation = found[code].gain_deviation_db
        print(f"code {code}: tracking error {error * 1e3:.2f} mV, gain deviation {deviation:.3f} dB")
        assert found[code].tracking_error_mv == pytest.approx(error * 1e3)
        assert found[code].gain_deviation_db <= post.GAIN_LIMIT_DB
    assert found[4].tracking_error_mv == pytest.approx(35.0, abs=1.0)
    assert found[5].tracking_error_mv == pytest.approx(24.0, abs=1.0)

    # Both orders
    assert post.choose([found[4], found[5]]).code == 5
    assert post.choose([found[5], found[4]]).code == 5


# Selection rule


def test_choose_takes_the_lower_tracking_error_in_either_order():
    first, second = candidate(3, 22.0, 0.4), candidate(6, 18.0, 0.9)
    print("18 mV against 22 mV, both within 1 dB")
    assert post.choose([first, second]).code == 6
    assert post.choose([second, first]).code == 6


def test_choose_prefers_the_gain_limit_to_a_lower_error():
    within, outside = candidate(4, 30.0, 0.8), candidate(2, 10.0, 1.2)
    print("30 mV within 1 dB against 10 mV at 1.2 dB")
    assert post.choose([within, outside]).code == 4
    assert post.choose([outside, within]).code == 4


def test_choose_takes_the_least_gain_deviation_when_none_is_within():
    first, second = candidate(1, 5.0, 1.6), candidate(7, 40.0, 1.3)
    print("1.3 dB against 1.6 dB, none within 1 dB")
    assert post.choose([first, second]).code == 7
    assert post.choose([second, first]).code == 7


def test_choose_ranks_a_missing_error_last():
    unsettled, settled = candidate(2, None, 0.5), candidate(5, 40.0, 0.5)
    print("no tracking error against 40 mV")
    assert post.choose([unsettled, settled]).code == 5
    assert post.choose([settled, unsettled]).code == 5


def test_choose_gives_a_tie_to_the_lower_code():
    for error, deviation in ((20.0, 0.5), (None, 0.5), (20.0, 1.5)):
        low, high = candidate(3, error, deviation), candidate(4, error, deviation)
        print(f"tie at {error} mV and {deviation} dB")
        assert post.choose([low, high]).code == 3
        assert post.choose([high, low]).code == 3


def test_choose_without_candidates_fails():
    with pytest.raises(PostError):
        post.choose([])


def test_choose_just_past_the_gain_limit():
    for deviation, expected in ((1.0, 2), (1.01, 5)):
        edge, inside = candidate(2, 30.0, deviation), candidate(5, 40.0, 0.5)
        print(f"30 mV at {deviation} dB against 40 mV at 0.5 dB: code {post.choose([edge, inside]).code}")
        assert post.choose([edge, inside]).code == expected
        assert post.choose([inside, edge]).code == expected


# Tracking error


def test_tracking_error_just_past_the_movement_limit():
    offsets, vgbs = with_meetings(R6_DIE, R6_CODE5)
    for hold in (offsets.index(-5.0), offsets.index(meeting_offsets(R6_DIE)[0])):
        for movement, keeps in ((0.49e-3, True), (0.51e-3, False)):
            holds = hold_list(vgbs, offsets)
            holds[hold] = replace(holds[hold], movement=movement)
            error = post.tracking_error(R6_DIE, holds)
            print(f"hold {hold + 1} at {offsets[hold]:+.3f} dB moves {movement * 1e3:.2f} mV: tracking error {error}")
            assert (error is not None) == keeps


def test_tracking_error_ignores_the_level_above_the_top():
    holds = hold_list(*reversed(with_meetings(R6_DIE, R6_CODE5)))
    holds[-1] = replace(holds[-1], vgb=0.9, movement=5e-3)
    error = post.tracking_error(R6_DIE, holds)
    print(f"VGB 0.9 V and still moving 5 mV at +6 dB: tracking error {error}")
    assert error * 1e3 == pytest.approx(24.0, abs=1.0)


def test_held_curve_takes_the_last_hold_of_a_power():
    offsets, vgbs = with_meetings(R6_DIE, R6_CODE5)
    vgbs[0] = 0.9
    held, voltages = post.held_curve(hold_list(vgbs, offsets))
    print(f"held powers {held}")
    assert held == sorted(set(offsets))
    assert voltages[held.index(-10.0)] == R6_CODE5[2]
    assert len(held) == len(offsets) - 1


def test_tracking_error_takes_the_last_hold_of_a_level():
    # Hold the nine levels alone, and lift -7.5 dB and the first -10 dB hold 30 mV above V_target, leaving
    # the second on it. The line from the second hold to -7.5 dB passes the V_low meeting at the hand figure.
    vgbs = [R6_DIE.target(R6_DIE.top_dbm + min(offset, 0.0)) for offset in LEVEL_OFFSETS]
    vgbs[0] += 30e-3
    vgbs[7] += 30e-3
    meeting = R6_DIE.meeting_dbm(R6_DIE.lower) - R6_DIE.top_dbm
    expected = (meeting + 10) / 2.5 * (vgbs[7] - R6_DIE.lower)
    error = post.tracking_error(R6_DIE, hold_list(vgbs))
    print(f"V_low meets at {meeting:.3f} dB: tracking error {error * 1e3:.3f} mV, hand figure {expected * 1e3:.3f} mV")
    assert error == pytest.approx(expected, abs=0.01e-3)

    # Every hold still counts at its own level
    vgbs[0] += 15e-3
    error = post.tracking_error(R6_DIE, hold_list(vgbs))
    print(f"first -10 dB hold 45 mV above V_target: tracking error {error * 1e3:.3f} mV")
    assert error == pytest.approx(45e-3, abs=0.01e-3)


def test_tracking_error_reads_the_bow_between_levels():
    # Put both corners of V_target on levels, V_high at the top and V_low 7.5 dB below, and VGB on V_target.
    # Equation (2) rises as e^(k x) in dB with k = ln(10)/20, so a chord from a to b lies furthest above
    # it where the slope of e^(k x) equals the chord's, at x = ln(slope/k)/k.
    threshold, upper = R6_LINE.threshold, R6_DIE.upper
    lower = threshold + (upper - threshold) / 10 ** (7.5 / 20)
    top = R6_DIE.meeting_dbm(upper)
    die = replace(R6_DIE, lower=lower, top_dbm=top)
    vgbs = [die.target(top + min(offset, 0.0)) for offset in LEVEL_OFFSETS]
    error = post.tracking_error(die, hold_list(vgbs))

    # Widest gap of the three chords on the slope, where V_target - V_i = (V_high - V_i) e^(k x)
    k = math.log(10) / 20
    scale = upper - threshold
    gaps = []
    for a, b in ((-7.5, -5.0), (-5.0, -2.5), (-2.5, 0.0)):
        slope = (math.exp(k * b) - math.exp(k * a)) / (b - a)
        x = math.log(slope / k) / k
        chord = math.exp(k * a) + slope * (x - a)
        gaps.append(scale * (chord - math.exp(k * x)))
    print(f"VGB on V_target: tracking error {error * 1e3:.4f} mV, widest chord {max(gaps) * 1e3:.4f} mV")
    assert error == pytest.approx(max(gaps), abs=0.01e-3)


def chord_gaps(upper_offset, threshold, upper, powers):
    """The widest gap under each chord of V_target between neighbouring POWERS on its slope, in dB from the top.

    V_target - V_i = (V_high - V_i) e^(k (x - x_high)) with k = ln(10)/20, and a chord from a to b lies
    furthest above it where the slope of the exponential equals the chord's.
    """
    k = math.log(10) / 20
    scale = upper - threshold
    gaps = []
    for a, b in zip(powers, powers[1:]):
        rise = lambda x: math.exp(k * (x - upper_offset))
        slope = (rise(b) - rise(a)) / (b - a)
        x = upper_offset + math.log(slope / k) / k
        gaps.append(scale * (rise(a) + slope * (x - a) - rise(x)))
    return gaps


def test_perfect_die_with_and_without_the_meeting_holds():
    # Put VGB on V_target at every hold of the R6 die, whose V_target meets V_high 1.04 dB below the top
    low, high = meeting_offsets(R6_DIE)
    nine = [R6_DIE.target(R6_DIE.top_dbm + min(offset, 0.0)) for offset in LEVEL_OFFSETS]
    alone = post.tracking_error(R6_DIE, hold_list(nine))

    # The chord from -2.5 dB to the top cuts the corner at V_high by (-x_high/2.5) (V_high - V_target(-2.5 dB))
    corner = -high / 2.5 * (R6_DIE.upper - R6_DIE.target(R6_DIE.top_dbm - 2.5))
    print(f"meetings at {low:+.3f} and {high:+.3f} dB")
    print(f"nine levels alone: {alone * 1e3:.3f} mV, the corner's chord by hand {corner * 1e3:.3f} mV")
    assert high == pytest.approx(-1.04, abs=0.005)
    assert alone == pytest.approx(corner, abs=0.01e-3)
    assert alone * 1e3 == pytest.approx(27.4, abs=0.05)

    # With the meeting holds, the widest chord on the slope is left
    offsets = staircase_offsets(R6_DIE)
    perfect = [R6_DIE.target(R6_DIE.top_dbm + min(offset, 0.0)) for offset in offsets]
    held = post.tracking_error(R6_DIE, hold_list(perfect, offsets))
    powers = sorted(offset for offset in set(offsets) if low <= offset <= high)
    gaps = chord_gaps(high, R6_LINE.threshold, R6_DIE.upper, powers)
    print(f"with the meeting holds: {held * 1e3:.3f} mV, widest chord by hand {max(gaps) * 1e3:.3f} mV")
    assert held == pytest.approx(max(gaps), abs=0.01e-3)
    assert held * 1e3 == pytest.approx(3.2, abs=0.1)


def test_tracking_error_of_a_die_off_target_at_the_v_low_meeting_alone():
    offsets = staircase_offsets(R6_DIE)
    low = meeting_offsets(R6_DIE)[0]
    vgbs = [R6_DIE.target(R6_DIE.top_dbm + min(offset, 0.0)) for offset in offsets]
    vgbs[offsets.index(low)] += 25e-3
    error = post.tracking_error(R6_DIE, hold_list(vgbs, offsets))
    print(f"25 mV above V_target at {low:+.3f} dB alone: tracking error {error * 1e3:.3f} mV")
    assert error == pytest.approx(25e-3, abs=0.01e-3)


# Meeting holds


def printed_meetings(die, shift=(0.0, 0.0)):
    """The meeting lines that the deck prints for DIE, each moved by SHIFT in dB"""
    low, high = meeting_offsets(die)
    return {"meeting_low_offset_db": low + shift[0], "meeting_high_offset_db": high + shift[1]}


def test_meeting_notes_of_a_die_inside_the_range():
    notes = post.meeting_notes(R6_DIE, printed_meetings(R6_DIE), staircase_offsets(R6_DIE))
    print(notes)
    assert notes == []


@pytest.mark.parametrize("which", [0, 1], ids=["v_low", "v_high"])
@pytest.mark.parametrize("shift, agrees", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_meeting_notes_just_past_the_agreement(which, shift, agrees):
    # Move the printed meeting and its hold together, so that only the agreement decides
    moved = [0.0, 0.0]
    moved[which] = shift
    values = printed_meetings(R6_DIE, tuple(moved))
    offsets = list(staircase_offsets(R6_DIE))
    index = offsets.index(meeting_offsets(R6_DIE)[which])
    offsets[index] += shift
    print(f"meeting {which} moved {shift:+.3f} dB")
    if agrees:
        assert post.meeting_notes(R6_DIE, values, offsets) == []
    else:
        with pytest.raises(PostError, match="the die's own"):
            post.meeting_notes(R6_DIE, values, offsets)


@pytest.mark.parametrize("which", [0, 1], ids=["v_low", "v_high"])
def test_meeting_notes_without_the_meeting_hold_fail(which):
    offsets = list(staircase_offsets(R6_DIE))
    offsets.remove(meeting_offsets(R6_DIE)[which])
    print(f"holds {offsets}")
    with pytest.raises(PostError, match="holds no level"):
        post.meeting_notes(R6_DIE, printed_meetings(R6_DIE), offsets)


def test_meeting_notes_of_meetings_outside_the_range():
    # A top level 1.5 dB lower puts V_high's meeting 0.46 dB above it, and V_low at 0.39 V puts its meeting
    # 1.1 dB below the lowest level
    for die, end in ((replace(R6_DIE, top_dbm=-4.0), "top level"), (replace(R6_DIE, lower=0.39), "lowest level")):
        offsets = staircase_offsets(die)
        notes = post.meeting_notes(die, printed_meetings(die), offsets)
        print(f"meetings at {meeting_offsets(die)}: holds {offsets}: {notes}")
        assert len(notes) == 1
        assert notes[0].startswith("note: ") and notes[0].endswith(end)
        assert len(offsets) == 13


@pytest.mark.parametrize("shift, agrees", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_low_amplitude_just_past_the_agreement(shift, agrees):
    # a_low of R6_DIE moved by SHIFT in dB
    own = networks.amplitude_at(R6_DIE.meeting_dbm(R6_DIE.lower))
    values = {"low_amplitude": own * 10 ** (shift / 20)}
    print(f"a_low {own:.6f} V moved {shift:+.3f} dB")
    if agrees:
        assert post.low_amplitude_check(R6_DIE, values) == pytest.approx(shift, abs=1e-9)
    else:
        with pytest.raises(PostError, match="die's own"):
            post.low_amplitude_check(R6_DIE, values)


def test_low_amplitude_by_hand():
    # V_low's meeting power P gives a_low = sqrt(400 P), so 1 mW gives 0.6325 V
    die = replace(R6_DIE, top_dbm=0.0)
    power = die.meeting_dbm(die.lower)
    own = math.sqrt(400 * 10 ** ((power - 30) / 10))
    print(f"meeting {power:.4f} dBm, a_low {own:.6f} V")
    assert post.low_amplitude_check(die, {"low_amplitude": own}) == pytest.approx(0.0, abs=1e-9)
    assert networks.amplitude_at(0.0) == pytest.approx(0.632456, abs=1e-6)
    with pytest.raises(PostError):
        post.low_amplitude_check(die, {"low_amplitude": 2 * own})


@pytest.mark.parametrize("printed", [0.0, -0.2, float("nan")])
def test_low_amplitude_garbled_fails(printed):
    with pytest.raises(PostError, match="can't be compared"):
        post.low_amplitude_check(R6_DIE, {"low_amplitude": printed})


def test_gain_deviation_counts_a_gain_above_the_reference():
    # Take a table that climbs 1.5 dB from V_high to 0.9 V, and VGB 26 mV over V_high at the top level
    die = replace(R6_DIE, gains=[5.88, 6.28, 7.78])
    vgbs = R6_CODE5[:1] + (0.8,) + R6_CODE5[2:-1] + (0.85,)
    ends, means = post.cycle_averages(*staircase(vgbs))
    found = post.figures(die, 5, hold_list(vgbs), ends, means)
    expected = 1.5 * (0.8 - 0.774) / (0.9 - 0.774)
    print(f"gain deviation {found.gain_deviation_db:.4f} dB, hand figure {expected:.4f} dB, +6 dB hold left out")
    assert found.gain_deviation_db == pytest.approx(expected, abs=1e-6)


# A whole run

# The die of the synthetic run, with a gain table that falls 1 dB from V_high = 0.77 V to V_low = 0.53 V
RUN_SUPPLY = 1.2
RUN_TRANSCONDUCTANCE = 43.2e-3
RUN_THRESHOLD = 0.34
RUN_UPPER = 0.77
RUN_GAIN = 6.28
RUN_GAIN_SLOPE = 1 / 0.24
RUN_RISE = 10e-9
RUN_FALL = 12e-9

# VGB of each level, code 4 worst at -5 dB (30 mV under V_target 0.610 V) and code 5 at 25 mV
RUN_LEVELS = {
    4: {-20.0: 0.533, -17.5: 0.533, -15.0: 0.533, -12.5: 0.533, -10.0: 0.533, -7.5: 0.535, -5.0: 0.580,
        -2.5: 0.712, 0.0: 0.767, 6.0: 0.772},
    5: {-20.0: 0.545, -17.5: 0.545, -15.0: 0.545, -12.5: 0.545, -10.0: 0.545, -7.5: 0.548, -5.0: 0.585,
        -2.5: 0.722, 0.0: 0.768, 6.0: 0.773},
}


def run_sweeps() -> list[str]:
    """The DC sweep of the stage and the gain table, as the deck prints them"""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 241"]

    # A smooth turn-on into the line G_m (V - V_i)
    for index in range(241):
        gate = 0.005 * index
        current = RUN_TRANSCONDUCTANCE * 0.01 * math.log1p(math.exp((gate - RUN_THRESHOLD) / 0.01))
        lines += [f"gate_{index} = {gate:g}", f"current_{index} = {current:g}"]

    # Gain table, as the load amplitude for a unit port amplitude
    lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", " Reference value :  2.40000e+09"]
    for index in range(61):
        bias = 0.3 + 0.01 * index
        gain = RUN_GAIN + RUN_GAIN_SLOPE * (bias - RUN_UPPER)
        lines += [f"load_{index} = {10 ** (gain / 20) / 2:g}"]
    lines += [f"bias_{index} = {0.3 + 0.01 * index:g}" for index in range(61)]
    return lines


def run_die() -> Die:
    """The die that the post script fits to the run's sweeps"""
    text = "\n".join(run_sweeps() + ["input_top_dbm = -2.5", "z_opt = 11.1", f"supply = {RUN_SUPPLY:g}"])
    return post.die_from(ngspice.parse_output("run", text, "", 0), driver.driver_geometry(PROJECT).squares)


RUN_DIE = run_die()
RUN_OFFSETS = staircase_offsets(RUN_DIE)
RUN_STOPS = hold_stops(len(RUN_OFFSETS))
RUN_ABOVE = len(RUN_OFFSETS)


def run_vgbs(code: int) -> list[float]:
    """VGB of each hold of one code's staircase, the meeting holds on the line between the levels"""
    offsets, vgbs = with_meetings(RUN_DIE, [RUN_LEVELS[code][offset] for offset in LEVEL_OFFSETS])
    assert offsets == RUN_OFFSETS
    return vgbs


def run_printed(code: int) -> dict[str, float]:
    """Measures of one code's staircase, hold by hold"""
    values = {}
    for hold, offset in enumerate(RUN_OFFSETS, 1):
        level = offset + 20
        values[f"vdd_current_code{code}_hold{hold}"] = 95e-6 + 1e-6 * level + 0.5e-6 * code
        values[f"drain_current_code{code}_hold{hold}"] = 9e-3 + 0.55e-3 * level + 0.1e-3 * code
        values[f"drain_source_code{code}_hold{hold}"] = 1.2 + 0.008 * level + 0.001 * code
        values[f"drain_gate_code{code}_hold{hold}"] = 0.7 + 0.012 * level
        values[f"gate_source_code{code}_hold{hold}"] = 0.45 + 0.006 * level

    # Put the peak of the held powers on V_DG at -5 dB, so that a figure read from V_DS alone falls short
    values[f"drain_gate_code{code}_hold{RUN_OFFSETS.index(-5.0) + 1}"] = 1.37 + 0.001 * code

    # The +6 dB hold swings past the model limit, which the stress figure leaves out
    values[f"drain_source_code{code}_hold{RUN_ABOVE}"] = 1.91
    values[f"drain_gate_code{code}_hold{RUN_ABOVE}"] = 1.54
    return values


def run_log(printed: dict[str, dict[str, float]]) -> str:
    """A run.log in the form ngspice prints, values among its chatter"""
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: tracking bench of adaptive_bias_driver", ""]
    lines += ["input_top_dbm = -2.5", "z_opt = 11.1"]
    lines += run_sweeps()

    # Meeting powers and the staircase
    low, high = meeting_offsets(RUN_DIE)
    lines += [f"meeting_low_offset_db = {low:g}", f"meeting_high_offset_db = {high:g}"]
    lines.append(f"low_amplitude = {networks.amplitude_at(RUN_DIE.meeting_dbm(RUN_DIE.lower)):.8g}")
    for hold, (stop, offset) in enumerate(zip(RUN_STOPS, RUN_OFFSETS), 1):
        lines += [f"hold_stop{hold} = {stop:g}", f"hold_offset_db{hold} = {offset:g}"]
    lines.append(f"hold_count = {len(RUN_OFFSETS)}")

    # No-input operating points and candidates
    lines += [f"vgb_no_input_code{code} = {0.509 + 0.012 * code:g}" for code in range(8)]
    lines += ["prediction_settled = 1", "knee_code = 4.6", "code_offset = -0.45", "first_code_predicted = 4.15"]
    lines += ["first_code_forced = -1", "candidate_first = 4", "first_error_mv = 30", "predicted_gain_mv = 4.5"]
    lines += ["staircase_count = 2", "staircase_reason = 2", "candidate_second = 5"]

    # Measures of each staircase, in the form of meas
    for values in printed.values():
        for name, value in values.items():
            hold = int(name.rsplit("hold", 1)[1])
            window = f"from=  {RUN_STOPS[hold - 1] - 20 * PERIOD:e} to=  {RUN_STOPS[hold - 1]:e}"
            lines.append(f"{name}=  {value:e} {window if 'current' in name else f'at=  {RUN_STOPS[hold - 1]:e}'}")
    lines += ["ngspice-45 done", f"supply = {RUN_SUPPLY:g}", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """A whole tracking run folder of two candidates"""
    folder = tmp_path_factory.mktemp("tracking")
    printed = {code: run_printed(code) for code in RUN_LEVELS}
    (folder / "run.log").write_text(run_log(printed))
    for code in RUN_LEVELS:
        times, values = staircase(run_vgbs(code), RUN_RISE, RUN_FALL)
        text = "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))
        (folder / f"vgb_code{code}.txt").write_text(text)
    print(f"run folder {folder}, {len(times)} points a staircase")
    return folder, printed


def figure_values(lines: list[str]) -> dict[str, float]:
    """The name = value lines of the post script"""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_tracking_run_prints_each_figure_once(run):
    folder, _ = run
    lines = post.tracking(folder, PROJECT)
    print("\n".join(lines))
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    for name in FIGURE_NAMES + ("v_high", "v_low", "gain_db", "gm", "vi"):
        assert names.count(name) == 1, name
    notes = [line for line in lines if line.startswith("note:")]
    assert notes == [
        "note: the probes under carrier put this die's knee at code 4.60, and with the offset of -0.45 to the best "
        "code its first code at 4.15, so code 4 ran first",
        "note: 2 staircases ran, since code 5 was predicted 4.50 mV better than code 4",
    ]
    found = figure_values(lines)
    assert found["staircase_count"] == 2 and found["knee_code"] == 4.6 and found["first_code_predicted"] == 4.15
    assert found["candidate_error_code4_mv"] == pytest.approx(30.0, abs=0.05)
    assert found["candidate_error_code5_mv"] == pytest.approx(25.0, abs=0.05)
    assert found["candidate_gain_deviation_code5_db"] == found["gain_deviation_db"]


def test_tracking_run_against_hand_figures(run):
    folder, printed = run
    found = figure_values(post.tracking(folder, PROJECT))
    chosen = printed[5]
    levels = RUN_LEVELS[5]
    print(found)

    # Die
    assert found["gm"] == pytest.approx(RUN_TRANSCONDUCTANCE, rel=1e-4)
    assert found["vi"] == pytest.approx(RUN_THRESHOLD, abs=1e-5)
    assert found["v_high"] == pytest.approx(RUN_UPPER, abs=1e-5)
    assert found["v_low"] == pytest.approx(RUN_UPPER - 1 / RUN_GAIN_SLOPE, abs=1e-4)
    assert found["gain_db"] == pytest.approx(RUN_GAIN, abs=1e-4)

    # Choice and tracking
    assert found["trim_code"] == 5
    assert found["tracking_error_mv"] == pytest.approx(25.0, abs=0.05)
    assert found["gain_deviation_db"] == pytest.approx(RUN_GAIN_SLOPE * (RUN_UPPER - levels[-20.0]), abs=1e-3)

    # Measures as written
    assert found["current_ratio"] == pytest.approx(
        chosen["drain_current_code5_hold4"] / chosen["drain_current_code5_hold2"], rel=1e-5
    )
    vdd = [value for name, value in chosen.items() if name.startswith("vdd_current")]
    assert found["bias_current_ua"] == pytest.approx(max(vdd) * 1e6, rel=1e-5)
    peaks = [
        value for name, value in chosen.items()
        if not name.startswith(("vdd", "drain_current")) and not name.endswith(f"hold{RUN_ABOVE}")
    ]
    assert found["stress_v"] == pytest.approx(max(peaks), rel=1e-5)
    assert found["stress_v"] < chosen[f"drain_source_code5_hold{RUN_ABOVE}"]
    assert found["input_range_db"] == 20


def test_tracking_run_residue_and_settling_by_hand(run):
    # A 1 mV carrier on VGB is a residue of 1 mV, neither its peak to peak nor its RMS value
    folder, _ = run
    found = figure_values(post.tracking(folder, PROJECT))
    step = RUN_LEVELS[5][0.0] - RUN_LEVELS[5][-10.0]
    settling = max(RUN_RISE, RUN_FALL) * math.log(step / post.SETTLING_BAND)
    print(f"residue {found['residue_mv']} mV, settling {found['settling_us']} us against {settling * 1e6:.5f} us")
    assert found["residue_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["settling_us"] == pytest.approx(settling * 1e6, abs=PERIOD * 1e6)


def test_tracking_run_with_one_staircase(run, tmp_path):
    # Keep code 4 alone, as a clear prediction runs it
    folder, _ = run
    text = (folder / "run.log").read_text()
    text = text.replace("staircase_count = 2", "staircase_count = 1").replace("predicted_gain_mv = 4.5", "predicted_gain_mv = 0")
    text = text.replace("staircase_reason = 2", "staircase_reason = 1")
    (tmp_path / "run.log").write_text(text.replace("candidate_second = 5", "candidate_second = -1"))
    shutil.copy(folder / "vgb_code4.txt", tmp_path)
    lines = post.tracking(tmp_path, PROJECT)
    print("\n".join(lines))
    assert figure_values(lines)["trim_code"] == 4
    assert figure_values(lines)["tracking_error_mv"] == pytest.approx(30.0, abs=0.05)
    assert [line for line in lines if line.startswith("note:")][1:] == [
        "note: 1 staircase ran, since no code next to the first is predicted better by more than the threshold"
    ]


def test_tracking_run_notes_a_code_below_v_low_and_a_forced_code(run, tmp_path):
    # The deck ran code 5 for the gain row, and a study forced code 4 first
    folder, _ = run
    text = (folder / "run.log").read_text().replace("staircase_reason = 2", "staircase_reason = 3")
    (tmp_path / "run.log").write_text(text.replace("first_code_forced = -1", "first_code_forced = 4"))
    for code in RUN_LEVELS:
        shutil.copy(folder / f"vgb_code{code}.txt", tmp_path)
    notes = [line for line in post.tracking(tmp_path, PROJECT) if line.startswith("note:")]
    print(notes)
    assert notes[:2] == [
        "note: a study forced the first code to 4",
        "note: 2 staircases ran, since the lowest level of code 4 lies below V_low, so code 5, the first code above it "
        "predicted to hold V_low or code 7, ran for the gain row",
    ]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("prediction_settled = 1", "prediction_settled = 0", "probe hold"),
        ("staircase_reason = 2", "staircase_reason = 5", "staircase_reason"),
        ("staircase_reason = 2", "staircase_reason = 0", "staircase_reason"),
        ("staircase_reason = 2", "staircase_reason = 1", "staircase_reason"),
        ("staircase_reason = 2", "staircase_reason = 4", "staircase_reason"),
        ("staircase_count = 2", "staircase_count = 1", "staircase_reason"),
        ("candidate_second = 5", "", "candidate_second"),
        ("first_error_mv = 30", "", "first_error_mv"),
    ],
    ids=[
        "unsettled", "reason_past_4", "no_reason", "one_staircase_reason_with_two", "no_code_above_with_two",
        "count_against_the_second", "missing_second", "missing_first_error",
    ],
)
def test_tracking_run_with_a_bad_prediction_fails(run, tmp_path, old, new, message):
    folder, _ = run
    text = (folder / "run.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    for code in RUN_LEVELS:
        shutil.copy(folder / f"vgb_code{code}.txt", tmp_path)
    with pytest.raises(PostError, match=message) as caught:
        post.tracking(tmp_path, PROJECT)
    print(caught.value)


def moved_meeting(text: str) -> str:
    """The log with the deck's V_low meeting 0.05 dB from the die's own"""
    low = meeting_offsets(RUN_DIE)[0]
    return text.replace(f"meeting_low_offset_db = {low:g}", f"meeting_low_offset_db = {low + 0.05:g}")


def moved_low_amplitude(text: str) -> str:
    """The log with the deck's a_low 1% above the die's own, 0.086 dB"""
    own = networks.amplitude_at(RUN_DIE.meeting_dbm(RUN_DIE.lower))
    return text.replace(f"low_amplitude = {own:.8g}", f"low_amplitude = {own * 1.01:.8g}")


@pytest.mark.parametrize(
    "change",
    [
        moved_meeting,
        lambda text: text.replace("hold_count = 13", "hold_count = 13.5"),
        lambda text: text.replace("hold_count = 13", "hold_count = 14"),
        lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hold_offset_db8 ")),
        moved_low_amplitude,
        lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("low_amplitude ")),
    ],
    ids=["meeting_moved", "count_not_whole", "count_past_the_holds", "missing_offset", "a_low_moved", "missing_a_low"],
)
def test_tracking_run_with_a_bad_staircase_fails(run, tmp_path, change):
    folder, _ = run
    text = (folder / "run.log").read_text()
    changed = change(text)
    assert changed != text
    (tmp_path / "run.log").write_text(changed)
    for code in RUN_LEVELS:
        shutil.copy(folder / f"vgb_code{code}.txt", tmp_path)
    with pytest.raises(PostError) as caught:
        post.tracking(tmp_path, PROJECT)
    print(caught.value)


def test_holds_from_just_past_the_movement_limit(run):
    # Ramp VGB over the last 50 ns of the top level, so the last cycle's average lies MOVEMENT above the first
    folder, _ = run
    values = post.read_log(folder / "run.log", post.TRACKING_EXPECT)
    times, vgb = staircase(run_vgbs(5), RUN_RISE, RUN_FALL)
    ramp_start = RUN_STOPS[1] - 50e-9
    die = post.die_from(values, driver.driver_geometry(PROJECT).squares)
    for movement, keeps in ((0.49e-3, True), (0.51e-3, False)):
        slope = movement / (50e-9 - PERIOD / 2)
        ramped = [
            value + slope * (time - ramp_start) if ramp_start < time <= RUN_STOPS[1] else value
            for time, value in zip(times, vgb)
        ]
        holds = post.holds_from(values, 5, times, ramped, *post.cycle_averages(times, ramped))
        error = post.tracking_error(die, holds)
        print(f"top level moves {holds[1].movement * 1e3:.4f} mV over 60 ns: tracking error {error}")
        assert holds[1].movement == pytest.approx(movement, abs=2e-6)
        assert (error is not None) == keeps


# Logs and the command


def test_read_log_of_the_run(run):
    folder, printed = run
    values = post.read_log(folder / "run.log", post.TRACKING_EXPECT)
    print(f"{len(values)} values")
    assert values["supply"] == RUN_SUPPLY
    assert values["drain_current_code5_hold4"] == pytest.approx(printed[5]["drain_current_code5_hold4"], rel=1e-6)


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text.replace("z_opt = 11.1", "z_opt = eleven"),
        lambda text: text.replace("ngspice-45 done", "Error: no such vector v(vgb)\nngspice-45 done"),
        lambda text: "\n".join(text.splitlines()[: len(text.splitlines()) // 2]),
        lambda text: text.replace("candidate_first = 4\n", ""),
        lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("meeting_low_offset_db")),
        lambda text: text.replace("meeting_high_offset_db = -", "meeting_high_offset_db = -1.0x"),
    ],
    ids=["not_a_number", "error_line", "first_half", "missing_candidate", "missing_meeting", "garbled_meeting"],
)
def test_read_log_of_a_garbled_run_fails(run, tmp_path, change):
    folder, _ = run
    path = tmp_path / "run.log"
    path.write_text(change((folder / "run.log").read_text()))
    print(f"{path.stat().st_size} bytes")
    with pytest.raises(PostError):
        post.read_log(path, post.TRACKING_EXPECT)


def test_read_log_of_a_missing_file_fails(tmp_path):
    with pytest.raises(PostError):
        post.read_log(tmp_path / "run.log", post.TRACKING_EXPECT)


@pytest.mark.parametrize(
    "text",
    [
        " 0.00000000e+00  5.45876626e-01 \n 1.30208000e-11  5.4587x626e-01 \n",
        " 0.00000000e+00  5.45876626e-01 \n 1.30208000e-11 \n",
        " 0.00000000e+00  5.45876626e-01  7.1e-01 \n",
        "",
    ],
    ids=["garbled_value", "missing_value", "three_columns", "empty"],
)
def test_read_waveform_of_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "vgb_code4.txt"
    path.write_text(text)
    print(repr(text))
    with pytest.raises(PostError):
        post.read_waveform(path)


def test_main_prints_the_run(run, monkeypatch, capsys):
    folder, _ = run
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(PROJECT)
    assert post.main(["tracking"]) == 0
    printed = capsys.readouterr().out
    print(f"main printed {len(printed.splitlines())} lines")
    assert printed.splitlines() == post.tracking(folder, PROJECT)


@pytest.mark.parametrize(
    "arguments, folder",
    [(["tracking"], None), (["trim"], "run"), ([], "run"), (["tracking", "tracking"], "run"), (["tracking"], "empty")],
    ids=["no_signoff_dir", "wrong_bench", "no_bench", "two_benches", "folder_without_a_run"],
)
def test_main_fails_without_a_run(run, tmp_path, monkeypatch, arguments, folder):
    monkeypatch.chdir(PROJECT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if folder == "run":
        monkeypatch.setenv("SIGNOFF_DIR", str(run[0]))
    if folder == "empty":
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(arguments)
    print(f"{arguments} with SIGNOFF_DIR {folder}: exit {code}")
    assert code != 0


# Least rise for review finding R1


def test_least_rise_in_level_order_whatever_the_hold_order():
    # VGB rises 10 mV a level, except 2 mV from -5 to -2.5 dB
    by_offset = {-20.0: 0.50, -17.5: 0.51, -15.0: 0.52, -12.5: 0.53, -10.0: 0.54, -7.5: 0.55, -5.0: 0.56,
                 -2.5: 0.562, 0.0: 0.572, 6.0: 0.582}
    holds = hold_list([by_offset[offset] for offset in LEVEL_OFFSETS])
    print(f"least rise {post.least_rise(holds) * 1e3:.3f} mV")
    assert post.least_rise(holds) == pytest.approx(2e-3)
    assert post.least_rise(holds[::-1]) == pytest.approx(2e-3)


def test_least_rise_that_falls_is_negative():
    by_offset = {offset: 0.5 + 0.01 * rank for rank, offset in enumerate(sorted(set(LEVEL_OFFSETS)))}
    by_offset[6.0] = by_offset[0.0] - 0.5e-3
    holds = hold_list([by_offset[offset] for offset in LEVEL_OFFSETS])
    assert post.least_rise(holds) == pytest.approx(-0.5e-3)


# Second review, case 1


def test_tracking_error_reads_the_power_where_the_target_leaves_v_low():
    # Put V_low's meeting point 1 dB above the -10 dB level and VGB 25 mV above V_target at every level.
    # Between -10 and -7.5 dB the chord then lies 25 mV + 0.4 of V_target's rise to -7.5 dB above V_low
    # at the meeting point, more than at any level.
    meeting = R6_DIE.top_dbm - 9.0
    lower = R6_DIE.line.threshold + math.sqrt(
        2 * 10 ** ((meeting + R6_DIE.gain - 30) / 10) / R6_DIE.load
    ) / R6_DIE.line.transconductance
    die = replace(R6_DIE, lower=lower)
    assert die.meeting_dbm(lower) == pytest.approx(meeting)
    vgbs = [die.target(die.top_dbm + min(offset, 0.0)) + 25e-3 for offset in LEVEL_OFFSETS]
    error = post.tracking_error(die, hold_list(vgbs))

    # The chord at the meeting point, by hand
    rise = die.target(die.top_dbm - 7.5) - lower
    by_hand = 25e-3 + 0.4 * rise
    print(f"V_low {lower:.4f} V, rise to -7.5 dB {rise * 1e3:.2f} mV, error {error * 1e3:.2f} mV")
    print(f"at the meeting point by hand {by_hand * 1e3:.2f} mV")
    assert error >= by_hand - 1e-6
    assert error > 25e-3 + 1e-3
