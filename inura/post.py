"""Bench figures from the printed values"""

import math
import os
import sys
from collections.abc import Sequence
from dataclasses import dataclass, replace
from pathlib import Path

from inura import driver, equations, fit, networks, ngspice

CARRIER_HZ = networks.CARRIER_HZ
PERIOD = 1 / CARRIER_HZ

# Windows of the plan's rules
WINDOW_CYCLES = 20
MOVEMENT_WINDOW = 60e-9
MOVEMENT_LIMIT = 0.5e-3
SETTLING_BAND = 3e-3
DRIFT_WINDOW = 0.1e-6
DRIFT_LIMIT = 0.1e-3
GAIN_LIMIT_DB = 1.0
STEP_DB = 10.0
ABOVE_TOP_DB = networks.ABOVE_TOP_DB

# Points of the tracking error between levels
GRID_DB = 0.05

# Agreement of the deck's meeting powers with the die's own
MEETING_AGREEMENT_DB = 0.01

TRACKING_EXPECT = (
    "supply", "input_top_dbm", "z_opt", "meeting_low_offset_db", "meeting_high_offset_db",
    "gate_0", "current_0", "bias_0", "load_0", "vgb_no_input_code7", "low_amplitude", "prediction_settled",
    "knee_code", "code_offset", "first_code_predicted", "first_code_forced", "candidate_first",
)

# What the deck prints after its first staircase, where its probes settled
RULE_EXPECT = ("hold_count", "first_error_mv", "predicted_gain_mv", "staircase_count", "staircase_reason", "candidate_second")

# Why the deck ran its staircases, by its staircase_reason
STAIRCASE_REASONS = (1, 2, 3, 4)


class PostError(Exception):
    """A log or a waveform that gives no figures"""


@dataclass(frozen=True)
class Hold:
    """One hold of a staircase, its level against the top and its figures"""

    start: float
    stop: float
    offset_db: float
    vgb: float
    movement: float
    residue: float
    vdd_current: float
    drain_current: float
    stress: float


@dataclass(frozen=True)
class Die:
    """The driver's line, gain table and limits of one die"""

    line: fit.Line
    biases: list[float]
    gains: list[float]
    upper: float
    lower: float
    gain: float
    load: float
    top_dbm: float

    def target(self, input_dbm: float) -> float:
        """V_target at an input power"""
        return equations.target(
            input_dbm, self.gain, self.load, self.line.transconductance, self.line.threshold, self.lower, self.upper
        )

    def meeting_dbm(self, voltage: float) -> float:
        """The input power where equation (2) reaches VOLTAGE"""
        return equations.input_dbm_at(
            voltage, self.gain, self.load, self.line.transconductance, self.line.threshold
        )


@dataclass(frozen=True)
class Figures:
    """The figures of one candidate code, None where a rule leaves no value"""

    code: int
    tracking_error_mv: float | None
    gain_deviation_db: float
    current_ratio: float
    residue_mv: float
    settling_us: float | None
    bias_current_ua: float
    stress_v: float
    input_range_db: float


# Waveforms


