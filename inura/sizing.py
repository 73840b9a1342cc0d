"""Sizing evaluator and search"""

import math
import shutil
import subprocess
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import minimize
from scipy.stats import qmc

from inura import block, driver, networks, ngspice, post, schematic, trim

CORNERS = ("tt", "ss", "ff")

# The tracking deck up to its staircase, which the evaluator runs as it is
TRACKING_DECK = Path("benches", "tracking.sp")
FRONT_END = "* Order the holds and write the staircase's envelope"
FRONT_EXPECT = post.TRACKING_EXPECT + tuple(f"vgb_no_input_code{code}" for code in range(7))

# Held powers in dB from the top, and the hold of each from the no-input point
LEVEL_OFFSETS = tuple(-networks.LEVEL_STEP_DB * (networks.LEVELS - 1 - index) for index in range(networks.LEVELS))
POWER_HOLD = block.FIRST_HOLD

# Waveform that each power's deck writes in its run folder
WAVEFORM = "vgb.txt"

# The block's VDD current is held to its design target at the top level here
TOP_CURRENT_CORNER = "ff"
TOP_CURRENT_CODE = 7


class SizingError(Exception):
    """An evaluation that gives no figures"""


@dataclass(frozen=True)
class CornerResult:
    """One corner of an evaluation at the code that the post script's rule chose"""

    corner: str
    first_code_predicted: float
    candidates: tuple[int, ...]
    figures: post.Figures
    holds: tuple[post.Hold, ...]
    least_rise: float
    die: post.Die
    no_input: tuple[float, ...] = ()


@dataclass(frozen=True)
class Evaluation:
    """The corners of one evaluation and the wall seconds of each of its ngspice runs"""

    corners: tuple[CornerResult, ...]
    seconds: tuple[float, ...]
    top_current_ua: float | None = None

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


def power_deck(
    root: Path, corner: str, code: int, index: int, offset: float, top_dbm: float, name: str | None = None
) -> ngspice.Deck:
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
{block.DRIVER_VOLTAGES}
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
        name or f"evaluate_{corner}_code{code}_hold{index}", f"held power {offset:+.4f} dB at code {code}", corner, root,
        network, drive, control, expect, code=code, heading="Sizing evaluator", generator="inura evaluate",
    )


def first_code(values: dict[str, float], corner: str) -> int:
    """The first code that the tracking deck's rule chose from its probes, failing where a probe moved"""
    if values["prediction_settled"] != 1:
        raise SizingError(f"at {corner} a probe hold at a_low did not settle, so the rule chose no code")
    code = values["candidate_first"]
    if code != int(code) or not 0 <= code <= 7:
        raise SizingError(f"at {corner} the front printed candidate_first = {code:g}, not a code")
    return int(code)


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


