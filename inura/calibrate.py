"""Trim calibration studies"""

import datetime
import shutil
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from inura import driver, ngspice, post, trim

CORNERS = ("tt", "ss", "ff")
TRACKING_DECK = Path("benches", "tracking.sp")

# Lines of the tracking deck that a forced run changes
FORCED_LINE = ".csparam first_code_forced = -1"
THRESHOLD_LINE = ".csparam neighbour_threshold = 1e-3"

# A forced run takes a second staircase only for the gain row, since a threshold of 1 V no code can beat
FORCED_THRESHOLD = 1.0

# The codes of review finding M2, at tt on the nominal die and on one mismatch draw
STEP_CODES = (3, 4)
DRAW_SEED = 3

# Names of a run's values that a test case keeps
CASE_PREFIXES = (
    "gate_", "current_", "bias_", "load_", "hold_offset_db", "hold_stop", "vgb_code", "predicted_error_code",
    "predicted_lowest_code", "candidate_error_code", "candidate_gain_deviation_code",
)
CASE_NAMES = (
    "supply", "z_opt", "input_top_dbm", "hold_count", "meeting_low_offset_db", "meeting_high_offset_db", "knee_code",
    "code_offset", "first_code_predicted", "first_code_forced", "candidate_first", "candidate_second", "first_error_mv",
    "first_lowest", "predicted_gain_mv", "staircase_reason", "staircase_count", "tracking_error_mv", "trim_code",
)


class CalibrateError(Exception):
    """A study whose runs give no figures"""


def tracking_deck(root: Path, name: str, corner: str, seed: int | None = None, forced: int | None = None) -> ngspice.Deck:
    """The tracking deck at a corner and seed, with its first code forced where FORCED is a code"""
    path = root / TRACKING_DECK
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrateError(f"cannot read {path}: {error.strerror}") from None
    if forced is not None:
        for line in (FORCED_LINE, THRESHOLD_LINE):
            if text.count(line) != 1:
                raise CalibrateError(f"{path} holds the line {line!r} {text.count(line)} times, not once")
        text = text.replace(FORCED_LINE, f".csparam first_code_forced = {forced:d}")
        text = text.replace(THRESHOLD_LINE, f".csparam neighbour_threshold = {FORCED_THRESHOLD:g}")
    return ngspice.Deck(name, text, post.TRACKING_EXPECT + post.RULE_EXPECT, corner, seed=seed)


def run_name(corner: str, seed: int | None, forced: int | None) -> str:
    """The run folder's name of one study run"""
    name = f"calibrate_{corner}"
    if seed is not None:
        name += f"_seed{seed}"
    return name + ("" if forced is None else f"_code{forced}")


@dataclass(frozen=True)
class Run:
    """One tracking run of a study: the deck's values and the post script's"""

    corner: str
    seed: int | None
    forced: int | None
    values: dict[str, float]
    figures: dict[str, float]

    @property
    def first(self) -> int:
        return int(self.values["candidate_first"])

    def measured_mv(self, code: int) -> float | None:
        """The post script's tracking error of CODE in this run, where it ran and settled"""
        return self.figures.get(f"candidate_error_code{code}_mv")

    def predicted_mv(self, code: int) -> float | None:
        """The deck's predicted tracking error of CODE from the first staircase, where CODE lies next to it"""
        return self.values.get(f"predicted_error_code{code}_mv")


def run_all(root: Path, jobs: Sequence[tuple[str, int | None, int | None]], workers: int | None) -> list[Run]:
    """Run the tracking deck for each (corner, seed, forced code) and the post script on each run folder"""
    decks = [tracking_deck(root, run_name(*job), job[0], job[1], job[2]) for job in jobs]
    results = ngspice.run_decks(decks, root=root, workers=workers)
    runs = []
    for job, deck, values in zip(jobs, decks, results):
        folder = ngspice.run_folder(deck.name, root)
        shutil.copyfile(folder / "stdout.txt", folder / "run.log")
        try:
            lines = post.tracking(folder, root)
        except (post.PostError, driver.CharacterisationError) as error:
            raise CalibrateError(f"{deck.name}: {error}") from None
        (folder / "post.log").write_text("\n".join(lines) + "\n")
        figures = {}
        for line in lines:
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name] = float(value)
        runs.append(Run(job[0], job[1], job[2], values, figures))
    return runs


