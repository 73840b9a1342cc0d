"""Truncation tolerance on the tracking staircase"""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from inura import block, convergence, fit, networks, ngspice, post, simulation
from inura.convergence import ConvergenceError

# Codes of the staircase at each corner
# These are the best codes of the characterisation's code sweep on the
# schematic of 2026-12-23. The study compares numerics, so any code serves,
# and these place the knee where sign-off places it.
CODES = {"tt": 2, "ss": 4, "ff": 0}

# Candidates at the shared Newton tolerance
RELTOL = 1e-4
STEPS_PER_PERIOD = (8, 12, 16, 24, 32)
TRUNCATION = (7, 14, 28, 56)

# Reference with every hold 40/3 times longer, so a level lasts 2 us
REFERENCE_RELTOL = 1e-5
REFERENCE_STEPS = 64
REFERENCE_TRUNCATION = 7
REFERENCE_SCALE = 40 / 3

# Holds of the tracking bench, as benches/staircase.control writes them
FIRST_HOLD = 0.3e-6
STEP_HOLD = 0.3e-6
LEVEL_HOLD = 0.15e-6
EDGE = 1e-9
RANGE_DB = (-20.0, 0.0)
RISING_LEVELS = (-20, -17.5, -15, -12.5, -7.5, -5, -2.5, 6)

# Second hold of the staircase, the top level, where the stress row reads
TOP_HOLD = 1

# Movement window of the post script's drift rule
DRIFT_SHIFT = 60e-9

FIGURES_FILE = Path("benches", "characterisation.toml")

# Keep only the vectors of the figures
# The reference stores about five million time points, so saving every node
# would take gigabytes of memory in each run.
SAVES = "\n.save v(vgb) v(rf_out) v(xdut.xdriver.source) v(xdut.driver_gate) i(vdrain)"

HOLD_MEASURES = """meas tran vgb_hold{index} avg v(vgb) from={tail:.6e} to={stop:.6e}
meas tran vgb_max_hold{index} max v(vgb) from={tail:.6e} to={stop:.6e}
meas tran vgb_min_hold{index} min v(vgb) from={tail:.6e} to={stop:.6e}
meas tran drift_hold{index} avg v(vgb) from={early_tail:.6e} to={early_stop:.6e}
meas tran current_hold{index} avg drain_current from={tail:.6e} to={stop:.6e}
meas tran drain_source_hold{index} max drain_source from={tail:.6e} to={stop:.6e}
meas tran drain_gate_hold{index} max drain_gate from={tail:.6e} to={stop:.6e}
meas tran gate_source_hold{index} max gate_source from={tail:.6e} to={stop:.6e}"""
HOLD_FIGURES = ("vgb", "vgb_max", "vgb_min", "drift", "current", "drain_source", "drain_gate", "gate_source")


@dataclass(frozen=True)
class Hold:
    """One hold of the staircase, its level against the top and its span"""

    offset_db: float
    start: float
    stop: float


@dataclass(frozen=True)
class Staircase:
    """The figures of each hold of one run, its tracking error, iterations and time points"""

    holds: list[convergence.Figures]
    error: float | None
    iterations: int
    points: int


def clip(offset: float) -> float:
    """A meeting power held at the range's end where it lies outside"""
    return min(max(offset, RANGE_DB[0]), RANGE_DB[1])


def staircase_holds(meeting_low: float, meeting_high: float, scale: float = 1.0) -> list[Hold]:
    """The tracking bench's holds for meeting powers given against the top in dB"""
    held_low, held_high = clip(meeting_low), clip(meeting_high)

    # Order the holds as the bench does
    offsets = [-10.0, 0.0, -10.0]
    low_done = high_done = False
    for level in RISING_LEVELS:
        if not low_done and held_low < level:
            offsets.append(held_low)
            low_done = True
        if not high_done and held_high < level:
            offsets.append(held_high)
            high_done = True
        offsets.append(float(level))

    # Give each hold its span
    holds = []
    stop = 0.0
    for index, offset in enumerate(offsets):
        span = FIRST_HOLD if index == 0 else STEP_HOLD if index in (1, 2) else LEVEL_HOLD
        start, stop = stop, stop + span * scale
        holds.append(Hold(offset, start, stop))
    return holds


