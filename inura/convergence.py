"""Tolerance and time-step convergence"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from inura import ngspice, simulation

CARRIER_HZ = 2.4e9
# Corners of the specification table, tt and its two extremes
CORNERS = tuple(simulation.load_corners())

# Candidate pairs and the reference
TOLERANCES = (1e-3, 1e-4, 3e-5)
STEPS_PER_PERIOD = (8, 10, 12, 16, 24, 32)
REFERENCE = (1e-5, 64)

# Agreement with the reference, per figure
LIMITS = {
    "vgb_mv": 1.0,
    "current_percent": 1.0,
    "residue_mv": 0.2,
    "stress_mv": 5.0,
}

# Input levels, as the 50 ohm port's amplitude
# The top level gives about 0.6 V at RF_IN through the series match. The
# second level is 6 dB above the top, where the error of the loose tolerance
# was largest in the starting-sizes run.
TOP_V = 0.42
LEVELS = (("top", TOP_V, 1.2e-6), ("above", 2 * TOP_V, 2.0e-6))
# Supplies at code 4, choke and load, shared with the starting-sizes decks
BENCH = Path("doc", "starting_bench.inc")

# Series match that resonates RF_IN at the upper bias
MATCH_H = 5.40e-9
WINDOW_PERIODS = 20

# Lines of rusage, by the name of the count
RUSAGE = {
    "transient iterations": re.compile(r"^Transient iterations\s*=\s*(\d+)\s*$", re.MULTILINE),
    "transient time points": re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$", re.MULTILINE),
}

BLOCK = """Convergence bench, {corner}, reltol {reltol:g}, {steps} steps a period
* Block with code 4, the ideal choke, the 11 ohm load and the 50 ohm port
* with its series match. The port holds the top level, then 6 dB more.
.include {netlist}
.include {bench}
bsource port 0 v = pwl(time, {envelope}) * sin(2*pi*{carrier:g}*time)
rsource port match 50
lmatch match rf_in {match:g}
xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
option reltol={reltol:g}
tran {step:.5e} {stop:g} 0 {step:.5e}
rusage traniter
{measures}
quit
.endc
.end
"""

# Voltages across the driver
STRESS = """let vds = v({drain}) - v({source})
let vdg = v({drain}) - v({gate})
let vgs = v({gate}) - v({source})"""

# Figures over the last carrier cycles of a level
MEASURES = """meas tran {level}_vgb avg v({vgb}) from={start:.6e} to={stop:.6e}
meas tran {level}_vgb_max max v({vgb}) from={start:.6e} to={stop:.6e}
meas tran {level}_vgb_min min v({vgb}) from={start:.6e} to={stop:.6e}
meas tran {level}_current avg i({supply}) from={start:.6e} to={stop:.6e}
meas tran {level}_vds max vds from={start:.6e} to={stop:.6e}
meas tran {level}_vdg max vdg from={start:.6e} to={stop:.6e}
meas tran {level}_vgs max vgs from={start:.6e} to={stop:.6e}"""

FIGURES = ("vgb", "vgb_max", "vgb_min", "current", "vds", "vdg", "vgs")

PROBES = {
    "vgb": "vgb",
    "drain": "rf_out",
    "gate": "xdut.driver_gate",
    "source": "xdut.xdriver.source",
    "supply": "vdrain",
}


class ConvergenceError(Exception):
    """A study that can't decide"""


@dataclass(frozen=True)
class Figures:
    """The figures of one level"""

    vgb: float
    current: float
    residue: float
    stress: float


@dataclass(frozen=True)
class Run:
    """The figures of each level of one run, and its transient iterations"""

    levels: dict[str, Figures]
    iterations: int


def step_seconds(steps: int) -> float:
    return 1.0 / (CARRIER_HZ * steps)


def measures(levels=LEVELS, probes=PROBES) -> str:
    """The measure lines of every level, on the named probes"""
    window = WINDOW_PERIODS / CARRIER_HZ
    lines = [STRESS.format(**probes)]
    for name, _, stop in levels:
        lines.append(MEASURES.format(level=name, start=stop - window, stop=stop, **probes))
    return "\n".join(lines)


def envelope(levels=LEVELS) -> str:
    """The port's piecewise-linear amplitude, with a 1 ns ramp between levels"""
    points = [(0.0, levels[0][1])]
    for (_, amplitude, stop), (_, following, _) in zip(levels, levels[1:]):
        points += [(stop, amplitude), (stop + 1e-9, following)]
    points.append((levels[-1][2], levels[-1][1]))
    return ", ".join(f"{time:g}, {value:g}" for time, value in points)


def deck(corner: str, reltol: float, steps: int, root: Path) -> ngspice.Deck:
    """The convergence bench at one corner for one pair"""
    text = BLOCK.format(
        corner=corner,
        reltol=reltol,
        steps=steps,
        netlist=(root / "cells" / "adaptive_bias_driver.spice").resolve(),
        bench=(root / BENCH).resolve(),
        envelope=envelope(),
        carrier=CARRIER_HZ,
        match=MATCH_H,
        step=step_seconds(steps),
        stop=LEVELS[-1][2],
        measures=measures(),
    )
    name = f"convergence_{corner}_{reltol:g}_{steps}".replace("-", "m")
    expect = [f"{level}_{figure}" for level, _, _ in LEVELS for figure in FIGURES]

    # Leave the solver and step to the deck, so that the shared settings don't enter the study
    return ngspice.Deck(name, text, expect, corner, simulation.Settings())


def figures(values: dict[str, float], level: str) -> Figures:
    """The figures of one level from a run's printed values"""
    mean = values[f"{level}_vgb"]
    residue = max(values[f"{level}_vgb_max"] - mean, mean - values[f"{level}_vgb_min"])
    stress = max(values[f"{level}_{voltage}"] for voltage in ("vds", "vdg", "vgs"))
    return Figures(mean, -values[f"{level}_current"], residue, stress)