@dataclass(frozen=True)
class Neighbour:
    """A code next to a run's first code: its predicted and its measured tracking error, in mV"""

    corner: str
    seed: int | None
    first: int
    first_measured: float | None
    code: int
    predicted: float
    measured: float | None
    source: str


def neighbours(first: Run, measured: dict[int, Run], codes: Sequence[int] | None = None) -> list[Neighbour]:
    """The codes next to FIRST's first code, or those of CODES, measured in FIRST itself where it ran them, or in the forced runs"""
    found = []
    for code in (first.first - 1, first.first + 1):
        if codes is not None and code not in codes:
            continue
        predicted = first.predicted_mv(code)
        if predicted is None:
            continue
        if first.measured_mv(code) is not None:
            value, source = first.measured_mv(code), f"second staircase of {run_name(first.corner, first.seed, first.forced)}"
        elif code in measured:
            value, source = measured[code].measured_mv(code), run_name(first.corner, first.seed, code)
        else:
            raise CalibrateError(f"no run measures code {code} at {first.corner}")
        found.append(Neighbour(first.corner, first.seed, first.first, first.measured_mv(first.first), code, predicted, value, source))
    return found


def shown(value: float | None, digits: int = 2) -> str:
    return "no value" if value is None else f"{value:.{digits}f}"


