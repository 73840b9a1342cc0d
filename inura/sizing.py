"""Sizing evaluator of the tracking curve"""

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from inura import block, driver, networks, ngspice, post

CORNERS = ("tt", "ss", "ff")

# The tracking deck up to its staircase, which the evaluator runs as it is
TRACKING_DECK = Path("benches", "tracking.sp")
FRONT_END = "* Order the holds and write the staircase's envelope"
FRONT_EXPECT = tuple(name for name in post.TRACKING_EXPECT if name != "hold_count")

# Held powers in dB from the top, and the hold of each from the no-input point
LEVEL_OFFSETS = tuple(-networks.LEVEL_STEP_DB * (networks.LEVELS - 1 - index) for index in range(networks.LEVELS))
POWER_HOLD = block.FIRST_HOLD

# Waveform that each power's deck writes in its run folder
WAVEFORM = "vgb.txt"


class SizingError(Exception):
    """An evaluation that gives no figures"""


@dataclass(frozen=True)
class CornerResult:
    """One corner of an evaluation at the code that the post script's rule chose"""

    corner: str
    predicted_code: float
    candidates: tuple[int, ...]
    figures: post.Figures
    holds: tuple[post.Hold, ...]
    least_rise: float
    die: post.Die


@dataclass(frozen=True)
class Evaluation:
    """The corners of one evaluation and the wall seconds of each of its ngspice runs"""

    corners: tuple[CornerResult, ...]
    seconds: tuple[float, ...]

    @property
    def worst_error_mv(self) -> float | None:
        """The worst tracking error over the corners, None where a corner has none"""
        errors = [result.figures.tracking_error_mv for result in self.corners]
        if not errors or any(error is None for error in errors):
            return None
        return max(errors)


def front_deck(root: Path, corner: str) -> ngspice.Deck:
    """The tracking deck up to its staircase: the die's sweeps, the meeting powers, the probes and the codes"""
    path = root / TRACKING_DECK
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    if text.count(FRONT_END) != 1:
        raise SizingError(f"{path} holds the line {FRONT_END!r} {text.count(FRONT_END)} times, not once")
    text = text[: text.index(FRONT_END)] + "quit\n.endc\n.end\n"
    return ngspice.Deck(f"evaluate_front_{corner}", text, FRONT_EXPECT, corner)


def held_offsets(values: dict[str, float]) -> list[float]:
    """The powers that the staircase holds, in dB from the top and rising, and 6 dB above the top last.

    The nine levels and the two powers where V_target meets V_low and
    V_high, each meeting at the range's end where it lies outside, as
    benches/staircase.control holds them.
    """
    offsets = set(LEVEL_OFFSETS)
    for name in ("meeting_low_offset_db", "meeting_high_offset_db"):
        offset = values.get(name)
        if offset is None or not math.isfinite(offset):
            raise SizingError(f"the front printed {name} = {offset}, not a finite offset")
        offsets.add(min(max(offset, LEVEL_OFFSETS[0]), 0.0))
    return sorted(offsets) + [networks.ABOVE_TOP_DB]


def power_deck(root: Path, corner: str, code: int, index: int, offset: float, top_dbm: float) -> ngspice.Deck:
    """One held power at one code, from the no-input point, with the tracking deck's readings of a hold.

    The deck prints the names that the tracking deck prints for hold
    INDEX, so that inura.post reads it by its own rule, and writes VGB on
    an even time grid.
    """
    amplitude = networks.port_amplitudes(top_dbm)[networks.LEVELS - 1] * 10 ** (offset / 20)
    tail = POWER_HOLD - block.WINDOW_CYCLES / networks.CARRIER_HZ
    drive = block.staircase_drive([(f"{amplitude:.9g}", 0.0, POWER_HOLD)])
    suffix = f"code{code}_hold{index}"
    control = f"""tran $tran_step {POWER_HOLD:g} 0 $tran_step

* Voltages across MD and the currents
let drain_source = abs(v(rf_out) - v(xdut.xdriver.source))
let drain_gate = abs(v(rf_out) - v(xdut.driver_gate))
let gate_source = abs(v(xdut.driver_gate) - v(xdut.xdriver.source))
let supply_current = -i(vdd)
let drain_current = -i(vdrain)

* Means and peaks over the last {block.WINDOW_CYCLES} cycles
meas tran vdd_current_{suffix} avg supply_current from={tail:.9g} to={POWER_HOLD:.9g}
meas tran drain_current_{suffix} avg drain_current from={tail:.9g} to={POWER_HOLD:.9g}
meas tran drain_source_{suffix} max drain_source from={tail:.9g} to={POWER_HOLD:.9g}
meas tran drain_gate_{suffix} max drain_gate from={tail:.9g} to={POWER_HOLD:.9g}
meas tran gate_source_{suffix} max gate_source from={tail:.9g} to={POWER_HOLD:.9g}
echo hold_stop{index} = {POWER_HOLD:.9g}
echo hold_offset_db{index} = {offset:.9g}

* Write VGB on an even time grid for the cycle averages
linearize v(vgb)
wrdata {WAVEFORM} v(vgb)"""
    expect = tuple(
        f"{name}_{suffix}" for name in ("vdd_current", "drain_current", "drain_source", "drain_gate", "gate_source")
    ) + (f"hold_stop{index}", f"hold_offset_db{index}")
    network = f".include {root / 'benches' / 'network.inc'}"
    return block.block_deck(
        f"evaluate_{corner}_code{code}_hold{index}", f"held power {offset:+.4f} dB at code {code}", corner, root,
        network, drive, control, expect, code=code, heading="Sizing evaluator", generator="inura evaluate",
    )