def cycle_averages(times: Sequence[float], values: Sequence[float]) -> tuple[list[float], list[float]]:
    """The mean of VALUES over each whole carrier cycle from time 0, with each cycle's end time.

    The waveform is integrated by trapezoids and read at the cycle edges by
    linear interpolation, so the time points need not fall on the edges.
    """
    if len(times) != len(values) or len(times) < 2:
        raise PostError(f"a waveform needs two or more points, not {len(times)} times and {len(values)} values")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError("the times of a waveform must rise strictly")
    if any(not math.isfinite(value) for value in list(times) + list(values)):
        raise PostError("a waveform holds a value that is not a finite number")

    # Running integral at each point
    integral = [0.0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        integral.append(integral[-1] + step * (values[index] + values[index - 1]) / 2)

    # Integral at each cycle edge
    edges = []
    index = 1
    edge = math.ceil(times[0] / PERIOD - 1e-9) * PERIOD
    while edge <= times[-1] + 1e-18:
        while times[index] < edge and index < len(times) - 1:
            index += 1
        fraction = (edge - times[index - 1]) / (times[index] - times[index - 1])
        value = values[index - 1] + fraction * (values[index] - values[index - 1])
        partial = (edge - times[index - 1]) * (values[index - 1] + value) / 2
        edges.append((edge, integral[index - 1] + partial))
        edge += PERIOD
    if len(edges) < 2:
        raise PostError("the waveform holds no whole carrier cycle")
    ends = [end for end, _ in edges[1:]]
    means = [(later - earlier) / PERIOD for (_, earlier), (_, later) in zip(edges, edges[1:])]
    return ends, means


def window(ends: Sequence[float], means: Sequence[float], start: float, stop: float) -> list[float]:
    """The cycle averages of the cycles that lie wholly from START to STOP"""
    inside = [mean for end, mean in zip(ends, means) if end - PERIOD >= start - 1e-15 and end <= stop + 1e-15]
    if not inside:
        raise PostError(f"no whole carrier cycle lies from {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    return inside


def settling_time(
    ends: Sequence[float], means: Sequence[float], step: float, stop: float
) -> float | None:
    """The settling time after a step at STEP, in seconds, or None where the plan's rule can't decide.

    The final value is the mean of the whole cycles in the last 20 cycle
    lengths before STOP. The time is the end of the last cycle whose average
    lies more than 3 mV from it. A hold whose average still moves by more
    than 0.1 mV over its last 0.1 us has no value, and neither has a step
    after which no cycle leaves the band, since nothing crossed it.
    """
    last = window(ends, means, stop - WINDOW_CYCLES * PERIOD, stop)
    final = sum(last) / len(last)
    tail = window(ends, means, stop - DRIFT_WINDOW, stop)
    if max(tail) - min(tail) > DRIFT_LIMIT:
        return None
    after = [(end, mean) for end, mean in zip(ends, means) if end - PERIOD >= step - 1e-15 and end <= stop + 1e-15]
    outside = [end for end, mean in after if abs(mean - final) > SETTLING_BAND]
    if not outside:
        return None
    return outside[-1] - step


# Log


def read_log(path: Path, expect: Sequence[str]) -> dict[str, float]:
    """The values of a bench's ngspice log, failing on any error line or a missing value"""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    try:
        return ngspice.parse_output(path.name, text, "", 0, expect)
    except ngspice.NgspiceError as error:
        raise PostError(str(error)) from None


def read_waveform(path: Path) -> tuple[list[float], list[float]]:
    """Time and value columns from wrdata"""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    times, values = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise PostError(f"{path.name}, line {number}: not a time and a value: {line.strip()!r}") from None
        times.append(time)
        values.append(value)
    if not times:
        raise PostError(f"{path} holds no waveform")
    return times, values


# Tracking bench


def die_from(values: dict[str, float], squares: float) -> Die:
    """The die's line, gain table and limits from the forced runs"""
    voltages, currents = driver.table(values, "gate", "current")
    biases, loads = driver.table(values, "bias", "load")
    supply = values["supply"]
    line = fit.line(voltages, currents, squares, supply)
    gains = [networks.transducer_gain(load) for load in loads]
    upper = equations.upper_limit(supply, line.threshold)
    return Die(
        line,
        biases,
        gains,
        upper,
        equations.lower_limit(biases, gains, upper),
        equations.gain_at(biases, gains, upper),
        values["z_opt"],
        values["input_top_dbm"],
    )


def hold_count(values: dict[str, float]) -> int:
    """The number of holds that the deck printed, each with its stop and offset"""
    count = values["hold_count"]
    if count != int(count) or count < 2:
        raise PostError(f"the deck printed a hold count of {count:g}, not a whole number of two or more")
    for index in range(1, int(count) + 1):
        for name in (f"hold_stop{index}", f"hold_offset_db{index}"):
            if name not in values:
                raise PostError(f"the deck printed {int(count)} holds but no {name}")
    return int(count)


def holds_from(
    values: dict[str, float],
    code: int,
    times: Sequence[float],
    vgb: Sequence[float],
    ends: Sequence[float],
    means: Sequence[float],
) -> list[Hold]:
    """The holds of one staircase from the printed values, the VGB waveform and its cycle averages"""
    holds = []
    start = 0.0
    for index in range(1, hold_count(values) + 1):
        holds.append(hold_from(values, code, index, start, times, vgb, ends, means))
        start = holds[-1].stop
    return holds


def hold_from(
    values: dict[str, float],
    code: int,
    index: int,
    start: float,
    times: Sequence[float],
    vgb: Sequence[float],
    ends: Sequence[float],
    means: Sequence[float],
) -> Hold:
    """Hold INDEX of a run, from START to its printed stop, with VGB over its last cycles"""
    stop = values[f"hold_stop{index}"]
    tail = stop - WINDOW_CYCLES * PERIOD
    level = window(ends, means, tail, stop)
    recent = window(ends, means, stop - MOVEMENT_WINDOW, stop)
    samples = [value for time, value in zip(times, vgb) if tail <= time <= stop]
    mean = sum(level) / len(level)
    return Hold(
        start,
        stop,
        values[f"hold_offset_db{index}"],
        mean,
        max(recent) - min(recent),
        max(abs(value - mean) for value in samples),
        values[f"vdd_current_code{code}_hold{index}"],
        values[f"drain_current_code{code}_hold{index}"],
        max(values[f"{name}_code{code}_hold{index}"] for name in ("drain_source", "drain_gate", "gate_source")),
    )


def meeting_notes(die: Die, values: dict[str, float], offsets: Sequence[float]) -> list[str]:
    """Notes on the two meeting holds, failing where the deck held another power than this die's.

    OFFSETS are those of the staircase's holds. The deck holds each power
    where V_target meets V_low or V_high, or the range's end where that
    power lies outside the range. Each meeting power that the deck printed,
    and the offset of its hold, must lie within 0.01 dB of the die's own.
    """
    inside = [offset for offset in offsets if offset <= 0]
    lowest, highest = min(inside), max(inside)
    notes = []
    for name, limit, voltage in (("low", "V_low", die.lower), ("high", "V_high", die.upper)):
        offset = die.meeting_dbm(voltage) - die.top_dbm
        printed = values[f"meeting_{name}_offset_db"]
        if abs(printed - offset) > MEETING_AGREEMENT_DB:
            raise PostError(
                f"the deck puts the meeting with {limit} at {printed:+.4f} dB, "
                f"the die's own is {offset:+.4f} dB"
            )

        # Find the hold, at the range's end where the meeting lies outside
        held = min(max(offset, lowest), highest)
        if not any(abs(hold_offset - held) <= MEETING_AGREEMENT_DB for hold_offset in offsets):
            raise PostError(f"the staircase holds no level at {held:+.4f} dB, where V_target meets {limit}")
        if held != offset:
            end = "lowest level" if held == lowest else "top level"
            notes.append(
                f"note: V_target meets {limit} at {offset:+.3f} dB, outside the range, "
                f"so its hold sits at the {end}"
            )
    return notes


def low_amplitude_check(die: Die, values: dict[str, float]) -> float:
    """The deck's a_low against the die's own, in dB, failing beyond MEETING_AGREEMENT_DB.

    The deck computes a_low in its control language from its own meeting
    power, and its candidate codes rest on it.
    """
    own = networks.amplitude_at(die.meeting_dbm(die.lower))
    printed = values["low_amplitude"]
    if not (math.isfinite(printed) and printed > 0 and math.isfinite(own) and own > 0):
        raise PostError(f"the deck's a_low of {printed} V can't be compared with the die's own of {own} V")
    apart = 20 * math.log10(printed / own)
    if abs(apart) > MEETING_AGREEMENT_DB:
        raise PostError(
            f"the deck puts a_low at {printed:.6f} V, the die's own is {own:.6f} V, {apart:+.4f} dB apart"
        )
    return apart


def held_curve(holds: Sequence[Hold]) -> tuple[list[float], list[float]]:
    """The held powers' offsets in rising order, and VGB at each from its last hold"""
    latest = {}
    for hold in holds:
        latest[hold.offset_db] = hold.vgb
    offsets = sorted(latest)
    return offsets, [latest[offset] for offset in offsets]


def tracking_error(die: Die, holds: Sequence[Hold]) -> float | None:
    """The worst distance of VGB from V_target over the range, in V, or None where a level is unsettled.

    VGB is interpolated linearly in dB between the held powers, the levels
    and the two meeting holds, the last hold of each power standing for it.
    The error is read on a 0.05 dB grid, at the two powers where V_target
    meets V_low and V_high, and at every hold inside the range.
    """
    levels = [hold for hold in holds if hold.offset_db <= 0]
    if any(hold.movement > MOVEMENT_LIMIT for hold in levels):
        return None
    offsets, voltages = held_curve(levels)
    powers = [die.top_dbm + offset for offset in offsets]

    # Points to read
    points = [powers[0] + GRID_DB * index for index in range(int(round((powers[-1] - powers[0]) / GRID_DB)) + 1)]
    for voltage in (die.lower, die.upper):
        meeting = die.meeting_dbm(voltage)
        if powers[0] <= meeting <= powers[-1]:
            points.append(meeting)
    worst = max(abs(interpolate(powers, voltages, point) - die.target(point)) for point in points)

    # Every hold at its own level
    return max([worst] + [abs(hold.vgb - die.target(die.top_dbm + hold.offset_db)) for hold in levels])


def interpolate(xs: Sequence[float], ys: Sequence[float], x: float) -> float:
    """Y at X on the line through the points, within their span"""
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index] + 1e-12:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    raise PostError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def figures(die: Die, code: int, holds: Sequence[Hold], ends: Sequence[float], means: Sequence[float]) -> Figures:
    """The figures of one candidate code"""

    # Settling after the 10 dB steps up to the top and back down
    times = []
    for before, after in zip(holds, holds[1:]):
        offsets = (before.offset_db, after.offset_db)
        if max(offsets) == 0 and abs(abs(after.offset_db - before.offset_db) - STEP_DB) < 1e-9:
            times.append(settling_time(ends, means, after.start, after.stop))
    if not times:
        raise PostError("the staircase holds no 10 dB step")
    settling = None if any(time is None for time in times) else max(times)
    return replace(curve_figures(die, code, holds), settling_us=None if settling is None else settling * 1e6)


def curve_figures(die: Die, code: int, holds: Sequence[Hold]) -> Figures:
    """The figures of one code from its held powers alone, without a settling time"""
    levels = [hold for hold in holds if hold.offset_db <= 0]
    if not levels:
        raise PostError("no hold lies inside the range")
    lowest = min(levels, key=lambda hold: hold.offset_db)
    top = max(levels, key=lambda hold: hold.offset_db)
    gains = [equations.gain_at(die.biases, die.gains, hold.vgb) for hold in levels]
    error = tracking_error(die, holds)
    return Figures(
        code,
        None if error is None else error * 1e3,
        max(abs(gain - die.gain) for gain in gains),
        lowest.drain_current / top.drain_current,
        max(hold.residue for hold in holds) * 1e3,
        None,
        max(hold.vdd_current for hold in holds) * 1e6,
        max(hold.stress for hold in levels),
        top.offset_db - lowest.offset_db,
    )


def least_rise(holds: Sequence[Hold]) -> float:
    """The least rise of VGB from one held power to the next, in rising order and through the level above the top"""
    _, voltages = held_curve(holds)
    return min(later - earlier for earlier, later in zip(voltages, voltages[1:]))


def choose(candidates: Sequence[Figures]) -> Figures:
    """The candidate with the least tracking error among those within 1 dB of gain, else the least gain deviation.

    A candidate without a tracking error counts as the worst of those
    within 1 dB. Equal candidates go to the lower code.
    """
    if not candidates:
        raise PostError("no candidate staircase to choose from")
    within = [candidate for candidate in candidates if candidate.gain_deviation_db <= GAIN_LIMIT_DB]
    if within:
        return min(
            within,
            key=lambda candidate: (
                math.inf if candidate.tracking_error_mv is None else candidate.tracking_error_mv,
                candidate.code,
            ),
        )
    return min(candidates, key=lambda candidate: (candidate.gain_deviation_db, candidate.code))


def staircase_notes(values: dict[str, float]) -> list[str]:
    """Notes on the first code and on why the deck ran one staircase or two, failing on a reason it does not know"""
    reason = values["staircase_reason"]
    count = values["staircase_count"]
    first, second = int(values["candidate_first"]), int(values["candidate_second"])
    if reason not in STAIRCASE_REASONS or count != (1 if second < 0 else 2) or count != (2 if reason in (2, 3) else 1):
        raise PostError(
            f"the deck printed staircase_reason = {reason:g} with {count:g} staircases and a second code of {second}, "
            "which its rule does not give"
        )
    notes = []
    if values["first_code_forced"] >= 0:
        notes.append(f"note: a study forced the first code to {first}")
    else:
        notes.append(
            f"note: the probes under carrier put this die's knee at code {values['knee_code']:.2f}, and with the "
            f"offset of {values['code_offset']:+.2f} to the best code its first code at {values['first_code_predicted']:.2f}, "
            f"so code {first} ran first"
        )
    if reason == 1:
        notes.append("note: 1 staircase ran, since no code next to the first is predicted better by more than the threshold")
    if reason == 2:
        notes.append(
            f"note: 2 staircases ran, since code {second} was predicted {values['predicted_gain_mv']:.2f} mV better "
            f"than code {first}"
        )
    if reason == 3:
        notes.append(
            f"note: 2 staircases ran, since the lowest level of code {first} lies below V_low, so code {second}, the first "
            "code above it predicted to hold V_low or code 7, ran for the gain row"
        )
    if reason == 4:
        notes.append(f"note: 1 staircase ran, and the lowest level of code {first} lies below V_low with no code above it")
    return notes


def tracking(folder: Path, root: Path) -> list[str]:
    """The figure lines of a tracking run"""
    values = read_log(folder / "run.log", TRACKING_EXPECT)
    die = die_from(values, driver.driver_geometry(root).squares)
    lines = [
        f"v_high = {die.upper:.6g}",
        f"v_low = {die.lower:.6g}",
        f"gain_db = {die.gain:.6g}",
        f"gm = {die.line.transconductance:.6g}",
        f"vi = {die.line.threshold:.6g}",
    ]
    if values["prediction_settled"] != 1:
        raise PostError("a probe hold at a_low moved node A by more than the drift rule allows, so no staircase ran")
    missing = [name for name in RULE_EXPECT if name not in values]
    if missing:
        raise PostError(f"the deck printed no {', '.join(missing)} after its first staircase")
    lines += staircase_notes(values)
    count = int(values["staircase_count"])

    # Figures of each candidate
    candidates = []
    staircases = {}
    for name in ("candidate_first", "candidate_second"):
        code = int(values[name])
        if code < 0:
            continue
        times, vgb = read_waveform(folder / f"vgb_code{code}.txt")
        ends, means = cycle_averages(times, vgb)
        staircases[code] = holds_from(values, code, times, vgb, ends, means)
        candidates.append(figures(die, code, staircases[code], ends, means))
    chosen = choose(candidates)
    lines += meeting_notes(die, values, [hold.offset_db for hold in staircases[chosen.code]])
    low_amplitude_check(die, values)

    # Print VGB of each hold and its least rise, for review finding R1
    holds = staircases[chosen.code]
    for index, hold in enumerate(holds, 1):
        lines.append(f"vgb_hold{index} = {hold.vgb:.6g}")
    lines.append(f"least_rise_mv = {least_rise(holds) * 1e3:.6g}")

    # Print each candidate's tracking error and gain deviation, for studies of the rule
    for candidate in candidates:
        error = candidate.tracking_error_mv
        if error is not None:
            lines.append(f"candidate_error_code{candidate.code}_mv = {error:.6g}")
        lines.append(f"candidate_gain_deviation_code{candidate.code}_db = {candidate.gain_deviation_db:.6g}")

    # Print the chosen candidate, leaving out a figure that has no value
    for name in (
        "tracking_error_mv", "gain_deviation_db", "current_ratio", "residue_mv", "settling_us",
        "bias_current_ua", "stress_v", "input_range_db",
    ):
        value = getattr(chosen, name)
        if value is None:
            lines.append(f"note: {name} has no value, since a hold did not settle")
        else:
            lines.append(f"{name} = {value:.6g}")
    lines.append(f"trim_code = {chosen.code}")
    lines.append(f"knee_code = {values['knee_code']:.6g}")
    lines.append(f"first_code_predicted = {values['first_code_predicted']:.6g}")
    lines.append(f"staircase_count = {count}")
    return lines


BENCHES = {"tracking": tracking}


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m inura.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("inura.post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = BENCHES[arguments[0]](Path(folder), Path.cwd())
    except (PostError, ValueError, KeyError, driver.CharacterisationError) as error:
        print(f"inura.post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