def table(rows: Sequence[Neighbour]) -> str:
    """The predicted and measured errors of each neighbour, as a Markdown table"""
    lines = [
        "| Corner | Seed | First code | Its error (mV) | Neighbour | Predicted (mV) | Measured (mV) | Measured less predicted (mV) | Measured in |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        difference = None if row.measured is None else row.measured - row.predicted
        lines.append(
            f"| {row.corner} | {'nominal' if row.seed is None else row.seed} | {row.first} | {shown(row.first_measured)} "
            f"| {row.code} | {row.predicted:.2f} | {shown(row.measured)} | {shown(difference)} | `{row.source}` |"
        )
    return "\n".join(lines)


def case_text(run: Run, date: str) -> str:
    """A test case of one run: the values that the rule and the post script read, in the deck's form"""
    lines = [
        f"* Tracking run {run_name(run.corner, run.seed, run.forced)} on the schematic",
        f"* Generated by inura calibrate neighbours --cases on {date}, do not edit. It keeps the deck's",
        "* values that inura.trim and the post script read, and the post script's figures of each candidate.",
    ]
    merged = dict(run.values)
    merged.update({name: value for name, value in run.figures.items() if name.startswith("candidate_")})
    for name in sorted(merged):
        if name in CASE_NAMES or name.startswith(CASE_PREFIXES):
            lines.append(f"{name} = {merged[name]!r}")
    return "\n".join(lines) + "\n"


def neighbours_study(root: Path, workers: int | None, cases: Path | None = None) -> int:
    """Run the first code and its neighbours at tt, ss and ff, and codes 3 and 4 at tt on the nominal die and one draw"""
    root = Path(root)
    try:
        # Run each corner's own rule, and the M2 codes forced
        print(f"calibrate: the tracking deck at {', '.join(CORNERS)}, and codes {STEP_CODES} at tt forced, nominal and seed {DRAW_SEED}", flush=True)
        jobs = [(corner, None, None) for corner in CORNERS]
        jobs += [("tt", seed, code) for seed in (None, DRAW_SEED) for code in STEP_CODES]
        runs = run_all(root, jobs, workers)
        first_runs = runs[: len(CORNERS)]
        step_runs = runs[len(CORNERS) :]

        # Run the neighbours that the corners' own runs did not
        forced = []
        for run in first_runs:
            for code in (run.first - 1, run.first + 1):
                if 0 <= code <= 7 and run.measured_mv(code) is None:
                    forced.append((run.corner, None, code))
        print(f"calibrate: {len(forced)} neighbours with the first code forced", flush=True)
        measured = run_all(root, forced, workers)
        rows = []
        for run in first_runs:
            by_code = {other.forced: other for other in measured if other.corner == run.corner}
            rows += neighbours(run, by_code)

        # Predict code 4 from code 3 at tt
        for seed in (None, DRAW_SEED):
            pair = {run.forced: run for run in step_runs if run.seed == seed}
            rows += neighbours(pair[STEP_CODES[0]], pair, codes=STEP_CODES[1:])
    except (CalibrateError, ngspice.NgspiceError, trim.TrimError) as error:
        print(f"inura calibrate: {error}", flush=True)
        return 1

    # Print the table and the rule's own counts
    print(table(rows), flush=True)
    for run in first_runs:
        print(
            f"calibrate: {run.corner} knee code {run.values['knee_code']:.3f}, first code {run.first}, "
            f"{int(run.values['staircase_count'])} staircase(s), reason {int(run.values['staircase_reason'])}, "
            f"chosen code {int(run.figures['trim_code'])} at {shown(run.figures.get('tracking_error_mv'))} mV",
            flush=True,
        )

    # Write the M2 runs as test cases
    if cases is not None:
        date = datetime.date.today().isoformat()
        cases.mkdir(parents=True, exist_ok=True)
        for run in step_runs:
            seed = "nominal" if run.seed is None else f"seed{run.seed}"
            path = cases / f"forced_tt_{seed}_code{run.forced}.txt"
            path.write_text(case_text(run, date))
            print(f"calibrate: wrote {path}", flush=True)
        sweep = cases / f"code_sweep_{date}.control"
        shutil.copyfile(root / trim.SWEEP_FILE, sweep)
        print(f"calibrate: wrote {sweep}", flush=True)
    return 0


# Sign-off's tracking runs


@dataclass(frozen=True)
class SignoffRun:
    """One tracking run of a sign-off: its rule's decision, its chosen figures and its wall time"""

    name: str
    knee_code: float
    first_predicted: float
    first: int
    second: int
    reason: int
    gain_mv: float
    chosen: int
    error_mv: float | None
    deviation_db: float
    seconds: float

    @property
    def count(self) -> int:
        return 1 if self.second < 0 else 2


REASON_WORDS = {
    1: "one staircase",
    2: "a neighbour predicted better",
    3: "the first code's lowest level below V_low",
    4: "the first code's lowest level below V_low at code 7",
}


def signoff_run(folder: Path) -> SignoffRun:
    """One run folder of sign-off's tracking bench, with the deck's run.log and the post script's post.log"""
    values = post.read_log(folder / "run.log", post.TRACKING_EXPECT + post.RULE_EXPECT)
    figures = post.read_log(folder / "post.log", ("trim_code", "gain_deviation_db"))
    try:
        seconds = (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime
    except OSError as error:
        raise CalibrateError(f"cannot time {folder}: {error.strerror}") from None
    return SignoffRun(
        folder.name, values["knee_code"], values["first_code_predicted"], int(values["candidate_first"]),
        int(values["candidate_second"]), int(values["staircase_reason"]), values["predicted_gain_mv"],
        int(figures["trim_code"]), figures.get("tracking_error_mv"), figures["gain_deviation_db"], seconds,
    )


def signoff_table(runs: Sequence[SignoffRun]) -> str:
    """Each run's decision and figures, and the counts and mean times, as Markdown"""
    lines = [
        "| Run | Knee code | First code predicted | First code | Second code | Reason | Predicted gain (mV) | Chosen code | Tracking error (mV) | Gain deviation (dB) | Wall time (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        second = "none" if run.second < 0 else str(run.second)
        lines.append(
            f"| {run.name} | {run.knee_code:.2f} | {run.first_predicted:.2f} | {run.first} | {second} | {run.reason}, "
            f"{REASON_WORDS.get(run.reason, 'unknown')} | {run.gain_mv:.2f} | {run.chosen} | {shown(run.error_mv)} "
            f"| {run.deviation_db:.4f} | {run.seconds:.0f} |"
        )
    lines.append("")
    seconds = {}
    for count in (1, 2):
        times = [run.seconds for run in runs if run.count == count]
        seconds[count] = f"{sum(times) / len(times):.0f} s" if times else "none"
    twice = [run for run in runs if run.count == 2]
    lines.append(
        f"{len(twice)} of {len(runs)} runs ran a second staircase. A run took {seconds[1]} with one staircase "
        f"and {seconds[2]} with two, on average."
    )
    return "\n".join(lines)


def signoff_study(folder: Path) -> int:
    """Print the tracking runs of a sign-off's folder"""
    try:
        folders = sorted(path for path in Path(folder).iterdir() if path.is_dir())
        if not folders:
            raise CalibrateError(f"{folder} holds no run folders")
        runs = [signoff_run(path) for path in folders]
    except (CalibrateError, post.PostError, OSError) as error:
        print(f"inura calibrate: {error}", flush=True)
        return 1
    print(signoff_table(runs), flush=True)
    return 0
