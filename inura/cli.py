"""Inura command line"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from inura import calibrate, characterise, convergence, driver, ngspice, rate, shape, sizing, solvers, truncation


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="inura",
        description="Size and calibrate the adaptive gate bias of a CMOS RF driver stage.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    # Define inura run
    run = commands.add_parser(
        "run",
        help="run a deck through batch ngspice and print its name = value lines",
        description="Run a deck through batch ngspice in build/runs/NAME under the "
        "project root and print the name = value lines that it printed.",
    )
    run.add_argument("deck", type=Path, help="netlist file, its stem names the run folder")
    run.add_argument(
        "--expect",
        nargs="+",
        action="extend",
        default=[],
        metavar="NAME",
        help="value the deck must print",
    )
    run.add_argument("--root", type=Path, help="project root, by default the current directory")
    run.add_argument("--kit", default=ngspice.KIT, help=f"process kit, by default {ngspice.KIT}")
    run.add_argument(
        "--corner",
        nargs="+",
        default=[ngspice.DEFAULT_CORNER],
        help=f"corners of the specification table, by default {ngspice.DEFAULT_CORNER}. Several "
        "corners run at once, each in build/runs/NAME_CORNER.",
    )
    run.add_argument("--workers", type=int, help="runs at once, by default the usable cores")
    run.set_defaults(handler=run_command)

    # Define the characterisation
    study(
        commands,
        "characterise",
        "fit G_m and V_i per corner, find the bias limits and gain, and write the networks",
        "Fit the large-signal G_m and V_i of the bare driver and the stage at tt, ss, ff, sf and fs, "
        "find V_high, V_low and the gain, pick Z_opt and the networks, run the staircase of every trim code "
        "at tt, ss and ff for the headroom and the knee line of the candidate codes, and write benches/network.inc, "
        "benches/characterisation.toml and doc/characterisation.md.",
        characterise_command,
    )

    # Define the studies
    study(
        commands,
        "rate",
        "time the driver and the block, each on its schematic and with extracted leaf cells",
        "Time a 2.4 GHz transient of driver_core and of the block on their schematics and with "
        "the leaf cells from build/extracted, one ngspice thread and one run at a time.",
        lambda arguments: rate.report(arguments.root),
        parallel=False,
    )
    converge = study(
        commands,
        "converge",
        "choose the Newton tolerance, transient step and truncation tolerance against a tight reference",
        "Run the block's convergence bench at tt, ss and ff for every pair of tolerance and "
        "step, compare each with reltol 1e-5 at 64 steps a period, and print the cheapest pair "
        "that agrees. With --staircase, run the tracking staircase instead for every pair of step "
        "and trtol at reltol 1e-4, against reltol 1e-5 at 64 steps a period with holds 40/3 times longer.",
        converge_command,
    )
    converge.add_argument(
        "--staircase", action="store_true", help="study the step and trtol on the tracking staircase"
    )
    study(
        commands,
        "solvers",
        "compare KLU with the default solver at tt, ss and ff",
        "Run the driver rate bench and doc/starting_sizes.sp at tt, ss and ff with the shared "
        "settings, once with the default solver and once with KLU, and print how far VGB and "
        "the drain current differ.",
        lambda arguments: solvers.compare(arguments.root, arguments.workers),
    )
    study(
        commands,
        "shape",
        "bound the tracking error of simple rises of VGB from the characterisation figures",
        "Fit a square law, an exponential and hinges with soft knees 20 and 40 mV wide to the "
        "target at tt, ss and ff from benches/characterisation.toml, and print the least worst "
        "error of each with the target's slope and meeting amplitudes.",
        lambda arguments: shape.study(arguments.root),
        parallel=False,
    )

    evaluate = study(
        commands,
        "evaluate",
        "run the sizing evaluator on the schematic at tt, ss and ff",
        "Run the tracking deck's front at tt, ss and ff for the die, its meeting powers and its first "
        "code, then hold every power of the staircase at that code, each in its own short transient from "
        "the no-input point, and at a second code where the deck's rule asks for one, and print the "
        "figures by inura.post's rules.",
        lambda arguments: sizing.evaluate_command(arguments.root, arguments.workers, arguments.against),
    )
    evaluate.add_argument(
        "--against",
        type=Path,
        metavar="FOLDER",
        help="a tracking run's folder with one folder per corner, such as sign-off's "
        "build/signoff/adaptive_bias_driver/spec/tracking, to compare VGB and the tracking error with",
    )

    size = study(
        commands,
        "size",
        "search the block's continuous sizes for the least worst tracking error over tt, ss and ff",
        "Search the sizes of the detector, its attenuator, the gate-control device, the resistors, the "
        "filter and the clamp in a work copy under build/sizing, evaluating each point with inura evaluate's "
        "evaluator, and write the best point that meets every limit into the schematics in xschem/.",
        lambda arguments: sizing.size_command(arguments.root, arguments.workers, arguments.count, arguments.seed),
    )
    size.add_argument("--count", type=int, default=sizing.SEARCH_COUNT, help="evaluations, by default %(default)s")
    size.add_argument("--seed", type=int, default=sizing.SEARCH_SEED, help="seed of the draws, by default %(default)s")

    calibration = study(
        commands,
        "calibrate",
        "run the tracking deck with its first code forced, to measure the second staircase's prediction",
        "With the study neighbours, run the tracking deck at tt, ss and ff, then with the first code forced to "
        "each code next to the one that the rule chose, and at tt with codes 3 and 4 forced on the nominal die "
        "and one mismatch draw, and print each neighbour's predicted and measured tracking error. With the "
        "study signoff, print the decision, figures and wall time of each tracking run of a sign-off.",
        calibrate_command,
    )
    calibration.add_argument("study", choices=["neighbours", "signoff"], help="the study to run")
    calibration.add_argument(
        "--runs", type=Path, metavar="FOLDER", help="with signoff, a sign-off's tracking folder, such as "
        "build/signoff/adaptive_bias_driver/spec/tracking, whose runs' decisions, figures and times to print",
    )
    calibration.add_argument(
        "--cases", type=Path, metavar="FOLDER", help="write the runs of codes 3 and 4 and the code sweep as test cases here"
    )

    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)


def study(commands, name: str, summary: str, description: str, handler, parallel: bool = True):
    """Add one study command with its project root and, where it runs in parallel, its workers"""
    command = commands.add_parser(name, help=summary, description=description)
    command.add_argument("--root", type=Path, default=Path.cwd(), help="project root")
    if parallel:
        command.add_argument("--workers", type=int, help="runs at once, by default the usable cores")
    command.set_defaults(handler=handler)
    return command


def calibrate_command(arguments: argparse.Namespace) -> int:
    # Choose the study
    if arguments.study == "signoff":
        if arguments.runs is None:
            print("inura calibrate: the study signoff needs --runs FOLDER", file=sys.stderr)
            return 2
        return calibrate.signoff_study(arguments.runs)
    return calibrate.neighbours_study(arguments.root, arguments.workers, arguments.cases)


def converge_command(arguments: argparse.Namespace) -> int:
    # Choose the study
    if arguments.staircase:
        return truncation.study(arguments.root, arguments.workers)
    return convergence.study(arguments.root, arguments.workers)


def run_command(arguments: argparse.Namespace) -> int:
    # Read the deck
    try:
        deck = ngspice.read_deck(arguments.deck, arguments.expect)
    except OSError as error:
        print(f"inura: cannot read {arguments.deck}: {error.strerror}", file=sys.stderr)
        return 1

    # Name one run folder for each corner
    corners = list(dict.fromkeys(arguments.corner))
    if len(corners) == 1:
        decks = [replace(deck, corner=corners[0])]
    else:
        decks = [replace(deck, name=f"{deck.name}_{corner}", corner=corner) for corner in corners]

    # Run them and print the values
    try:
        if len(decks) == 1:
            results = [ngspice.run_deck(decks[0], kit=arguments.kit, root=arguments.root)]
        else:
            results = ngspice.run_decks(
                decks, kit=arguments.kit, root=arguments.root, workers=arguments.workers
            )
    except ngspice.NgspiceError as error:
        print(f"inura: {error}", file=sys.stderr)
        return 1
    for corner, values in zip(corners, results):
        if len(corners) > 1:
            print(f"corner {corner}")
        for name, value in values.items():
            print(f"{name} = {value:.7g}")
    return 0


def characterise_command(arguments: argparse.Namespace) -> int:
    root = arguments.root.resolve()
    try:
        result = characterise.run(root, arguments.workers)
    except (driver.CharacterisationError, ngspice.NgspiceError, ValueError) as error:
        print(f"inura: {error}", file=sys.stderr)
        return 1
    for path in characterise.write(result, root):
        print(f"inura: wrote {path.relative_to(root)}", file=sys.stderr)
    print(characterise.report_text(result))
    for miss in result.misses:
        print(f"inura: check failed at {miss}", file=sys.stderr)
    return 1 if result.misses else 0
