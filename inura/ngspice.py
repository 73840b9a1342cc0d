"""Batch ngspice runner"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections.abc import Callable, Iterable, Sequence
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from inura import simulation

KIT = "ihp-sg13g2"
DEFAULT_CORNER = "tt"
DEFAULT_PDK_ROOT = "/opt/pdk"
RUNS_FOLDER = Path("build", "runs")

# Problem lines, matched on the stripped line
# A failed measure prints "Error: measure ..." on stderr and then "meas ... failed!".
# A meas of an unknown vector prints an error line and still a value of 0, so
# fail the run on any error line even when values came out.
MEASURE_FAILURES = (
    re.compile(r"^error:\s+measure\b", re.IGNORECASE),
    re.compile(r"^\.?meas(ure)?\b.*\bfailed!$", re.IGNORECASE),
)
ERRORS = (
    # Match "Error:", "ERROR," and "Error on line", but not a value named error
    re.compile(r"^error\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"^pperror:", re.IGNORECASE),
    re.compile(r"no such command available in ngspice", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted due to error", re.IGNORECASE),
    # Name the parameter that a netlist line lacks, which ngspice prints before its fatal error
    re.compile(r"^undefined parameter\b", re.IGNORECASE),
    # ngspice drops a malformed netlist line with only a warning
    re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
    # ngspice prints nothing but this warning for a print of a missing vector
    re.compile(r"^warning from checkvalid: vector .* is not available", re.IGNORECASE),
    # ngspice only warns of a pwl whose times do not rise, and runs on with another waveform
    re.compile(r"has non-increasing pwl time points", re.IGNORECASE),
    # ngspice only warns of a vector index out of range, and reads the nearest element
    re.compile(r"^warning: (upper|lower) limit \S+ should be", re.IGNORECASE),
)

# Value lines
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
VALUE = re.compile(rf"^({NUMBER})(?:\s+[A-Za-z]\w*=\s*{NUMBER})*$")

# Skip ngspice's resource report, whose "Stack = 0 bytes." looks like a value
REPORT = re.compile(
    r"^(Total analysis time|Total elapsed time|Total DRAM available"
    r"|DRAM currently available|Maximum ngspice program size"
    r"|Current ngspice program size|Shared ngspice pages|Text \(code\) pages"
    r"|Stack|Library pages)\b"
)

DECK_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")


class NgspiceError(Exception):
    """A deck that gave no clean set of values"""

    def __init__(self, deck: str, reason: str, line: str | None = None):
        self.deck = deck
        self.reason = reason
        self.line = line
        message = f"{deck}: {reason}"
        if line is not None:
            message += f": {line}"
        super().__init__(message)


@dataclass(frozen=True)
class Deck:
    """A netlist to run, its run-folder name, the values it must print, its
    corner, its settings where they are not the project's shared ones, and
    the seed of a mismatch sample"""

    name: str
    text: str
    expect: tuple[str, ...] = ()
    corner: str = DEFAULT_CORNER
    settings: simulation.Settings | None = None
    seed: int | None = None

    def __post_init__(self):
        object.__setattr__(self, "expect", tuple(self.expect))


def project_root(root: str | os.PathLike | None = None) -> Path:
    """The given root, or else the current directory"""
    return Path.cwd() if root is None else Path(root).resolve()


def run_folder(name: str, root: str | os.PathLike | None = None) -> Path:
    """The run folder ROOT/build/runs/NAME of a deck"""
    if not DECK_NAME.match(name):
        raise NgspiceError(name, "a deck name is letters, digits, '_', '.' and '-' only")
    return project_root(root) / RUNS_FOLDER / name


def kit_spiceinit(kit: str = KIT, deck: str = "") -> Path:
    """The kit's ngspice start-up file under $PDK_ROOT"""
    if kit != KIT:
        raise NgspiceError(deck, f"unknown kit {kit}, Inura knows only {KIT}")
    return pdk_root() / kit / "libs.tech" / "ngspice" / ".spiceinit"


def pdk_root() -> Path:
    """$PDK_ROOT, or else /opt/pdk"""
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def available_cores() -> int:
    """Cores that this process may run on"""
    return len(os.sched_getaffinity(0))


def read_deck(path: str | os.PathLike, expect: Iterable[str] = (), corner: str = DEFAULT_CORNER) -> Deck:
    """A deck from a file, named after the file's stem"""
    path = Path(path)
    return Deck(path.stem, path.read_text(), tuple(expect), corner)


def prepare(deck: Deck) -> tuple[str, tuple[str, ...]]:
    """The deck's text with the corner's models and the options, and the init lines"""
    try:
        corners = simulation.characterisation_corners()
        settings = simulation.load_settings() if deck.settings is None else deck.settings
    except simulation.SettingsError as error:
        raise NgspiceError(deck.name, str(error)) from None
    if deck.corner not in corners:
        raise NgspiceError(deck.name, f"unknown corner {deck.corner}, the table has {', '.join(corners)}")

    # Put the models and options under the title line, as sign-off does for a bench
    title, _, body = deck.text.partition("\n")
    header = [corners[deck.corner].header(deck.seed)]
    if settings.options:
        header.append(f".option {settings.options}")
    return "\n".join([title, *header, body]), settings.init