def rusage_count(stdout: str, name: str, count: str) -> int:
    """One count that a run's rusage printed, named as in RUSAGE"""
    found = RUSAGE[count].findall(stdout)
    if len(found) != 1:
        raise ConvergenceError(f"{name}: {len(found)} lines of {count}, not one")
    return int(found[0])


def iterations(stdout: str, name: str) -> int:
    """The transient iterations that a run's rusage printed"""
    return rusage_count(stdout, name, "transient iterations")


def deviations(run: Run, reference: Run) -> dict[str, float]:
    """The worst difference of each figure from the reference over the levels"""
    if set(run.levels) != set(reference.levels):
        raise ConvergenceError(f"levels {sorted(run.levels)} differ from the reference's {sorted(reference.levels)}")
    worst = dict.fromkeys(LIMITS, 0.0)
    for level, figures in run.levels.items():
        base = reference.levels[level]
        if base.current <= 0:
            raise ConvergenceError(f"reference drain current {base.current:g} A at level {level} is not positive")
        found = {
            "vgb_mv": 1e3 * abs(figures.vgb - base.vgb),
            "current_percent": 100 * abs(figures.current - base.current) / base.current,
            "residue_mv": 1e3 * abs(figures.residue - base.residue),
            "stress_mv": 1e3 * abs(figures.stress - base.stress),
        }
        for key, value in found.items():
            if not math.isfinite(value):
                raise ConvergenceError(f"{key} at level {level} is not a finite number")
            worst[key] = max(worst[key], value)
    return worst


def agrees(found: dict[str, float]) -> bool:
    """Whether every deviation lies within its limit"""
    return all(found[key] <= limit for key, limit in LIMITS.items())


def choose(
    runs: dict[tuple[float, int], dict[str, Run]],
    references: dict[str, Run],
    corners=CORNERS,
) -> tuple[float, int]:
    """The pair with the fewest transient iterations over the corners among
    those that agree with the reference at every corner; fewer steps a period
    break a tie"""
    for corner in corners:
        if corner not in references:
            raise ConvergenceError(f"no reference run at {corner}")

    # Keep the pairs that agree everywhere
    agreeing = []
    for pair, by_corner in runs.items():
        missing = [corner for corner in corners if corner not in by_corner]
        if missing:
            raise ConvergenceError(f"pair {pair} has no run at {', '.join(missing)}")
        if all(agrees(deviations(by_corner[corner], references[corner])) for corner in corners):
            cost = sum(by_corner[corner].iterations for corner in corners)
            agreeing.append((cost, pair[1], pair))
    if not agreeing:
        raise ConvergenceError("no pair agrees with the reference at every corner")
    return min(agreeing)[2]


def study(root: Path, workers: int | None = None) -> int:
    """Run every pair and the reference at each corner, print the table and the choice"""
    pairs = [REFERENCE] + [(reltol, steps) for reltol in TOLERANCES for steps in STEPS_PER_PERIOD]
    jobs = [(pair, deck(corner, *pair, root)) for pair in pairs for corner in CORNERS]
    print(f"convergence: {len(jobs)} runs, {len(pairs) - 1} pairs and the reference at {', '.join(CORNERS)}", flush=True)

    # Run and read every deck
    try:
        results = ngspice.run_decks([item for _, item in jobs], root=root, workers=workers)
        runs: dict[tuple[float, int], dict[str, Run]] = {}
        for (pair, item), values in zip(jobs, results):
            stdout = (ngspice.run_folder(item.name, root) / "stdout.txt").read_text()
            levels = {level: figures(values, level) for level, _, _ in LEVELS}
            runs.setdefault(pair, {})[item.corner] = Run(levels, iterations(stdout, item.name))
        references = runs.pop(REFERENCE)
        chosen = choose(runs, references)
    except (ngspice.NgspiceError, ConvergenceError, OSError) as error:
        print(f"inura converge: {error}", file=sys.stderr)
        return 1

    print(table(runs, references, chosen))
    print(f"\nChosen: reltol {chosen[0]:g} at {chosen[1]} steps a period, a step of {step_seconds(chosen[1]):.5e} s")
    return 0


def table(runs, references, chosen) -> str:
    """The deviations of every pair at tt / ss / ff, and its cost, as a Markdown table"""
    lines = [
        f"| reltol | steps a period | VGB (mV) | drain current (%) | residue (mV) | stress (mV) "
        f"| iterations, {' + '.join(CORNERS)} | agrees |",
        "|---|---|---|---|---|---|---|---|",
    ]
    total = sum(references[corner].iterations for corner in CORNERS)
    lines.append(f"| {REFERENCE[0]:g} | {REFERENCE[1]} | reference | reference | reference | reference | {total} | |")
    formats = {"vgb_mv": ".2f", "current_percent": ".2f", "residue_mv": ".3f", "stress_mv": ".1f"}
    for pair in sorted(runs, key=lambda pair: (-pair[0], pair[1])):
        found = {corner: deviations(runs[pair][corner], references[corner]) for corner in CORNERS}
        cells = [" / ".join(f"{found[corner][key]:{form}}" for corner in CORNERS) for key, form in formats.items()]
        failing = [corner for corner in CORNERS if not agrees(found[corner])]
        mark = "yes" if not failing else f"no, {', '.join(failing)}"
        if pair == chosen:
            mark += ", chosen"
        total = sum(runs[pair][corner].iterations for corner in CORNERS)
        lines.append(f"| {pair[0]:g} | {pair[1]} | {' | '.join(cells)} | {total} | {mark} |")
    return "\n".join(lines)