def evaluate(
    root: Path, corners: Sequence[str] = CORNERS, workers: int | None = None, top_current: bool = False
) -> Evaluation:
    """Run the front of the tracking deck at each corner, then every held power of its first code in parallel,
    and of a second code where the deck's rule, in inura.trim, asks for one.

    With TOP_CURRENT the first batch of held powers also holds the top level
    at ff, code 7, for the block's VDD current there.
    """
    root = Path(root)
    if top_current and TOP_CURRENT_CORNER not in corners:
        raise SizingError(f"the VDD current at the top level needs the corner {TOP_CURRENT_CORNER}")
    squares = driver.driver_geometry(root).squares
    seconds: list[float] = []

    # Run the fronts
    print(f"evaluate: the tracking deck's front at {', '.join(corners)}", flush=True)
    front_seconds: list[float] = []
    fronts = ngspice.run_decks([front_deck(root, corner) for corner in corners], root=root, workers=workers,
                               seconds=front_seconds)
    seconds += front_seconds

    # Lay out the held powers of each corner's first code
    dies = {corner: post.die_from(values, squares) for corner, values in zip(corners, fronts)}
    offsets = {corner: held_offsets(values) for corner, values in zip(corners, fronts)}
    plans: dict[str, dict[int, list[str]]] = {corner: {} for corner in corners}
    decks = []
    for corner, values in zip(corners, fronts):
        code = first_code(values, corner)
        powers = [power_deck(root, corner, code, index, offset, dies[corner].top_dbm)
                  for index, offset in enumerate(offsets[corner], 1)]
        decks += powers
        plans[corner][code] = [deck.name for deck in powers]
    top_deck = None
    if top_current:
        top_deck = power_deck(
            root, TOP_CURRENT_CORNER, TOP_CURRENT_CODE, 1, 0.0, dies[TOP_CURRENT_CORNER].top_dbm,
            name="evaluate_top_current",
        )
        decks.append(top_deck)
    print(f"evaluate: {len(decks)} held powers", flush=True)
    power_seconds: list[float] = []
    runs = ngspice.run_decks(decks, root=root, workers=workers, seconds=power_seconds)
    seconds += power_seconds
    by_name = {deck.name: values for deck, values in zip(decks, runs)}

    # Choose a second code by the tracking deck's rule, and hold its powers
    try:
        sweep = trim.read_sweep(root / trim.SWEEP_FILE)
    except trim.TrimError as error:
        raise SizingError(str(error)) from None
    second_decks = []
    held: dict[tuple[str, int], tuple[post.Hold, ...]] = {}
    for corner in corners:
        (code, names), = plans[corner].items()
        holds = held[corner, code] = corner_holds(root, names, [by_name[name] for name in names], code)
        try:
            decision = trim.decide(dies[corner], code, [hold.offset_db for hold in holds], [hold.vgb for hold in holds], sweep)
        except trim.TrimError as error:
            raise SizingError(f"at {corner}: {error}") from None
        if decision.second >= 0:
            powers = [power_deck(root, corner, decision.second, index, offset, dies[corner].top_dbm)
                      for index, offset in enumerate(offsets[corner], 1)]
            second_decks += powers
            plans[corner][decision.second] = [deck.name for deck in powers]
    if second_decks:
        print(f"evaluate: {len(second_decks)} held powers of second codes", flush=True)
        power_seconds = []
        runs = ngspice.run_decks(second_decks, root=root, workers=workers, seconds=power_seconds)
        seconds += power_seconds
        by_name.update({deck.name: values for deck, values in zip(second_decks, runs)})

    # Score each corner's codes and choose among them
    results = []
    for corner, values in zip(corners, fronts):
        die = dies[corner]
        scored = {}
        for code, names in plans[corner].items():
            if (corner, code) not in held:
                held[corner, code] = corner_holds(root, names, [by_name[name] for name in names], code)
            holds = held[corner, code]
            scored[code] = (post.curve_figures(die, code, holds), holds)
        chosen = post.choose([figures for figures, _ in scored.values()])
        holds = scored[chosen.code][1]
        no_input = tuple(values[f"vgb_no_input_code{code}"] for code in range(8))
        results.append(
            CornerResult(
                corner, values["first_code_predicted"], tuple(scored), chosen, holds, post.least_rise(holds), die,
                no_input,
            )
        )
        error = "none" if chosen.tracking_error_mv is None else f"{chosen.tracking_error_mv:.2f} mV"
        print(f"evaluate: {corner} code {chosen.code} of {sorted(scored)}, tracking error {error}", flush=True)
    current = None
    if top_deck is not None:
        current = by_name[top_deck.name][f"vdd_current_code{TOP_CURRENT_CODE}_hold1"] * 1e6
    return Evaluation(tuple(results), tuple(seconds), current)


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
    lines = ["| Corner | First code predicted | Codes run | Chosen code | Tracking error (mV) | Gain deviation (dB) "
             "| Current ratio | Residue (mV) | Bias current (uA) | Stress (V) | Least rise (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in evaluation.corners:
        figures = result.figures
        error = "none" if figures.tracking_error_mv is None else f"{figures.tracking_error_mv:.2f}"
        codes = " and ".join(str(code) for code in result.candidates)
        lines.append(
            f"| {result.corner} | {result.first_code_predicted:.2f} | {codes} | {figures.code} | {error} "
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


# Search over the sizes

# Seeded draws around the start before the local search, and their span in each variable's log range
START_DRAWS = 8
START_SPAN = 0.1

# First step of COBYLA in each variable's log range, and the objective of a point without one
FIRST_STEP = 0.1
NO_OBJECTIVE = 1e3


@dataclass(frozen=True)
class Variable:
    """One continuous size in metres, shared by instances of one schematic, in log-scaled bounds"""

    name: str
    schematic: str
    keys: tuple[tuple[str, str], ...]
    lower: float
    upper: float

    def __post_init__(self):
        if not 0 < self.lower < self.upper:
            raise SizingError(f"{self.name} has bounds {self.lower:g} to {self.upper:g} m, not 0 < lower < upper")

    def position(self, size: float) -> float:
        """The size's place in the log range, 0 at the lower bound and 1 at the upper"""
        return math.log(size / self.lower) / math.log(self.upper / self.lower)

    def size(self, position: float) -> float:
        """The size at a place in the log range, held within the bounds"""
        return self.lower * (self.upper / self.lower) ** min(max(position, 0.0), 1.0)


@dataclass(frozen=True)
class Limit:
    """A constraint on one figure, at most or at least its bound"""

    name: str
    bound: float
    most: bool

    def margin(self, value: float | None) -> float:
        """The margin relative to the bound, negative past it, and minus infinity without a value"""
        if value is None or not math.isfinite(value):
            return -math.inf
        scale = abs(self.bound) or 1.0
        return (self.bound - value) / scale if self.most else (value - self.bound) / scale


@dataclass(frozen=True)
class Point:
    """One evaluated point of the search"""

    count: int
    sizes: dict[str, float]
    objective: float | None
    margins: dict[str, float]
    note: str

    @property
    def feasible(self) -> bool:
        """A point with an objective and every limit met"""
        return self.objective is not None and all(margin >= 0 for margin in self.margins.values())

    @property
    def binding(self) -> str:
        """The limit with the least margin"""
        if not self.margins:
            return "none"
        return min(self.margins, key=lambda name: (self.margins[name], name))


class CountReached(Exception):
    """The search has used its count of evaluations"""


class Search:
    """A seeded search of the sizes for the least objective with every limit met.

    MEASURE takes the sizes by variable name and returns the objective (None
    where it has no value), the value of each limit's figure by its name, and
    a note. A measure that raises SizingError gives an infeasible point. The
    search draws START_DRAWS points around the start with a seeded Latin
    hypercube, then runs SciPy's COBYLA from the best of them, and stops at
    COUNT evaluations.
    """

    def __init__(self, variables, limits, measure, count: int, seed: int, report=print):
        if count < 1:
            raise SizingError(f"a search needs a count of one or more evaluations, not {count}")
        names = [variable.name for variable in variables]
        if len(set(names)) != len(names) or not names:
            raise SizingError(f"the variables {names} are empty or repeat a name")
        self.variables = tuple(variables)
        self.limits = tuple(limits)
        self.measure = measure
        self.count = count
        self.seed = seed
        self.report = report
        self.points: list[Point] = []
        self.cache: dict[tuple[float, ...], Point] = {}

    def sizes_at(self, position) -> dict[str, float]:
        """The sizes at a place in the unit cube"""
        return {variable.name: variable.size(float(value)) for variable, value in zip(self.variables, position)}

    def evaluate(self, position) -> Point:
        """Measure one place once, count it and report it"""
        key = tuple(round(float(value), 12) for value in position)
        if key in self.cache:
            return self.cache[key]
        if len(self.points) >= self.count:
            raise CountReached
        sizes = self.sizes_at(key)
        try:
            objective, values, note = self.measure(sizes)
            margins = {limit.name: limit.margin(values.get(limit.name)) for limit in self.limits}
        except SizingError as error:
            objective, margins, note = None, {limit.name: -math.inf for limit in self.limits}, str(error)
        point = Point(len(self.points) + 1, sizes, objective, margins, note)
        self.points.append(point)
        self.cache[key] = point
        best = self.best()
        shown = "none" if point.objective is None else f"{point.objective:.3f}"
        best_shown = "none yet" if best is None else f"{best.objective:.3f} at {best.count}"
        self.report(
            f"size: {point.count}/{self.count} objective {shown}, {'feasible' if point.feasible else 'infeasible'}, "
            f"best so far {best_shown}, binding {point.binding}"
            + (f" ({point.margins[point.binding]:+.3f})" if point.margins else "")
            + (f", {note}" if note else "")
        )
        return point

    def best(self) -> Point | None:
        """The feasible point with the least objective, the earlier of equals"""
        feasible = [point for point in self.points if point.feasible]
        if not feasible:
            return None
        return min(feasible, key=lambda point: (point.objective, point.count))

    def penalised(self, position) -> float:
        """COBYLA's objective, with a large value where the point has none"""
        point = self.evaluate(position)
        return NO_OBJECTIVE if point.objective is None else point.objective

    def run(self, start: dict[str, float]) -> Point:
        """Search from the start's sizes and return the best feasible point"""
        # Place the start
        origin = [variable.position(start[variable.name]) for variable in self.variables]
        for variable, value in zip(self.variables, origin):
            if not 0 <= value <= 1:
                raise SizingError(f"the start of {variable.name}, {start[variable.name]:g} m, lies outside its bounds")

        try:
            # Draw around the start
            self.evaluate(origin)
            draws = qmc.LatinHypercube(d=len(origin), seed=self.seed).random(START_DRAWS)
            for draw in draws:
                self.evaluate([min(max(o + START_SPAN * (2 * d - 1), 0.0), 1.0) for o, d in zip(origin, draw)])

            # Search locally from the best draw, or the least violation where none is feasible
            first = self.best() or max(self.points, key=lambda point: (min(point.margins.values(), default=0), -point.count))
            constraints = [
                {"type": "ineq", "fun": lambda position, name=limit.name: max(self.evaluate(position).margins[name], -NO_OBJECTIVE)}
                for limit in self.limits
            ]
            minimize(
                self.penalised,
                [variable.position(first.sizes[variable.name]) for variable in self.variables],
                method="COBYLA",
                bounds=[(0.0, 1.0)] * len(self.variables),
                constraints=constraints,
                options={"maxiter": self.count, "rhobeg": FIRST_STEP},
            )
        except CountReached:
            pass

        best = self.best()
        if best is None:
            raise SizingError(f"no point of {len(self.points)} met every limit")
        return best


# The block's search

BLOCK_SCHEMATIC = "xschem/adaptive_bias_driver.sch"
DETECTOR_SCHEMATIC = "xschem/detector_core.sch"
SEARCH_SEED = 20261224
SEARCH_COUNT = 300


def side(instance: str) -> tuple[tuple[str, str], ...]:
    """Both sides of a square capacitor"""
    return ((instance, "w"), (instance, "l"))


# Continuous sizes of the search, each within a factor of about 2 of the starting schematic's
# The detector's units keep the plan's gate area of 8 um2 at L 1 um. Its dummies
# take the units' width too, since the layout draws one unit size for all six.
BLOCK_VARIABLES = (
    Variable("detector_width", DETECTOR_SCHEMATIC,
             tuple((unit, "w") for unit in ("M1A", "M1B", "M1RA", "M1RB", "MDUMMY1", "MDUMMY2")), 8e-6, 24e-6),
    Variable("detector_degeneration", BLOCK_SCHEMATIC, (("RS1", "l"), ("RS1R", "l")), 11.4e-6, 45.6e-6),
    Variable("detector_coupling", BLOCK_SCHEMATIC, side("CDET"), 9.1e-6, 36.5e-6),
    Variable("attenuator", BLOCK_SCHEMATIC, side("CAT"), 2.9e-6, 11.5e-6),
    Variable("trim_base", BLOCK_SCHEMATIC, (("RB0", "l"),), 577e-6, 2307e-6),
    Variable("detector_load", BLOCK_SCHEMATIC, (("R1", "l"),), 42e-6, 169e-6),
    Variable("node_a_filter", BLOCK_SCHEMATIC, side("CA"), 4.1e-6, 16.3e-6),
    Variable("control_width", BLOCK_SCHEMATIC, (("M2", "w"),), 0.25e-6, 1e-6),
    Variable("control_length", BLOCK_SCHEMATIC, (("M2", "l"),), 1e-6, 4e-6),
    Variable("control_degeneration", BLOCK_SCHEMATIC, (("RM2", "l"),), 54e-6, 215e-6),
    Variable("control_top", BLOCK_SCHEMATIC, (("R2", "l"),), 115e-6, 461e-6),
    Variable("control_bottom", BLOCK_SCHEMATIC, (("R3", "l"),), 115e-6, 461e-6),
    Variable("filter_resistor", BLOCK_SCHEMATIC, (("RF1", "l"),), 46e-6, 184e-6),
    Variable("filter_capacitor", BLOCK_SCHEMATIC, side("CF1"), 2.2e-6, 8.9e-6),
    Variable("clamp_pair", BLOCK_SCHEMATIC, (("MCL1", "w"), ("MCL2", "w")), 8e-6, 32e-6),
)

# Constraints of the search, on the worst corner
BLOCK_LIMITS = (
    Limit("gain_deviation_db", 1.0, most=True),
    Limit("current_ratio", 0.5, most=True),
    Limit("residue_mv", 3.0, most=True),
    Limit("stress_v", 1.5, most=True),
    Limit("top_current_ua", 150.0, most=True),
    Limit("trim_step_mv", 2.0, most=False),
    Limit("least_rise_mv", 0.0, most=False),
)


def start_sizes(root: Path, variables: Sequence[Variable]) -> dict[str, float]:
    """Each variable's size in the schematics, failing where its instances differ"""
    sizes = {}
    for variable in variables:
        found = schematic.read_sizes(root / variable.schematic, variable.keys)
        values = sorted(set(round(value, 12) for value in found.values()))
        if len(values) != 1:
            raise SizingError(f"{variable.name} has the sizes {values} m in {variable.schematic}, not one")
        sizes[variable.name] = values[0]
    return sizes


def write_variables(root: Path, variables: Sequence[Variable], sizes: dict[str, float]) -> None:
    """Write each variable's size into every instance it holds"""
    by_file: dict[str, dict[tuple[str, str], float]] = {}
    for variable in variables:
        for key in variable.keys:
            by_file.setdefault(variable.schematic, {})[key] = sizes[variable.name]
    for name, values in by_file.items():
        schematic.write_sizes(root / name, values)


def worst_figures(evaluation: Evaluation) -> dict[str, float | None]:
    """The worst value of each limited figure over the corners"""
    figures = [result.figures for result in evaluation.corners]
    steps = [later - earlier for result in evaluation.corners for earlier, later in zip(result.no_input, result.no_input[1:])]
    return {
        "gain_deviation_db": max(figure.gain_deviation_db for figure in figures),
        "current_ratio": max(figure.current_ratio for figure in figures),
        "residue_mv": max(figure.residue_mv for figure in figures),
        "stress_v": max(figure.stress_v for figure in figures),
        "top_current_ua": evaluation.top_current_ua,
        "trim_step_mv": min(steps) * 1e3 if steps else None,
        "least_rise_mv": min(result.least_rise for result in evaluation.corners) * 1e3,
    }


class BlockProblem:
    """The block's sizes written into a work copy of the project, netlisted and evaluated"""

    def __init__(self, root: Path, variables: Sequence[Variable], workers: int | None = None):
        self.root = Path(root)
        self.work = self.root / "build" / "sizing" / "tree"
        self.variables = tuple(variables)
        self.workers = workers

    def prepare(self) -> None:
        """A fresh work copy of the schematics, netlists, benches and Makefile"""
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        for name in ("xschem", "cells", "benches"):
            shutil.copytree(self.root / name, self.work / name)
        shutil.copyfile(self.root / "Makefile", self.work / "Makefile")

    def build(self, sizes: dict[str, float]) -> None:
        """Write the sizes into the work copy's schematics and its netlists"""
        try:
            write_variables(self.work, self.variables, sizes)
        except schematic.SchematicError as error:
            raise SizingError(str(error)) from None
        netlisted = subprocess.run(["make", "-s", "netlist"], cwd=self.work, capture_output=True, text=True)
        if netlisted.returncode != 0:
            raise SizingError(f"make netlist failed in {self.work}: {netlisted.stderr.strip()[-300:]}")

    def measure(self, sizes: dict[str, float]) -> tuple[float | None, dict[str, float | None], str]:
        """The worst tracking error and the limited figures at these sizes, failing with SizingError"""
        self.build(sizes)
        try:
            evaluation = evaluate(self.work, CORNERS, self.workers, top_current=True)
        except (post.PostError, ngspice.NgspiceError, driver.CharacterisationError, schematic.SchematicError) as error:
            raise SizingError(str(error)) from None
        codes = ", ".join(f"{result.corner} {result.figures.code}" for result in evaluation.corners)
        return evaluation.worst_error_mv, worst_figures(evaluation), f"codes {codes}"


def size_command(root: Path, workers: int | None, count: int, seed: int) -> int:
    """Search the block's sizes from its schematics and write the best into them"""
    root = Path(root)
    try:
        start = start_sizes(root, BLOCK_VARIABLES)
        problem = BlockProblem(root, BLOCK_VARIABLES, workers)
        problem.prepare()
        search = Search(BLOCK_VARIABLES, BLOCK_LIMITS, problem.measure, count, seed, report=lambda line: print(line, flush=True))
        best = search.run(start)
    except (SizingError, schematic.SchematicError) as error:
        print(f"inura size: {error}", flush=True)
        return 1

    # Write the best point into the project's schematics
    write_variables(root, BLOCK_VARIABLES, best.sizes)
    print(f"inura size: point {best.count} of {len(search.points)}, worst tracking error {best.objective:.2f} mV", flush=True)
    print("| Variable | Lower (um) | Start (um) | Chosen (um) | Upper (um) |", flush=True)
    print("|---|---|---|---|---|", flush=True)
    for variable in BLOCK_VARIABLES:
        print(
            f"| {variable.name} | {variable.lower * 1e6:.3f} | {start[variable.name] * 1e6:.3f} "
            f"| {best.sizes[variable.name] * 1e6:.3f} | {variable.upper * 1e6:.3f} |",
            flush=True,
        )
    print("inura size: the schematics hold the chosen sizes; run make netlist and inura characterise", flush=True)
    return 0