def run_deck(
    deck: Deck, *, kit: str = KIT, root: str | os.PathLike | None = None
) -> dict[str, float]:
    """Run one deck with ngspice -b and return the values it printed.

    The deck runs in ROOT/build/runs/NAME, which is emptied first. Relative
    paths in the deck resolve against that folder, so give absolute ones or
    start them with $ROOT. As sign-off does, the runner puts the project's
    root in place of $ROOT in the deck's own text only, so a file that the
    deck sources must take its paths from the deck, such as through a
    variable that the deck sets.
    The runner adds the corner's models under the title line, so a deck holds
    none of its own. The deck's settings, by default the project's shared
    file, give the .option line and the .spiceinit lines, such as the
    transient step.
    End a .control section with quit, since ngspice -b otherwise runs the
    analyses a second time after it.
    """
    spiceinit = kit_spiceinit(kit, deck.name)
    folder = run_folder(deck.name, root)
    text, init = prepare(deck)
    text = text.replace("$ROOT", str(project_root(root)))

    # Find the tools
    if not spiceinit.is_file():
        raise NgspiceError(deck.name, f"the kit has no ngspice start-up file {spiceinit}")
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(pdk_root())
    environment["PDK"] = kit
    environment["OMP_NUM_THREADS"] = "1"
    environment.pop("ROOT", None)
    program = shutil.which("ngspice", path=environment.get("PATH"))
    if program is None:
        raise NgspiceError(deck.name, "ngspice is not on PATH")

    # Lay out the run folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_file = folder / f"{deck.name}.cir"
    deck_file.write_text(text)
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    # Pin ngspice to one thread. ngspice built with OpenMP ignores
    # OMP_NUM_THREADS and starts two threads unless num_threads is set.
    with open(folder / ".spiceinit", "a") as start_up:
        start_up.write("\nset num_threads=1\n")
        for line in init:
            start_up.write(f"{line}\n")

    # Run ngspice, which reads .spiceinit from its working folder
    finished = subprocess.run(
        [program, "-b", deck_file.name],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        errors="replace",
    )
    (folder / "stdout.txt").write_text(finished.stdout)
    (folder / "stderr.txt").write_text(finished.stderr)

    return parse_output(
        deck.name, finished.stdout, finished.stderr, finished.returncode, deck.expect
    )


def parse_output(
    deck: str, stdout: str, stderr: str, returncode: int, expect: Iterable[str] = ()
) -> dict[str, float]:
    """Check ngspice's output and return its "name = value" lines as floats"""

    # Check for problem lines
    for line in stderr.splitlines() + stdout.splitlines():
        line = line.strip()
        if any(pattern.search(line) for pattern in MEASURE_FAILURES):
            raise NgspiceError(deck, "failed measure", line)
        if any(pattern.search(line) for pattern in ERRORS):
            raise NgspiceError(deck, "error in the output", line)

    # Check the exit status
    if returncode != 0:
        last_lines = [line.strip() for line in (stderr + stdout).splitlines() if line.strip()]
        last_line = last_lines[-1] if last_lines else None
        if returncode < 0:
            raise NgspiceError(deck, f"ngspice was killed by signal {-returncode}", last_line)
        raise NgspiceError(deck, f"ngspice exited with code {returncode}", last_line)

    # Read the values
    values: dict[str, float] = {}
    for line in stdout.splitlines():
        if REPORT.match(line.strip()):
            continue
        found = VALUE_LINE.match(line)
        if found is None:
            continue
        name, text = found.groups()
        number = VALUE.match(text)
        value = float(number.group(1)) if number else math.nan
        if not math.isfinite(value):
            raise NgspiceError(deck, f"value of {name} is not a finite real number", line.strip())
        if name in values and values[name] != value:
            raise NgspiceError(deck, f"{name} printed twice with different values", line.strip())
        values[name] = value

    # Check the expected names
    for name in expect:
        if name not in values:
            raise NgspiceError(deck, f"missing value, the deck printed no {name}")
    return values


def print_progress(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def run_decks(
    decks: Sequence[Deck],
    *,
    kit: str = KIT,
    root: str | os.PathLike | None = None,
    workers: int | None = None,
    report: Callable[[str], None] = print_progress,
    seconds: list[float] | None = None,
) -> list[dict[str, float]]:
    """Run decks in parallel, one ngspice each, and return their values in order.

    At most WORKERS run at once, by default as many as the cores this process
    may use. The first failure cancels the decks not yet started, waits for
    those running and is raised. Where SECONDS is a list, it receives each
    deck's wall time in order.
    """
    decks = list(decks)

    # Check the batch before starting anything
    kit_spiceinit(kit, decks[0].name if decks else "")
    names = [deck.name for deck in decks]
    seen: set[str] = set()
    for name in names:
        run_folder(name, root)
        if name in seen:
            raise NgspiceError(name, "two decks of one batch have this name")
        seen.add(name)
    if not decks:
        return []

    # Run the decks
    workers = min(workers or available_cores(), len(decks))
    results: list[dict[str, float]] = [{} for _ in decks]
    times = [0.0] * len(decks)
    finished = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {
            pool.submit(timed_run, deck, kit, root): index
            for index, deck in enumerate(decks)
        }
        for future in as_completed(futures):
            index = futures[future]
            finished += 1
            try:
                results[index], times[index] = future.result()
            except Exception:
                report(f"ngspice {finished}/{len(decks)} {names[index]} failed")
                pool.shutdown(wait=True, cancel_futures=True)
                raise
            report(f"ngspice {finished}/{len(decks)} {names[index]} done")
    if seconds is not None:
        seconds[:] = times
    return results


def timed_run(deck: Deck, kit: str, root: str | os.PathLike | None) -> tuple[dict[str, float], float]:
    """One deck's values and its wall time in seconds"""
    start = time.perf_counter()
    values = run_deck(deck, kit=kit, root=root)
    return values, time.perf_counter() - start