def candidates(values: dict[str, float], corner: str) -> tuple[int, ...]:
    """The codes that the tracking deck's rule chose from its probes, failing where a probe moved"""
    if values["prediction_settled"] != 1:
        raise SizingError(f"at {corner} a probe hold at a_low did not settle, so the rule chose no code")
    codes = []
    for name in ("candidate_first", "candidate_second"):
        code = values[name]
        if code != int(code) or not -1 <= code <= 7:
            raise SizingError(f"at {corner} the front printed {name} = {code:g}, not a code or -1")
        if code >= 0:
            codes.append(int(code))
    if not codes:
        raise SizingError(f"at {corner} the rule chose no code")
    return tuple(codes)


def corner_holds(
    root: Path, deck_names: Sequence[str], runs: Sequence[dict[str, float]], code: int
) -> tuple[post.Hold, ...]:
    """The held powers of one code, each from its own run folder, by inura.post's rule of a hold"""
    holds = []
    for index, (name, values) in enumerate(zip(deck_names, runs), 1):
        times, vgb = post.read_waveform(ngspice.run_folder(name, root) / WAVEFORM)
        ends, means = post.cycle_averages(times, vgb)
        try:
            holds.append(post.hold_from(values, code, index, 0.0, times, vgb, ends, means))
        except post.PostError as error:
            raise SizingError(f"{name}: {error}") from None
    return tuple(holds)


def evaluate(root: Path, corners: Sequence[str] = CORNERS, workers: int | None = None) -> Evaluation:
    """Run the front of the tracking deck at each corner, then every held power of its codes in parallel"""
    root = Path(root)
    squares = driver.driver_geometry(root).squares
    seconds: list[float] = []

    # Run the fronts
    print(f"evaluate: the tracking deck's front at {', '.join(corners)}", flush=True)
    front_seconds: list[float] = []
    fronts = ngspice.run_decks([front_deck(root, corner) for corner in corners], root=root, workers=workers,
                               seconds=front_seconds)
    seconds += front_seconds

    # Lay out the held powers of every candidate code
    plans = []
    decks = []
    for corner, values in zip(corners, fronts):
        die = post.die_from(values, squares)
        offsets = held_offsets(values)
        for code in candidates(values, corner):
            names = []
            for index, offset in enumerate(offsets, 1):
                deck = power_deck(root, corner, code, index, offset, die.top_dbm)
                decks.append(deck)
                names.append(deck.name)
            plans.append((corner, code, names))
    print(f"evaluate: {len(decks)} held powers", flush=True)
    power_seconds: list[float] = []
    runs = ngspice.run_decks(decks, root=root, workers=workers, seconds=power_seconds)
    seconds += power_seconds
    by_name = {deck.name: values for deck, values in zip(decks, runs)}

    # Score each corner's codes and choose among them
    results = []
    for corner, values in zip(corners, fronts):
        die = post.die_from(values, squares)
        scored = {}
        for plan_corner, code, names in plans:
            if plan_corner != corner:
                continue
            holds = corner_holds(root, names, [by_name[name] for name in names], code)
            scored[code] = (post.curve_figures(die, code, holds), holds)
        chosen = post.choose([figures for figures, _ in scored.values()])
        holds = scored[chosen.code][1]
        results.append(
            CornerResult(corner, values["predicted_code"], tuple(scored), chosen, holds, post.least_rise(holds), die)
        )
        error = "none" if chosen.tracking_error_mv is None else f"{chosen.tracking_error_mv:.2f} mV"
        print(f"evaluate: {corner} code {chosen.code} of {sorted(scored)}, tracking error {error}", flush=True)
    return Evaluation(tuple(results), tuple(seconds))


# Agreement of a held power's offset with the tracking bench's, in dB
OFFSET_AGREEMENT_DB = 1e-3


@dataclass(frozen=True)
class Agreement:
    """How far one corner of an evaluation lies from the tracking bench at the same code"""

    corner: str
    code: int
    worst_vgb: float
    worst_offset_db: float
    error_difference_mv: float | None