def read_die(root: Path, corner: str) -> post.Die:
    """The nominal die of a corner from the characterisation's figures"""
    table = simulation.read_toml(root / FIGURES_FILE)
    try:
        figures = table["corner"][corner]
        line = fit.Line(float(figures["stage_gm"]), float(figures["stage_vi"]), (0.0, 0.0), 0, 0)
        return post.Die(
            line, [], [], float(figures["v_high"]), float(figures["v_low"]), float(figures["gain_db"]),
            float(table["z_opt"]), float(table["input_top_dbm"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise ConvergenceError(f"{FIGURES_FILE} has no usable figures for {corner}: {error}") from None


def die_holds(die: post.Die, scale: float = 1.0) -> list[Hold]:
    """The holds of a die's staircase from its meeting powers"""
    return staircase_holds(die.meeting_dbm(die.lower) - die.top_dbm, die.meeting_dbm(die.upper) - die.top_dbm, scale)


def settings(reltol: float, steps: int, truncation: float) -> simulation.Settings:
    """The options and step of one candidate, with the shared solver"""
    return simulation.Settings(
        f"reltol={reltol:g} trtol={truncation:g} klu", (f"set tran_step = {convergence.step_seconds(steps):.5e}",)
    )


def deck(root: Path, corner: str, die: post.Die, reltol: float, steps: int, truncation: float, scale: float) -> ngspice.Deck:
    """The tracking staircase of one corner's code at one candidate"""
    holds = die_holds(die, scale)
    drive = block.staircase_drive(
        [(f"{networks.amplitude_at(die.top_dbm + hold.offset_db):.6g}", hold.start, hold.stop) for hold in holds]
    )
    window = block.WINDOW_CYCLES / networks.CARRIER_HZ
    measures = []
    for index, hold in enumerate(holds, 1):
        measures.append(
            HOLD_MEASURES.format(
                index=index, tail=hold.stop - window, stop=hold.stop,
                early_tail=hold.stop - window - DRIFT_SHIFT, early_stop=hold.stop - DRIFT_SHIFT,
            )
        )
    control = f"""tran $tran_step {holds[-1].stop:.6e} 0 $tran_step
rusage traniter tranpoints

* Voltages across MD and its drain current
{block.DRIVER_VOLTAGES}
let drain_current = -i(vdrain)

* Figures over the last {block.WINDOW_CYCLES} cycles of each hold
""" + "\n".join(measures)
    expect = tuple(f"{figure}_hold{index}" for index in range(1, len(holds) + 1) for figure in HOLD_FIGURES)
    name = f"truncation_{corner}_{reltol:g}_{steps}_{truncation:g}".replace("-", "m")
    if scale != 1.0:
        name += "_long"
    network = f".include {(root / 'benches' / 'network.inc').resolve()}"
    item = block.block_deck(
        name, f"tracking staircase, reltol {reltol:g}, {steps} steps a period, trtol {truncation:g}", corner,
        root, network, drive, control, expect, code=CODES[corner], extra=SAVES, heading="Truncation study",
        generator="inura converge --staircase",
    )
    return replace(item, settings=settings(reltol, steps, truncation))


def points(stdout: str, name: str) -> int:
    """The transient time points that a run's rusage printed"""
    return convergence.rusage_count(stdout, name, "transient time points")


def staircase(values: dict[str, float], die: post.Die, holds: list[Hold], iterations: int, count: int) -> Staircase:
    """The figures of one run, with its tracking error by the post script's rule"""
    figures = [hold_figures(values, index) for index in range(1, len(holds) + 1)]
    held = []
    for index, (hold, found) in enumerate(zip(holds, figures), 1):
        movement = abs(found.vgb - values[f"drift_hold{index}"])
        held.append(post.Hold(hold.start, hold.stop, hold.offset_db, found.vgb, movement, 0.0, 0.0, 0.0, 0.0))
    return Staircase(figures, post.tracking_error(die, held), iterations, count)


def hold_figures(values: dict[str, float], index: int) -> convergence.Figures:
    """Mean VGB, drain current, residue and peak stress of one hold"""
    mean = values[f"vgb_hold{index}"]
    residue = max(values[f"vgb_max_hold{index}"] - mean, mean - values[f"vgb_min_hold{index}"])
    stress = max(values[f"{voltage}_hold{index}"] for voltage in ("drain_source", "drain_gate", "gate_source"))
    return convergence.Figures(mean, values[f"current_hold{index}"], residue, stress)


def deviations(run: Staircase, reference: Staircase) -> dict[str, float]:
    """The worst difference of each figure from the reference over the holds, and of the tracking error"""
    if len(run.holds) != len(reference.holds):
        raise ConvergenceError(f"{len(run.holds)} holds against the reference's {len(reference.holds)}")
    if reference.error is None:
        raise ConvergenceError("the reference has an unsettled hold")
    levels = {str(index): figures for index, figures in enumerate(run.holds)}
    base = {str(index): figures for index, figures in enumerate(reference.holds)}
    found = convergence.deviations(convergence.Run(levels, run.iterations), convergence.Run(base, reference.iterations))
    found["tracking_mv"] = math.inf if run.error is None else 1e3 * abs(run.error - reference.error)
    found["top_stress_mv"] = 1e3 * abs(run.holds[TOP_HOLD].stress - reference.holds[TOP_HOLD].stress)
    return found


def agrees(found: dict[str, float]) -> bool:
    """Every figure within the study's limits, and every hold settled"""
    return convergence.agrees(found) and math.isfinite(found["tracking_mv"])


Candidate = tuple[float, int, float]


def choose(
    runs: dict[Candidate, dict[str, Staircase]], references: dict[str, Staircase], corners=tuple(CODES)
) -> Candidate:
    """The candidate with the fewest transient iterations over the corners
    among those that agree at every corner, fewer steps a period and then a
    tighter trtol breaking a tie"""
    agreeing = []
    for candidate, by_corner in runs.items():
        missing = [corner for corner in corners if corner not in by_corner or corner not in references]
        if missing:
            raise ConvergenceError(f"candidate {candidate} has no run or reference at {', '.join(missing)}")
        if all(agrees(deviations(by_corner[corner], references[corner])) for corner in corners):
            cost = sum(by_corner[corner].iterations for corner in corners)
            agreeing.append((cost, candidate[1], candidate[2], candidate))
    if not agreeing:
        raise ConvergenceError("no candidate agrees with the reference at every corner")
    return min(agreeing)[3]


def study(root: Path, workers: int | None = None) -> int:
    """Run the reference and every candidate at each corner, print the table and the choice"""
    candidates = [(RELTOL, steps, truncation) for steps in STEPS_PER_PERIOD for truncation in TRUNCATION]
    reference = (REFERENCE_RELTOL, REFERENCE_STEPS, REFERENCE_TRUNCATION)
    try:
        dies = {corner: read_die(root, corner) for corner in CODES}
        jobs = []

        # Start the long references first, since they take longest
        for candidate, scale in [(reference, REFERENCE_SCALE)] + [(candidate, 1.0) for candidate in candidates]:
            for corner, die in dies.items():
                jobs.append((candidate, scale, corner, deck(root, corner, die, *candidate, scale)))
        print(
            f"truncation: {len(jobs)} staircases, {len(candidates)} candidates and the reference at "
            f"{', '.join(CODES)}",
            flush=True,
        )

        # Run and read every staircase
        results = ngspice.run_decks([item for *_, item in jobs], root=root, workers=workers)
        runs: dict[Candidate, dict[str, Staircase]] = {}
        for (candidate, scale, corner, item), values in zip(jobs, results):
            stdout = (ngspice.run_folder(item.name, root) / "stdout.txt").read_text()
            found = staircase(
                values, dies[corner], die_holds(dies[corner], scale), convergence.iterations(stdout, item.name),
                points(stdout, item.name),
            )
            runs.setdefault(candidate, {})[corner] = found
        references = runs.pop(reference)
    except (ngspice.NgspiceError, ConvergenceError, simulation.SettingsError, OSError, ValueError) as error:
        print(f"inura converge: {error}", file=sys.stderr)
        return 1

    # Print the table even where no candidate agrees, since it says which rule misses
    try:
        chosen = choose(runs, references)
    except ConvergenceError as error:
        print(table(runs, references, None))
        print(f"inura converge: {error}", file=sys.stderr)
        return 1
    print(table(runs, references, chosen))
    print(f"\nChosen: reltol {chosen[0]:g} at {chosen[1]} steps a period and trtol {chosen[2]:g}")
    return 0


def table(runs, references, chosen) -> str:
    """The deviations of every candidate at tt / ss / ff, and its cost, as a Markdown table"""
    corners = tuple(CODES)
    lines = [
        f"| steps a period | trtol | VGB (mV) | drain current (%) | residue (mV) | stress (mV) | stress at the top (mV) "
        f"| tracking error (mV) | iterations, {' + '.join(corners)} | time points | agrees |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    errors = " / ".join(f"{1e3 * references[corner].error:.2f}" for corner in corners)
    iterations = sum(references[corner].iterations for corner in corners)
    count = sum(references[corner].points for corner in corners)
    lines.append(
        f"| {REFERENCE_STEPS}, reltol {REFERENCE_RELTOL:g}, long holds | {REFERENCE_TRUNCATION} | reference | reference "
        f"| reference | reference | reference | {errors} | {iterations} | {count} | |"
    )
    formats = {
        "vgb_mv": ".2f", "current_percent": ".2f", "residue_mv": ".3f", "stress_mv": ".1f", "top_stress_mv": ".1f",
        "tracking_mv": ".2f",
    }
    for candidate in sorted(runs, key=lambda candidate: (candidate[1], candidate[2])):
        found = {corner: deviations(runs[candidate][corner], references[corner]) for corner in corners}
        cells = [" / ".join(f"{found[corner][key]:{form}}" for corner in corners) for key, form in formats.items()]
        failing = [corner for corner in corners if not agrees(found[corner])]
        mark = "yes" if not failing else f"no, {', '.join(failing)}"
        if candidate == chosen:
            mark += ", chosen"
        iterations = sum(runs[candidate][corner].iterations for corner in corners)
        count = sum(runs[candidate][corner].points for corner in corners)
        lines.append(f"| {candidate[1]} | {candidate[2]:g} | {' | '.join(cells)} | {iterations} | {count} | {mark} |")
    return "\n".join(lines)
