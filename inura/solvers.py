"""KLU against the default solver"""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from inura import convergence, ngspice, rate, simulation

CORNERS = convergence.CORNERS

# Agreement of KLU with the default solver
LIMITS = {"vgb_mv": 0.1, "drain_current_percent": 0.1}

# Decks of the comparison, with the netlists that the rate bench times
STARTING_SIZES = Path("doc", "starting_sizes.sp")
RATE_BENCHES = ("driver_schematic", "driver_extracted")
RATE_US = 0.25


class SolverError(Exception):
    """A comparison that can't decide"""


@dataclass(frozen=True)
class Job:
    """One deck at one corner with one solver"""

    bench: str
    corner: str
    solver: str
    deck: ngspice.Deck


def solver_settings(shared: simulation.Settings) -> dict[str, simulation.Settings]:
    """The shared settings with the default solver and with KLU"""
    words = [word for word in shared.options.split() if word.lower() not in ("klu", "sparse")]
    return {
        "default": replace(shared, options=" ".join(words)),
        "klu": replace(shared, options=" ".join([*words, "klu"])),
    }


def jobs(root: Path, shared: simulation.Settings) -> list[Job]:
    """Every deck of the comparison at every corner with both solvers"""
    settings = solver_settings(shared)
    benches = {item.label: item for item in rate.BENCHES}
    text = (root / STARTING_SIZES).read_text()
    found = []
    for corner in CORNERS:
        for solver, chosen in settings.items():
            for label in RATE_BENCHES:
                item = benches[label]
                if not (root / item.netlist).is_file():
                    raise FileNotFoundError(f"{root / item.netlist} is missing; run make extract first")
                deck = rate.bench(item, root, RATE_US)
                name = f"solver_{label}_{corner}_{solver}"
                found.append(Job(label, corner, solver, replace(deck, name=name, corner=corner, settings=chosen)))
            name = f"solver_starting_sizes_{corner}_{solver}"
            deck = ngspice.Deck(name, text, ("vgb_9",), corner, chosen)
            found.append(Job("starting_sizes", corner, solver, deck))
    return found


def deviations(default: dict[str, float], klu: dict[str, float]) -> dict[str, float]:
    """The worst difference of VGB and of drain current between the solvers"""
    if set(default) != set(klu):
        raise SolverError(f"the solvers printed different names: {sorted(set(default) ^ set(klu))}")
    worst = {"vgb_mv": 0.0, "drain_current_percent": 0.0}
    judged = 0
    for name, value in default.items():
        if name.startswith("vgb"):
            key, difference = "vgb_mv", 1e3 * abs(klu[name] - value)
        elif name.startswith("drain_current"):
            if value == 0:
                raise SolverError(f"{name} is zero with the default solver")
            key, difference = "drain_current_percent", 100 * abs((klu[name] - value) / value)
        else:
            continue
        if not math.isfinite(difference):
            raise SolverError(f"{name} differs by a number that is not finite")
        worst[key] = max(worst[key], difference)
        judged += 1
    if not judged:
        raise SolverError("neither run printed a VGB or a drain current")
    return worst


def agrees(found: dict[str, float]) -> bool:
    return all(found[key] <= limit for key, limit in LIMITS.items())


def compare(root: Path, workers: int | None = None) -> int:
    """Run every deck with both solvers, print the differences and the verdict"""
    try:
        shared = simulation.load_settings()
        rate.mixed_block(root)
        batch = jobs(root, shared)
        print(f"solvers: {len(batch)} runs at {', '.join(CORNERS)}, options {shared.options!r}", flush=True)
        results = ngspice.run_decks([job.deck for job in batch], root=root, workers=workers)
        values = {(job.bench, job.corner, job.solver): result for job, result in zip(batch, results)}

        # Compare the solvers on each bench and corner
        rows = []
        for bench in (*RATE_BENCHES, "starting_sizes"):
            for corner in CORNERS:
                found = deviations(values[(bench, corner, "default")], values[(bench, corner, "klu")])
                rows.append((bench, corner, found))
    except (ngspice.NgspiceError, simulation.SettingsError, SolverError, OSError, ValueError) as error:
        print(f"inura solvers: {error}", file=sys.stderr)
        return 1

    # Print the table and the verdict
    print("| bench | corner | worst VGB difference (mV) | worst drain current difference (%) | agrees |")
    print("|---|---|---|---|---|")
    for bench, corner, found in rows:
        print(
            f"| {bench} | {corner} | {found['vgb_mv']:.4f} | {found['drain_current_percent']:.4f} "
            f"| {'yes' if agrees(found) else 'no'} |"
        )
    verdict = all(agrees(found) for _, _, found in rows)
    print(f"\nKLU {'agrees' if verdict else 'does not agree'} with the default solver at every corner.")
    return 0