def bench_curve(folder: Path) -> tuple[int, dict[float, float], float | None]:
    """The chosen code, VGB at each held power and the tracking error of one tracking run's folder.

    The deck's run.log gives each hold's power and the post script's
    post.log VGB of each hold at the chosen code, the last hold of a power
    standing for it.
    """
    run = post.read_log(folder / "run.log", ("hold_count",))
    printed = post.read_log(folder / "post.log", ("trim_code",))
    curve = {}
    for index in range(1, post.hold_count(run) + 1):
        name = f"vgb_hold{index}"
        if name not in printed:
            raise SizingError(f"{folder / 'post.log'} holds no {name}")
        curve[run[f"hold_offset_db{index}"]] = printed[name]
    error = printed.get("tracking_error_mv")
    return int(printed["trim_code"]), curve, error


def agreement(result: CornerResult, folder: Path) -> Agreement:
    """The evaluation's corner against the tracking bench's run of the same corner in FOLDER"""
    code, curve, error = bench_curve(folder)
    if code != result.figures.code:
        raise SizingError(f"at {result.corner} the bench chose code {code} and the evaluator code {result.figures.code}")
    worst, worst_offset = -1.0, math.nan
    for hold in result.holds:
        matches = [offset for offset in curve if abs(offset - hold.offset_db) <= OFFSET_AGREEMENT_DB]
        if len(matches) != 1:
            raise SizingError(f"at {result.corner} the bench holds {len(matches)} powers at {hold.offset_db:+.4f} dB, not one")
        difference = abs(hold.vgb - curve[matches[0]])
        if difference > worst:
            worst, worst_offset = difference, hold.offset_db
    ours = result.figures.tracking_error_mv
    difference = None if ours is None or error is None else ours - error
    return Agreement(result.corner, code, worst, worst_offset, difference)


def report(evaluation: Evaluation) -> str:
    """The figures of an evaluation, VGB at each held power and its cost, as text"""
    lines = ["| Corner | Predicted code | Codes run | Chosen code | Tracking error (mV) | Gain deviation (dB) "
             "| Current ratio | Residue (mV) | Bias current (uA) | Stress (V) | Least rise (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in evaluation.corners:
        figures = result.figures
        error = "none" if figures.tracking_error_mv is None else f"{figures.tracking_error_mv:.2f}"
        codes = " and ".join(str(code) for code in result.candidates)
        lines.append(
            f"| {result.corner} | {result.predicted_code:.2f} | {codes} | {figures.code} | {error} "
            f"| {figures.gain_deviation_db:.3f} | {figures.current_ratio:.3f} | {figures.residue_mv:.2f} "
            f"| {figures.bias_current_ua:.1f} | {figures.stress_v:.3f} | {result.least_rise * 1e3:.2f} |"
        )

    # VGB at each held power of the chosen code
    lines += ["", "| Corner | Power from the top (dB) | VGB (V) | V_target (V) | Movement (mV) |", "|---|---|---|---|---|"]
    for result in evaluation.corners:
        for hold in result.holds:
            target = result.die.target(result.die.top_dbm + hold.offset_db) if hold.offset_db <= 0 else math.nan
            shown = "above the range" if math.isnan(target) else f"{target:.5f}"
            lines.append(
                f"| {result.corner} | {hold.offset_db:+.3f} | {hold.vgb:.5f} | {shown} | {hold.movement * 1e3:.3f} |"
            )

    # Cost
    total = sum(evaluation.seconds)
    lines += ["", f"{len(evaluation.seconds)} ngspice runs took {total:.1f} core-seconds, "
              f"the longest {max(evaluation.seconds):.1f} s."]
    return "\n".join(lines)


def agreement_report(agreements: Sequence[Agreement]) -> str:
    """The agreement of each corner with the tracking bench, as text"""
    lines = ["| Corner | Code | Largest VGB difference (mV) | At (dB from the top) | Tracking error, evaluator less bench (mV) |",
             "|---|---|---|---|---|"]
    for found in agreements:
        difference = "none" if found.error_difference_mv is None else f"{found.error_difference_mv:+.2f}"
        lines.append(
            f"| {found.corner} | {found.code} | {found.worst_vgb * 1e3:.2f} | {found.worst_offset_db:+.3f} | {difference} |"
        )
    return "\n".join(lines)


def evaluate_command(root: Path, workers: int | None, against: Path | None = None) -> int:
    """Evaluate the schematic at tt, ss and ff, print the figures and, with AGAINST, the bench's agreement"""
    try:
        evaluation = evaluate(root, CORNERS, workers)
        print(report(evaluation), flush=True)
        if against is not None:
            agreements = [agreement(result, against / result.corner) for result in evaluation.corners]
            print("", flush=True)
            print(agreement_report(agreements), flush=True)
    except (SizingError, post.PostError, ngspice.NgspiceError, driver.CharacterisationError) as error:
        print(f"inura evaluate: {error}", flush=True)
        return 1
    return 0
